* 2048 clocks from 0 V with the supply ramp, for the runs of
* doc/notes/bias-long-runs.md, 160 us in all
* The comparator's outputs flip about 1 ns after the start of the rising
* edge, and up to 2.3 ns after it when its input is a fraction of a millivolt.
* While it hovers, ngspice lengthens the step to 0.1 ns to 0.25 ns, and on the
* step over which the output inverters and the SR latch then flip, Newton can
* fail to converge. The kit's PSP103 model has no step limiting, and ngspice
* gives OSDI models no predictor, so the retries start from the failed
* iterates; in the whole modulator these had reached NaN, and this run at
* ss_cold stopped at 140.04 us without it (doc/notes/clock-edge-steps.md). A source
* with corners every 0.2 ns from 0.8 ns to 3.2 ns after the start of the edge
* holds the step there to about 0.1 ns: ngspice sets a breakpoint at each
* corner and starts again from a tenth of the gap after it.
vdecide_guard decide_guard 0 pwl(0 0 0.8n 0 1.0n 1 1.2n 0 1.4n 1 1.6n 0 1.8n 1 2.0n 0
+ 2.2n 1 2.4n 0 2.6n 1 2.8n 0 3.0n 1 3.2n 0 {period} 0) td={period/2} r=0
rdecide_guard decide_guard 0 1meg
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
