* 128 clocks after the ramp, from 0 V
.tran 0.5n {ramp + 128*period} 0 10n uic
.control
* only the table's vectors, which keeps a run at tens of megabytes
save v(clk) v(dout) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vrefp) v(vrefn) v(xdut.vcm)
run
* waveform table for measure/report.tcl, on a 0.5 ns grid
let clk = v(clk)
let dout = v(dout)
let vdd = v(vdd)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let vcm = v(xdut.vcm)
linearize clk dout vdd x1p x1n x2p x2n vrefp vrefn vcm
set wr_singlescale
set wr_vecnames
wrdata startup.txt clk dout vdd x1p x1n x2p x2n vrefp vrefn vcm
.endc
