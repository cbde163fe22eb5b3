* The loop has no DC operating point (its integrators close only through the
* comparator), so the run starts from 0 V with the supply ramp.
.tran 0.5n 30.3u 0 10n uic
.control
* only the table's vectors, which keeps a run at tens of megabytes
save v(clk) v(dout) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(up) v(un)
+ i(vsupply) v(vrefp_s) i(vrefp_source) v(vrefn_s) i(vrefn_source) v(ibias) i(vibias)
run
* waveform table for measure/report.tcl, on a 0.5 ns grid
let clk = v(clk)
let dout = v(dout)
let vdd = v(vdd)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let up = v(up)
let un = v(un)
let ivdd = i(vsupply)
let vrefp = v(vrefp_s)
let ivrefp = i(vrefp_source)
let vrefn = v(vrefn_s)
let ivrefn = i(vrefn_source)
let vbias = v(ibias)
let ibias = -i(vibias)
linearize clk dout vdd x1p x1n x2p x2n up un ivdd vrefp ivrefp vrefn ivrefn vbias ibias
set wr_singlescale
set wr_vecnames
wrdata modulator.txt clk dout vdd x1p x1n x2p x2n up un ivdd vrefp ivrefp vrefn ivrefn vbias ibias
.endc
