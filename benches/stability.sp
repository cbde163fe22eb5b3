clasp-delta stability: op-amp and common-mode loop gains at codes 0 and 31, op-amp 1 in every mode

* Four copies of the modulator path, each with its own references, bias and input. Path a
* opens op-amp 1 and loads it with the second integrator and the quantizer. Path b opens
* op-amp 2 and drives it from the first integrator. Each path is placed once at code 0 and
* once at code 31, and the copies are swept together, because they share only ideal sources.

* int1's inner subcircuits opamp1 and int1_network, which the flat extracted int1 lacks
.include $ROOT/cells/int1.sp

* supply and clock, comparators in reset
VDD VDD 0 {vdd}
VCLK CLK 0 0

* path a controls, run mode at start
VRSTA RSTA 0 0
VRSTBA RSTBA 0 {vdd}
VCONNA CONNA 0 {vdd}
VCONNBA CONNBA 0 0
VTESTA TESTA 0 0
VTESTBA TESTBA 0 {vdd}
VDACENA DACENA 0 {vdd}

* path b controls, run mode throughout
VRSTB RSTB 0 0
VRSTBB RSTBB 0 {vdd}
VCONNB CONNB 0 {vdd}
VCONNBB CONNBB 0 0
VTESTB TESTB 0 0
VTESTBB TESTBB 0 {vdd}
VDACENB DACENB 0 {vdd}

* path a: op-amp 1 opened at its inputs and outputs
* Each dchold closes the differential loop of an integrator at DC, because a static DAC would
* otherwise run it into a rail. It leaves the common mode of the virtual grounds to the input
* and DAC resistors, as in the modulator. In HOLD nothing else sets that common mode, so RHA
* and RHB are lowered to 10 MOhm there and stand in for the held charge.
.subckt path_a VDD CLKS RST RSTB CONN CONNB TEST TESTB DACEN C0 C1 C2 C3 C4

* references, bias, input
VRP REFP 0 {vrefp}
RRP REFP VREFP 10
CRP VREFP 0 100n
VRN REFN 0 {vrefn}
RRN REFN VREFN 10
CRN VREFN 0 100n
IBIAS VDD IBIAS 10u
XBIAS VDD 0 IBIAS VREFP VREFN VCM IB1 IB2 bias
VIN IN 0 0.6
RINP IN INP 100
RINN IN INN 100
RCLK CLKS CLK 50

* first integrator
XN1 VDD 0 INP INN X1P X1N G1A G1B ATP ATN VREFP VREFN RST RSTB CONN CONNB TEST TESTB D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4 int1_network
XA1 VDD 0 I1A I1B Y1P Y1N X1P X1N VCM IB1 opamp1
V1A I1A G1A dc 0 ac 0
V1B G1B I1B dc 0 ac 0
I1A 0 G1A dc 0 ac 0
I1B G1B 0 dc 0 ac 0
VO1A Y1P X1P dc 0 ac 0
VO1B Y1N X1N dc 0 ac 0
IO1A 0 Y1P dc 0 ac 0
IO1B 0 Y1N dc 0 ac 0
XH1 G1A G1B X1P X1N dchold
RHA G1A VCM 1e12
RHB G1B VCM 1e12
XC1 G1A G1B VCM cmhold
CPA ATP 0 10p
RPA ATP 0 10meg
CPB ATN 0 10p
RPB ATN 0 10meg

* second integrator and quantizer as the load
* Without the modulator loop the second integrator has no low-frequency feedback, and its
* outputs would move the references through their 10 Ohm into the first virtual grounds.
* 100 kOhm per side across the C2 banks, differential only, bounds it.
XI2 VDD 0 X1P X1N X2P X2N VREFP VREFN VCM IB2 VB VB V V C0 C1 C2 C3 C4 int2
XH2 XI2.GA XI2.GB X2P X2N dchold r=200k
XQ VDD 0 CLK X2P X2N VREFP VREFN DACEN D1PA D1NA D1PB D1NB V VB DOUT quantizer
CDOUT DOUT 0 50f

* decision held at V = 1
* The sr latch is bistable with the clock low. Holding SET_N low leaves one solution, and
* both DACs then carry the differential currents of run mode with no common-mode part.
VSET XQ.SET_N 0 0
.ends path_a

* path b: op-amp 2 opened at its inputs and outputs, driven by a whole int1
* 10 kOhm per side across the C1 banks, differential only, keeps the reference path (x2,
* quantizer, references, Rdac1, x1, R2) below 1 % of the C2 feedback at 1 kHz.
.subckt path_b VDD CLKS RST RSTB CONN CONNB TEST TESTB DACEN C0 C1 C2 C3 C4

* references, bias, input
VRP REFP 0 {vrefp}
RRP REFP VREFP 10
CRP VREFP 0 100n
VRN REFN 0 {vrefn}
RRN REFN VREFN 10
CRN VREFN 0 100n
IBIAS VDD IBIAS 10u
XBIAS VDD 0 IBIAS VREFP VREFN VCM IB1 IB2 bias
VIN IN 0 0.6
RINP IN INP 100
RINN IN INN 100
RCLK CLKS CLK 50

* first integrator as the driver
XI1 VDD 0 INP INN X3P X3N ATP ATN VREFP VREFN VCM IB1 RST RSTB CONN CONNB TEST TESTB E1PA E1NA E1PB E1NB C0 C1 C2 C3 C4 int1
XH3 XI1.GA XI1.GB X3P X3N dchold r=20k
CPC ATP 0 10p
RPC ATP 0 10meg
CPD ATN 0 10p
RPD ATN 0 10meg

* second integrator and quantizer
XN2 VDD 0 X3P X3N X4P X4N G2A G2B VREFP VREFN VB VB V V C0 C1 C2 C3 C4 int2_network
XA2 VDD 0 I2A I2B Y2P Y2N X4P X4N VCM IB2 opamp2
V2A I2A G2A dc 0 ac 0
V2B G2B I2B dc 0 ac 0
I2A 0 G2A dc 0 ac 0
I2B G2B 0 dc 0 ac 0
VO2A Y2P X4P dc 0 ac 0
VO2B Y2N X4N dc 0 ac 0
IO2A 0 Y2P dc 0 ac 0
IO2B 0 Y2N dc 0 ac 0
XH4 G2A G2B X4P X4N dchold
XQ VDD 0 CLK X4P X4N VREFP VREFN DACEN E1PA E1NA E1PB E1NB V VB DOUT quantizer
CDOUT DOUT 0 50f
VSET XQ.SET_N 0 0
.ends path_b

XA0 VDD CLK RSTA RSTBA CONNA CONNBA TESTA TESTBA DACENA 0 0 0 0 0 path_a
XA31 VDD CLK RSTA RSTBA CONNA CONNBA TESTA TESTBA DACENA VDD VDD VDD VDD VDD path_a
XB0 VDD CLK RSTB RSTBB CONNB CONNBB TESTB TESTBB DACENB 0 0 0 0 0 path_b
XB31 VDD CLK RSTB RSTBB CONNB CONNBB TESTB TESTBB DACENB VDD VDD VDD VDD VDD path_b

* differential dc hold
* A 1 GH inductor carries the difference between the output and virtual-ground voltages, and
* its current is fed into the virtual grounds with opposite signs. Inductors across each bank
* also tied the input common mode to the output at DC, which closed a positive loop through
* the tail conductance of the input pair and left gmin and source stepping without a solution.
.subckt dchold GA GB OUTP OUTN r=1e15
EOUT DOUT 0 OUTP OUTN 1
EIN DIN 0 GA GB 1
L1 DOUT DSENSE 1G
R1 DOUT DSENSE {r}
VSENSE DSENSE DIN 0
FA 0 GA VSENSE 1
FB GB 0 VSENSE 1
.ends dchold

* common-mode dc hold
* A 1 GH inductor carries the common mode of the virtual grounds against VCM, and its
* current is taken equally from both. R1 leaves it open except in RESET. There the closed
* reset switches tie each input of op-amp 1 to its output, which closes the positive
* common-mode loop through the tail of the input pair, and dynamic gmin stepping failed at
* ss_cold without the hold. At ss_cold the hold carries 1.5 uA and sets the virtual
* grounds 3 mV above the outputs.
.subckt cmhold GA GB VCM r=1e15
EA DHALF 0 GA VCM 0.5
EB DIN DHALF GB VCM 0.5
R1 DIN DL {r}
L1 DL DSENSE 1G
VSENSE DSENSE 0 0
FA GA 0 VSENSE 0.5
FB GB 0 VSENSE 0.5
.ends cmhold

* operating-point guess
* The extracted int1 brings some 900 wiring capacitors. With them the KLU solver found no
* operating point at any corner, and the default solver none at ss_cold. The default solver
* with 1 nS from every node to ground converges at all three, and moves the virtual grounds
* of path b by 2 mV at tt.
.options rshunt=1e9
.nodeset v(xa0.x1p)=0.6 v(xa0.x1n)=0.6 v(xa0.y1p)=0.6 v(xa0.y1n)=0.6 v(xa0.g1a)=0.6 v(xa0.g1b)=0.6 v(xa0.i1a)=0.6 v(xa0.i1b)=0.6
.nodeset v(xa0.x2p)=0.6 v(xa0.x2n)=0.6 v(xa0.xi2.ga)=0.6 v(xa0.xi2.gb)=0.6
.nodeset v(xa0.xa1.d1)={vdd-0.55} v(xa0.xa1.d2)={vdd-0.55} v(xa0.xa1.tail)=0.3 v(xa0.xa1.su)=0 v(xa0.xa1.xs)={vdd-0.2} v(xa0.xa1.cm)=0.6
.nodeset v(xa0.xi2.xoa.d1)={vdd-0.55} v(xa0.xi2.xoa.d2)={vdd-0.55} v(xa0.xi2.xoa.tail)=0.3 v(xa0.xi2.xoa.su)=0 v(xa0.xi2.xoa.cm)=0.6
.nodeset v(xa31.x1p)=0.6 v(xa31.x1n)=0.6 v(xa31.y1p)=0.6 v(xa31.y1n)=0.6 v(xa31.g1a)=0.6 v(xa31.g1b)=0.6 v(xa31.i1a)=0.6 v(xa31.i1b)=0.6
.nodeset v(xa31.x2p)=0.6 v(xa31.x2n)=0.6 v(xa31.xi2.ga)=0.6 v(xa31.xi2.gb)=0.6
.nodeset v(xa31.xa1.d1)={vdd-0.55} v(xa31.xa1.d2)={vdd-0.55} v(xa31.xa1.tail)=0.3 v(xa31.xa1.su)=0 v(xa31.xa1.xs)={vdd-0.2} v(xa31.xa1.cm)=0.6
.nodeset v(xa31.xi2.xoa.d1)={vdd-0.55} v(xa31.xi2.xoa.d2)={vdd-0.55} v(xa31.xi2.xoa.tail)=0.3 v(xa31.xi2.xoa.su)=0 v(xa31.xi2.xoa.cm)=0.6
.nodeset v(xb0.x3p)=0.6 v(xb0.x3n)=0.6 v(xb0.xi1.ga)=0.6 v(xb0.xi1.gb)=0.6
.nodeset v(xb0.x4p)=0.6 v(xb0.x4n)=0.6 v(xb0.y2p)=0.6 v(xb0.y2n)=0.6 v(xb0.g2a)=0.6 v(xb0.g2b)=0.6 v(xb0.i2a)=0.6 v(xb0.i2b)=0.6
.nodeset v(xb0.xa2.d1)={vdd-0.55} v(xb0.xa2.d2)={vdd-0.55} v(xb0.xa2.tail)=0.3 v(xb0.xa2.su)=0 v(xb0.xa2.cm)=0.6
.nodeset v(xb31.x3p)=0.6 v(xb31.x3n)=0.6 v(xb31.xi1.ga)=0.6 v(xb31.xi1.gb)=0.6
.nodeset v(xb31.x4p)=0.6 v(xb31.x4n)=0.6 v(xb31.y2p)=0.6 v(xb31.y2n)=0.6 v(xb31.g2a)=0.6 v(xb31.g2b)=0.6 v(xb31.i2a)=0.6 v(xb31.i2b)=0.6
.nodeset v(xb31.xa2.d1)={vdd-0.55} v(xb31.xa2.d2)={vdd-0.55} v(xb31.xa2.tail)=0.3 v(xb31.xa2.su)=0 v(xb31.xa2.cm)=0.6
.control
shell sed -n "s/^[*] int1, /int1 netlist: /p" cells.spice
set wr_singlescale
set wr_vecnames
let vsupply = @vdd[dc]
* run mode, both op-amps
alter @v.xa0.v1a[acmag] = 0.5
alter @v.xa0.v1b[acmag] = 0.5
alter @v.xa31.v1a[acmag] = 0.5
alter @v.xa31.v1b[acmag] = 0.5
alter @v.xb0.v2a[acmag] = 0.5
alter @v.xb0.v2b[acmag] = 0.5
alter @v.xb31.v2a[acmag] = 0.5
alter @v.xb31.v2b[acmag] = 0.5
ac dec 10 1k 10g
let tv_opamp1_run_code0 = -(v(xa0.g1a) - v(xa0.g1b)) / (v(xa0.i1a) - v(xa0.i1b))
let tv_opamp1_run_code31 = -(v(xa31.g1a) - v(xa31.g1b)) / (v(xa31.i1a) - v(xa31.i1b))
let tv_opamp2_code0 = -(v(xb0.g2a) - v(xb0.g2b)) / (v(xb0.i2a) - v(xb0.i2b))
let tv_opamp2_code31 = -(v(xb31.g2a) - v(xb31.g2b)) / (v(xb31.i2a) - v(xb31.i2b))
set voltage_plot = $curplot
alter @v.xa0.v1a[acmag] = 0
alter @v.xa0.v1b[acmag] = 0
alter @v.xa31.v1a[acmag] = 0
alter @v.xa31.v1b[acmag] = 0
alter @v.xb0.v2a[acmag] = 0
alter @v.xb0.v2b[acmag] = 0
alter @v.xb31.v2a[acmag] = 0
alter @v.xb31.v2b[acmag] = 0
alter @i.xa0.i1a[acmag] = 0.5
alter @i.xa0.i1b[acmag] = 0.5
alter @i.xa31.i1a[acmag] = 0.5
alter @i.xa31.i1b[acmag] = 0.5
alter @i.xb0.i2a[acmag] = 0.5
alter @i.xb0.i2b[acmag] = 0.5
alter @i.xb31.i2a[acmag] = 0.5
alter @i.xb31.i2b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xa0.v1a) + i(v.xa0.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_run_code0 * ti - 1) / ({$voltage_plot}.tv_opamp1_run_code0 + ti + 2)
wrdata loop_opamp1_run_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xa31.v1a) + i(v.xa31.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_run_code31 * ti - 1) / ({$voltage_plot}.tv_opamp1_run_code31 + ti + 2)
wrdata loop_opamp1_run_code31.txt real(t) imag(t)
let ti = -1 / (i(v.xb0.v2a) + i(v.xb0.v2b)) - 1
let t = ({$voltage_plot}.tv_opamp2_code0 * ti - 1) / ({$voltage_plot}.tv_opamp2_code0 + ti + 2)
wrdata loop_opamp2_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xb31.v2a) + i(v.xb31.v2b)) - 1
let t = ({$voltage_plot}.tv_opamp2_code31 * ti - 1) / ({$voltage_plot}.tv_opamp2_code31 + ti + 2)
wrdata loop_opamp2_code31.txt real(t) imag(t)
alter @i.xa0.i1a[acmag] = 0
alter @i.xa0.i1b[acmag] = 0
alter @i.xa31.i1a[acmag] = 0
alter @i.xa31.i1b[acmag] = 0
alter @i.xb0.i2a[acmag] = 0
alter @i.xb0.i2b[acmag] = 0
alter @i.xb31.i2a[acmag] = 0
alter @i.xb31.i2b[acmag] = 0
alter @v.xa0.vo1a[acmag] = 0.5
alter @v.xa0.vo1b[acmag] = 0.5
alter @v.xa31.vo1a[acmag] = 0.5
alter @v.xa31.vo1b[acmag] = 0.5
alter @v.xb0.vo2a[acmag] = 0.5
alter @v.xb0.vo2b[acmag] = 0.5
alter @v.xb31.vo2a[acmag] = 0.5
alter @v.xb31.vo2b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb1_run_code0 = -(v(xa0.y1p) + v(xa0.y1n)) / (v(xa0.x1p) + v(xa0.x1n))
let tv_cmfb1_run_code31 = -(v(xa31.y1p) + v(xa31.y1n)) / (v(xa31.x1p) + v(xa31.x1n))
let tv_cmfb2_code0 = -(v(xb0.y2p) + v(xb0.y2n)) / (v(xb0.x4p) + v(xb0.x4n))
let tv_cmfb2_code31 = -(v(xb31.y2p) + v(xb31.y2n)) / (v(xb31.x4p) + v(xb31.x4n))
set voltage_plot = $curplot
alter @v.xa0.vo1a[acmag] = 0
alter @v.xa0.vo1b[acmag] = 0
alter @v.xa31.vo1a[acmag] = 0
alter @v.xa31.vo1b[acmag] = 0
alter @v.xb0.vo2a[acmag] = 0
alter @v.xb0.vo2b[acmag] = 0
alter @v.xb31.vo2a[acmag] = 0
alter @v.xb31.vo2b[acmag] = 0
alter @i.xa0.io1a[acmag] = 0.5
alter @i.xa0.io1b[acmag] = 0.5
alter @i.xa31.io1a[acmag] = 0.5
alter @i.xa31.io1b[acmag] = 0.5
alter @i.xb0.io2a[acmag] = 0.5
alter @i.xb0.io2b[acmag] = 0.5
alter @i.xb31.io2a[acmag] = 0.5
alter @i.xb31.io2b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xa0.vo1a) + i(v.xa0.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_run_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb1_run_code0 + ti + 2)
wrdata loop_cmfb1_run_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xa31.vo1a) + i(v.xa31.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_run_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb1_run_code31 + ti + 2)
wrdata loop_cmfb1_run_code31.txt real(t) imag(t)
let ti = 1 / (i(v.xb0.vo2a) + i(v.xb0.vo2b)) - 1
let t = ({$voltage_plot}.tv_cmfb2_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb2_code0 + ti + 2)
wrdata loop_cmfb2_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xb31.vo2a) + i(v.xb31.vo2b)) - 1
let t = ({$voltage_plot}.tv_cmfb2_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb2_code31 + ti + 2)
wrdata loop_cmfb2_code31.txt real(t) imag(t)
alter @i.xa0.io1a[acmag] = 0
alter @i.xa0.io1b[acmag] = 0
alter @i.xa31.io1a[acmag] = 0
alter @i.xa31.io1b[acmag] = 0
alter @i.xb0.io2a[acmag] = 0
alter @i.xb0.io2b[acmag] = 0
alter @i.xb31.io2a[acmag] = 0
alter @i.xb31.io2b[acmag] = 0

* INTEGRATE, reset open, input in, test pins connected, dac1 open
alter @vtesta[dc] = vsupply
alter @vtestba[dc] = 0
alter @vdacena[dc] = 0
alter @v.xa0.v1a[acmag] = 0.5
alter @v.xa0.v1b[acmag] = 0.5
alter @v.xa31.v1a[acmag] = 0.5
alter @v.xa31.v1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_opamp1_integrate_code0 = -(v(xa0.g1a) - v(xa0.g1b)) / (v(xa0.i1a) - v(xa0.i1b))
let tv_opamp1_integrate_code31 = -(v(xa31.g1a) - v(xa31.g1b)) / (v(xa31.i1a) - v(xa31.i1b))
set voltage_plot = $curplot
alter @v.xa0.v1a[acmag] = 0
alter @v.xa0.v1b[acmag] = 0
alter @v.xa31.v1a[acmag] = 0
alter @v.xa31.v1b[acmag] = 0
alter @i.xa0.i1a[acmag] = 0.5
alter @i.xa0.i1b[acmag] = 0.5
alter @i.xa31.i1a[acmag] = 0.5
alter @i.xa31.i1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xa0.v1a) + i(v.xa0.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_integrate_code0 * ti - 1) / ({$voltage_plot}.tv_opamp1_integrate_code0 + ti + 2)
wrdata loop_opamp1_integrate_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xa31.v1a) + i(v.xa31.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_integrate_code31 * ti - 1) / ({$voltage_plot}.tv_opamp1_integrate_code31 + ti + 2)
wrdata loop_opamp1_integrate_code31.txt real(t) imag(t)
alter @i.xa0.i1a[acmag] = 0
alter @i.xa0.i1b[acmag] = 0
alter @i.xa31.i1a[acmag] = 0
alter @i.xa31.i1b[acmag] = 0
alter @v.xa0.vo1a[acmag] = 0.5
alter @v.xa0.vo1b[acmag] = 0.5
alter @v.xa31.vo1a[acmag] = 0.5
alter @v.xa31.vo1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb1_integrate_code0 = -(v(xa0.y1p) + v(xa0.y1n)) / (v(xa0.x1p) + v(xa0.x1n))
let tv_cmfb1_integrate_code31 = -(v(xa31.y1p) + v(xa31.y1n)) / (v(xa31.x1p) + v(xa31.x1n))
set voltage_plot = $curplot
alter @v.xa0.vo1a[acmag] = 0
alter @v.xa0.vo1b[acmag] = 0
alter @v.xa31.vo1a[acmag] = 0
alter @v.xa31.vo1b[acmag] = 0
alter @i.xa0.io1a[acmag] = 0.5
alter @i.xa0.io1b[acmag] = 0.5
alter @i.xa31.io1a[acmag] = 0.5
alter @i.xa31.io1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xa0.vo1a) + i(v.xa0.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_integrate_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb1_integrate_code0 + ti + 2)
wrdata loop_cmfb1_integrate_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xa31.vo1a) + i(v.xa31.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_integrate_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb1_integrate_code31 + ti + 2)
wrdata loop_cmfb1_integrate_code31.txt real(t) imag(t)
alter @i.xa0.io1a[acmag] = 0
alter @i.xa0.io1b[acmag] = 0
alter @i.xa31.io1a[acmag] = 0
alter @i.xa31.io1b[acmag] = 0

* HOLD, input open
alter @vconna[dc] = 0
alter @vconnba[dc] = vsupply
alter @r.xa0.rha[resistance] = 10meg
alter @r.xa0.rhb[resistance] = 10meg
alter @r.xa31.rha[resistance] = 10meg
alter @r.xa31.rhb[resistance] = 10meg
alter @v.xa0.v1a[acmag] = 0.5
alter @v.xa0.v1b[acmag] = 0.5
alter @v.xa31.v1a[acmag] = 0.5
alter @v.xa31.v1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_opamp1_hold_code0 = -(v(xa0.g1a) - v(xa0.g1b)) / (v(xa0.i1a) - v(xa0.i1b))
let tv_opamp1_hold_code31 = -(v(xa31.g1a) - v(xa31.g1b)) / (v(xa31.i1a) - v(xa31.i1b))
set voltage_plot = $curplot
alter @v.xa0.v1a[acmag] = 0
alter @v.xa0.v1b[acmag] = 0
alter @v.xa31.v1a[acmag] = 0
alter @v.xa31.v1b[acmag] = 0
alter @i.xa0.i1a[acmag] = 0.5
alter @i.xa0.i1b[acmag] = 0.5
alter @i.xa31.i1a[acmag] = 0.5
alter @i.xa31.i1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xa0.v1a) + i(v.xa0.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_hold_code0 * ti - 1) / ({$voltage_plot}.tv_opamp1_hold_code0 + ti + 2)
wrdata loop_opamp1_hold_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xa31.v1a) + i(v.xa31.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_hold_code31 * ti - 1) / ({$voltage_plot}.tv_opamp1_hold_code31 + ti + 2)
wrdata loop_opamp1_hold_code31.txt real(t) imag(t)
alter @i.xa0.i1a[acmag] = 0
alter @i.xa0.i1b[acmag] = 0
alter @i.xa31.i1a[acmag] = 0
alter @i.xa31.i1b[acmag] = 0
alter @v.xa0.vo1a[acmag] = 0.5
alter @v.xa0.vo1b[acmag] = 0.5
alter @v.xa31.vo1a[acmag] = 0.5
alter @v.xa31.vo1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb1_hold_code0 = -(v(xa0.y1p) + v(xa0.y1n)) / (v(xa0.x1p) + v(xa0.x1n))
let tv_cmfb1_hold_code31 = -(v(xa31.y1p) + v(xa31.y1n)) / (v(xa31.x1p) + v(xa31.x1n))
set voltage_plot = $curplot
alter @v.xa0.vo1a[acmag] = 0
alter @v.xa0.vo1b[acmag] = 0
alter @v.xa31.vo1a[acmag] = 0
alter @v.xa31.vo1b[acmag] = 0
alter @i.xa0.io1a[acmag] = 0.5
alter @i.xa0.io1b[acmag] = 0.5
alter @i.xa31.io1a[acmag] = 0.5
alter @i.xa31.io1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xa0.vo1a) + i(v.xa0.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_hold_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb1_hold_code0 + ti + 2)
wrdata loop_cmfb1_hold_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xa31.vo1a) + i(v.xa31.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_hold_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb1_hold_code31 + ti + 2)
wrdata loop_cmfb1_hold_code31.txt real(t) imag(t)
alter @i.xa0.io1a[acmag] = 0
alter @i.xa0.io1b[acmag] = 0
alter @i.xa31.io1a[acmag] = 0
alter @i.xa31.io1b[acmag] = 0

* RESET, reset switches closed
alter @r.xa0.rha[resistance] = 1e12
alter @r.xa0.rhb[resistance] = 1e12
alter @r.xa31.rha[resistance] = 1e12
alter @r.xa31.rhb[resistance] = 1e12
alter @r.xa0.xc1.r1[resistance] = 1
alter @r.xa31.xc1.r1[resistance] = 1
alter @vrsta[dc] = vsupply
alter @vrstba[dc] = 0
alter @v.xa0.v1a[acmag] = 0.5
alter @v.xa0.v1b[acmag] = 0.5
alter @v.xa31.v1a[acmag] = 0.5
alter @v.xa31.v1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_opamp1_reset_code0 = -(v(xa0.g1a) - v(xa0.g1b)) / (v(xa0.i1a) - v(xa0.i1b))
let tv_opamp1_reset_code31 = -(v(xa31.g1a) - v(xa31.g1b)) / (v(xa31.i1a) - v(xa31.i1b))
set voltage_plot = $curplot
alter @v.xa0.v1a[acmag] = 0
alter @v.xa0.v1b[acmag] = 0
alter @v.xa31.v1a[acmag] = 0
alter @v.xa31.v1b[acmag] = 0
alter @i.xa0.i1a[acmag] = 0.5
alter @i.xa0.i1b[acmag] = 0.5
alter @i.xa31.i1a[acmag] = 0.5
alter @i.xa31.i1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xa0.v1a) + i(v.xa0.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_reset_code0 * ti - 1) / ({$voltage_plot}.tv_opamp1_reset_code0 + ti + 2)
wrdata loop_opamp1_reset_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xa31.v1a) + i(v.xa31.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_reset_code31 * ti - 1) / ({$voltage_plot}.tv_opamp1_reset_code31 + ti + 2)
wrdata loop_opamp1_reset_code31.txt real(t) imag(t)
alter @i.xa0.i1a[acmag] = 0
alter @i.xa0.i1b[acmag] = 0
alter @i.xa31.i1a[acmag] = 0
alter @i.xa31.i1b[acmag] = 0
alter @v.xa0.vo1a[acmag] = 0.5
alter @v.xa0.vo1b[acmag] = 0.5
alter @v.xa31.vo1a[acmag] = 0.5
alter @v.xa31.vo1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb1_reset_code0 = -(v(xa0.y1p) + v(xa0.y1n)) / (v(xa0.x1p) + v(xa0.x1n))
let tv_cmfb1_reset_code31 = -(v(xa31.y1p) + v(xa31.y1n)) / (v(xa31.x1p) + v(xa31.x1n))
set voltage_plot = $curplot
alter @v.xa0.vo1a[acmag] = 0
alter @v.xa0.vo1b[acmag] = 0
alter @v.xa31.vo1a[acmag] = 0
alter @v.xa31.vo1b[acmag] = 0
alter @i.xa0.io1a[acmag] = 0.5
alter @i.xa0.io1b[acmag] = 0.5
alter @i.xa31.io1a[acmag] = 0.5
alter @i.xa31.io1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xa0.vo1a) + i(v.xa0.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_reset_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb1_reset_code0 + ti + 2)
wrdata loop_cmfb1_reset_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xa31.vo1a) + i(v.xa31.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_reset_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb1_reset_code31 + ti + 2)
wrdata loop_cmfb1_reset_code31.txt real(t) imag(t)
alter @i.xa0.io1a[acmag] = 0
alter @i.xa0.io1b[acmag] = 0
alter @i.xa31.io1a[acmag] = 0
alter @i.xa31.io1b[acmag] = 0
.endc

.end
