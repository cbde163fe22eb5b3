clasp-delta stability: op-amp and common-mode loop gains at code 13

* Two copies of the modulator path, each with its own references, bias and input. Path a
* opens op-amp 1 and loads it with the second integrator and the quantizer. Path b opens
* op-amp 2 and drives it from the first integrator.

* int1's inner subcircuits opamp1 and int1_network, which the flat extracted int1 lacks
.include $ROOT/cells/int1.sp

* supply and shared controls, run mode at start
VDD VDD 0 {vdd}
VRST RST 0 0
VRSTB RSTB 0 {vdd}
VCONN CONN 0 {vdd}
VCONNB CONNB 0 0
VTEST TEST 0 0
VTESTB TESTB 0 {vdd}
VDACEN DACEN 0 {vdd}

* clock held low, comparators in reset
VCLK CLKS 0 0
RCLK CLKS CLK 50

* path a: references, bias, input
VRPA REFPA 0 {vrefp}
RRPA REFPA VREFPA 10
CRPA VREFPA 0 100n
VRNA REFNA 0 {vrefn}
RRNA REFNA VREFNA 10
CRNA VREFNA 0 100n
IBIASA VDD IBIASA 10u
XBIASA VDD 0 IBIASA VREFPA VREFNA VCMA IB1A IB2A bias
VINA INA 0 0.6
RINPA INA INPA 100
RINNA INA INNA 100

* path a: first integrator, opened at the op-amp inputs and outputs
* Code 13 sets C0, C2 and C3. Each dchold closes the differential loop of an integrator at
* DC, because a static DAC would otherwise run it into a rail. It leaves the common mode of
* the virtual grounds to the input and DAC resistors, as in the modulator.
XN1 VDD 0 INPA INNA X1P X1N G1A G1B ATP ATN VREFPA VREFNA RST RSTB CONN CONNB TEST TESTB D1PA D1NA D1PB D1NB VDD 0 VDD VDD 0 int1_network
XA1 VDD 0 I1A I1B Y1P Y1N X1P X1N VCMA IB1A opamp1
V1A I1A G1A dc 0 ac 0
V1B G1B I1B dc 0 ac 0
I1A 0 G1A dc 0 ac 0
I1B G1B 0 dc 0 ac 0
VO1A Y1P X1P dc 0 ac 0
VO1B Y1N X1N dc 0 ac 0
IO1A 0 Y1P dc 0 ac 0
IO1B 0 Y1N dc 0 ac 0
XH1 G1A G1B X1P X1N dchold
CPA ATP 0 10p
RPA ATP 0 10meg
CPB ATN 0 10p
RPB ATN 0 10meg

* path a: second integrator and quantizer as the load
* Without the modulator loop the second integrator has no low-frequency feedback, and its
* outputs would move the references through their 10 Ohm into the first virtual grounds.
* 100 kOhm per side across the C2 banks, differential only, bounds it.
XI2 VDD 0 X1P X1N X2P X2N VREFPA VREFNA VCMA IB2A VBA VBA VA VA VDD 0 VDD VDD 0 int2
XH2 XI2.GA XI2.GB X2P X2N dchold r=200k
XQA VDD 0 CLK X2P X2N VREFPA VREFNA DACEN D1PA D1NA D1PB D1NB VA VBA DOUTA quantizer
CDOUTA DOUTA 0 50f

* decision held at V = 1
* The sr latch is bistable with the clock low. Holding SET_N low leaves one solution, and
* both DACs then carry the differential currents of run mode with no common-mode part.
VSETA XQA.SET_N 0 0

* path b: references, bias, input
VRPB REFPB 0 {vrefp}
RRPB REFPB VREFPB 10
CRPB VREFPB 0 100n
VRNB REFNB 0 {vrefn}
RRNB REFNB VREFNB 10
CRNB VREFNB 0 100n
IBIASB VDD IBIASB 10u
XBIASB VDD 0 IBIASB VREFPB VREFNB VCMB IB1B IB2B bias
VINB INB 0 0.6
RINPB INB INPB 100
RINNB INB INNB 100

* path b: first integrator as the driver
* 10 kOhm per side across the C1 banks, differential only, keeps the reference path (x2,
* quantizer, references, Rdac1, x1, R2) below 1 % of the C2 feedback at 1 kHz.
XI1 VDD 0 INPB INNB X3P X3N ATPB ATNB VREFPB VREFNB VCMB IB1B RST RSTB CONN CONNB TEST TESTB E1PA E1NA E1PB E1NB VDD 0 VDD VDD 0 int1
XH3 XI1.GA XI1.GB X3P X3N dchold r=20k
CPC ATPB 0 10p
RPC ATPB 0 10meg
CPD ATNB 0 10p
RPD ATNB 0 10meg

* path b: second integrator, opened at the op-amp inputs and outputs, and the quantizer
XN2 VDD 0 X3P X3N X4P X4N G2A G2B VREFPB VREFNB VBB VBB VB VB VDD 0 VDD VDD 0 int2_network
XA2 VDD 0 I2A I2B Y2P Y2N X4P X4N VCMB IB2B opamp2
V2A I2A G2A dc 0 ac 0
V2B G2B I2B dc 0 ac 0
I2A 0 G2A dc 0 ac 0
I2B G2B 0 dc 0 ac 0
VO2A Y2P X4P dc 0 ac 0
VO2B Y2N X4N dc 0 ac 0
IO2A 0 Y2P dc 0 ac 0
IO2B 0 Y2N dc 0 ac 0
XH4 G2A G2B X4P X4N dchold
XQB VDD 0 CLK X4P X4N VREFPB VREFNB DACEN E1PA E1NA E1PB E1NB VB VBB DOUTB quantizer
CDOUTB DOUTB 0 50f
VSETB XQB.SET_N 0 0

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

* operating-point guess
* The extracted int1 brings some 900 wiring capacitors. With them the KLU solver found no
* operating point at any corner, and the default solver none at ss_cold. The default solver
* with 1 nS from every node to ground converges at all three, and moves the virtual grounds
* of path b by 2 mV at tt.
.options rshunt=1e9
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(y1p)=0.6 v(y1n)=0.6 v(g1a)=0.6 v(g1b)=0.6 v(i1a)=0.6 v(i1b)=0.6
.nodeset v(x2p)=0.6 v(x2n)=0.6 v(xi2.ga)=0.6 v(xi2.gb)=0.6
.nodeset v(x3p)=0.6 v(x3n)=0.6 v(xi1.ga)=0.6 v(xi1.gb)=0.6
.nodeset v(x4p)=0.6 v(x4n)=0.6 v(y2p)=0.6 v(y2n)=0.6 v(g2a)=0.6 v(g2b)=0.6 v(i2a)=0.6 v(i2b)=0.6
.nodeset v(xa1.d1)={vdd-0.55} v(xa1.d2)={vdd-0.55} v(xa1.tail)=0.3 v(xa1.su)=0 v(xa1.xs)={vdd-0.2} v(xa1.cm)=0.6
.nodeset v(xi1.xoa.d1)={vdd-0.55} v(xi1.xoa.d2)={vdd-0.55} v(xi1.xoa.tail)=0.3 v(xi1.xoa.su)=0
.nodeset v(xi1.xoa.xs)={vdd-0.2} v(xi1.xoa.cm)=0.6
.nodeset v(xa2.d1)={vdd-0.55} v(xa2.d2)={vdd-0.55} v(xa2.tail)=0.3 v(xa2.su)=0 v(xa2.cm)=0.6
.nodeset v(xi2.xoa.d1)={vdd-0.55} v(xi2.xoa.d2)={vdd-0.55} v(xi2.xoa.tail)=0.3 v(xi2.xoa.su)=0 v(xi2.xoa.cm)=0.6

* Each loop is swept twice, with a series voltage and with a shunt current at the break,
* and the two are combined (Middlebrook's general feedback theorem). A voltage alone reads
* the gate capacitance of the input pair against the network at G1A and G1B as loop gain
* above 100 MHz. The differential loops are opened at the op-amp inputs, the common-mode
* loops at the outputs, where both the sense resistors and the path through C1 or C2 and
* the input pair return.
.control
shell sed -n "s/^[*] int1, /int1 netlist: /p" cells.spice
set wr_singlescale
set wr_vecnames
op

* op-amp 1, run mode
alter @v1a[acmag] = 0.5
alter @v1b[acmag] = 0.5
ac dec 20 1k 10g
let tv = -(v(g1a) - v(g1b)) / (v(i1a) - v(i1b))
set voltage_plot = $curplot
alter @v1a[acmag] = 0
alter @v1b[acmag] = 0
alter @i1a[acmag] = 0.5
alter @i1b[acmag] = 0.5
ac dec 20 1k 10g
let ti = -1 / (i(v1a) + i(v1b)) - 1
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_opamp1_run.txt real(t) imag(t)
alter @i1a[acmag] = 0
alter @i1b[acmag] = 0

* op-amp 1 common mode
alter @vo1a[acmag] = 0.5
alter @vo1b[acmag] = 0.5
ac dec 20 1k 10g
let tv = -(v(y1p) + v(y1n)) / (v(x1p) + v(x1n))
set voltage_plot = $curplot
alter @vo1a[acmag] = 0
alter @vo1b[acmag] = 0
alter @io1a[acmag] = 0.5
alter @io1b[acmag] = 0.5
ac dec 20 1k 10g
let ti = 1 / (i(vo1a) + i(vo1b)) - 1
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_cmfb1.txt real(t) imag(t)
alter @io1a[acmag] = 0
alter @io1b[acmag] = 0

* op-amp 2
alter @v2a[acmag] = 0.5
alter @v2b[acmag] = 0.5
ac dec 20 1k 10g
let tv = -(v(g2a) - v(g2b)) / (v(i2a) - v(i2b))
set voltage_plot = $curplot
alter @v2a[acmag] = 0
alter @v2b[acmag] = 0
alter @i2a[acmag] = 0.5
alter @i2b[acmag] = 0.5
ac dec 20 1k 10g
let ti = -1 / (i(v2a) + i(v2b)) - 1
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_opamp2.txt real(t) imag(t)
alter @i2a[acmag] = 0
alter @i2b[acmag] = 0

* op-amp 2 common mode
alter @vo2a[acmag] = 0.5
alter @vo2b[acmag] = 0.5
ac dec 20 1k 10g
let tv = -(v(y2p) + v(y2n)) / (v(x4p) + v(x4n))
set voltage_plot = $curplot
alter @vo2a[acmag] = 0
alter @vo2b[acmag] = 0
alter @io2a[acmag] = 0.5
alter @io2b[acmag] = 0.5
ac dec 20 1k 10g
let ti = 1 / (i(vo2a) + i(vo2b)) - 1
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_cmfb2.txt real(t) imag(t)
alter @io2a[acmag] = 0
alter @io2b[acmag] = 0

* op-amp 1 with the test pins connected, input in and dac1 open
let vsupply = @vdd[dc]
alter @vtest[dc] = vsupply
alter @vtestb[dc] = 0
alter @vdacen[dc] = 0
alter @v1a[acmag] = 0.5
alter @v1b[acmag] = 0.5
ac dec 20 1k 10g
let tv = -(v(g1a) - v(g1b)) / (v(i1a) - v(i1b))
set voltage_plot = $curplot
alter @v1a[acmag] = 0
alter @v1b[acmag] = 0
alter @i1a[acmag] = 0.5
alter @i1b[acmag] = 0.5
ac dec 20 1k 10g
let ti = -1 / (i(v1a) + i(v1b)) - 1
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_opamp1_test.txt real(t) imag(t)
.endc

.end
