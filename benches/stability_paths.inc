* clasp-delta stability: the two modulator paths, their controls and DC holds, for the decks
* that benches/stability.tcl writes. Path a and path b never share a deck, because path b's
* copies are needed in run mode only.

* Four copies of the modulator path, each with its own references, bias and input. Path a
* opens op-amp 1 and loads it with the second integrator and the quantizer. Path b opens
* op-amp 2 and drives it from the first integrator. Each path is placed once at code 0 and
* once at code 31, and the two copies of a path are swept together, because they share only
* ideal sources.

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
* and DAC resistors, as in the modulator. In HOLD nothing else sets that common mode, and the
* common-mode hold (cmhold) stands in for the held charge there.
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

* first integrator, op-amp 1 opened inside the netlist that the bench is given: at the gates of
* its input pair (I1A, I1B) and at the drains of its output stage (Y1P, Y1N)
XI1 VDD 0 INP INN X1P X1N ATP ATN VREFP VREFN VCM IB1 RST RSTB CONN CONNB TEST TESTB D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4 G1A G1B I1A I1B Y1P Y1N int1_open
V1A I1A G1A dc 0 ac 0
V1B G1B I1B dc 0 ac 0
I1A 0 G1A dc 0 ac 0
I1B G1B 0 dc 0 ac 0
VO1A Y1P X1P dc 0 ac 0
VO1B Y1N X1N dc 0 ac 0
IO1A 0 Y1P dc 0 ac 0
IO1B 0 Y1N dc 0 ac 0
XH1 G1A G1B X1P X1N dchold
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

* second integrator and quantizer, op-amp 2 opened as op-amp 1 in path a
XI2 VDD 0 X3P X3N X4P X4N VREFP VREFN VCM IB2 VB VB V V C0 C1 C2 C3 C4 G2A G2B I2A I2B Y2P Y2N int2_open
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
* current is taken equally from both. R1 leaves it open in run mode, INTEGRATE and RESET,
* where the input resistors are connected. Closed in RESET as well, it left op-amp 1's loop at
* ff, 1.32 V, -40 C with 60 dB of DC gain and 49 degrees instead of 77 dB and 69 degrees, for
* a cause that was not traced. In HOLD it replaced
* 10 MOhm to VCM from each virtual ground: with the extracted int1, the 1 nS of rshunt on every
* node of the banks pulled the virtual grounds through those 10 MOhm to 0.40 V at code 0 and
* 0.32 V at code 31 (tt), the tail of op-amp 1 fell to 0.09 V, its start-up node rose to
* 0.31 V, and the common-mode loop at code 31 read 9.7 degrees.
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
