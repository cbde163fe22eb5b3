* 2048 clocks from 0 V with the supply ramp, for the runs of
* doc/notes/bias-long-runs.md, 160 us in all
.tran 0.5n 160u 0 10n uic
.control
save v(clk) v(dout) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xbias.nref) v(xdut.ib1) v(xdut.ib2) v(ibias)
run
rusage time
let last = length(time) - 1
let end_us = time[last] * 1e6
print end_us
meas tran dout_mean avg v(dout) from=10u
meas tran vdd_end find v(vdd) at=159u
let mean_fs = 2 * dout_mean / vdd_end - 1
print mean_fs
let x1 = abs(v(xdut.x1p) - v(xdut.x1n))
let x2 = abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x1_peak max x1 from=10u
meas tran x2_peak max x2 from=10u
meas tran nref_min min v(xdut.xbias.nref) from=10u
meas tran nref_max max v(xdut.xbias.nref) from=10u
meas tran ib1_min min v(xdut.ib1) from=10u
meas tran ib1_max max v(xdut.ib1) from=10u
.endc
