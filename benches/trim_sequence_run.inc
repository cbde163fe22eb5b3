* one trim measurement through the sequencer, then back to RUN: TRIM_EN from
* 48 to 106 clocks, about 32 clocks of HOLD, and 192 clocks after the return
.tran 0.5n {304*period} 0 10n uic
.control
* only the table's vectors, which keeps a run at tens of megabytes
save v(clk) v(dout) v(vdd) v(held) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(up) v(un)
run
* waveform table for measure/report.tcl, on a 0.5 ns grid
let clk = v(clk)
let dout = v(dout)
let vdd = v(vdd)
let held = v(held)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let up = v(up)
let un = v(un)
linearize clk dout vdd held x1p x1n x2p x2n up un
set wr_singlescale
set wr_vecnames
wrdata trim_sequence.txt clk dout vdd held x1p x1n x2p x2n up un
.endc
