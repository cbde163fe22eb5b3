.subckt opamp1 VDD VSS INP INN OUTP OUTN SENP SENN VCM IB

* bias
XMB0 IB IB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 10 uA reference, 4 um fingers in every mirror
XMB1 PB PB VDD VDD sg13_lv_pmos w=8.5u l=3u $ 10 uA diode, a little wider than the load fingers to centre the cmfb share
XMB2 PB IB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 10 uA

* input stage
XMT TAIL IB VSS VSS sg13_lv_nmos w=64u l=2u ng=16 $ 80 uA tail
XM1 D1 INP TAIL VSS sg13_lv_nmos w=80u l=1.25u ng=8 $ 100 um2 for offset, weak inversion for gm
XM2 D2 INN TAIL VSS sg13_lv_nmos w=80u l=1.25u ng=8 $ 100 um2 for offset, weak inversion for gm
XM3 D1 PB VDD VDD sg13_lv_pmos w=16u l=3u ng=2 $ 19 uA fixed load, 48 um2 at low gm/id
XM4 D2 PB VDD VDD sg13_lv_pmos w=16u l=3u ng=2 $ 19 uA fixed load, 48 um2 at low gm/id
* Half of the load current comes through the common-mode loop. With a 10 uA share the
* common-mode amplifier ran out of headroom at low supply and could not lift D1 and D2, so
* the outputs could also rest near VDD (up to 1.08 V at tt, unity feedback, supply swept).
XM5 D1 PC VDD VDD sg13_lv_pmos w=10u l=2u ng=2 $ 20 uA cmfb share, twice the diode
XM6 D2 PC VDD VDD sg13_lv_pmos w=10u l=2u ng=2 $ 20 uA cmfb share, twice the diode

* negative conductance
* The input pair alone has a gm/gds of about 28 in this kit, so the cross-coupled pair cancels
* 40 % to 60 % of the conductance at D1 and D2. Its own tail of about 1.5 uA keeps it from
* latching the first stage in a large step.
XMXT XS PB VDD VDD sg13_lv_pmos w=12u l=12u ng=2 $ about 1.5 uA
XMX1 D1 D2 XS VDD sg13_lv_pmos w=10u l=1u $ wide for low vsg, d1 and d2 leave little headroom
XMX2 D2 D1 XS VDD sg13_lv_pmos w=10u l=1u $ wide for low vsg, d1 and d2 leave little headroom

* output stage
XM7 OUTN D1 VDD VDD sg13_lv_pmos w=140u l=0.5u ng=14 $ 100 uA, low vsg keeps the pair drains up at ss_cold
XM8 OUTP D2 VDD VDD sg13_lv_pmos w=140u l=0.5u ng=14 $ 100 uA, low vsg keeps the pair drains up at ss_cold
XM9 OUTN IB VSS VSS sg13_lv_nmos w=72u l=2u ng=18 $ 90 uA sink, 100 uA at the output bias
XM10 OUTP IB VSS VSS sg13_lv_nmos w=72u l=2u ng=18 $ 90 uA sink, 100 uA at the output bias

* miller compensation
XRZ1 D1 Z1 VSS rppd w=1u l=4u b=0 $ nulling resistor, zero above 80 MHz at ss_cold
XRZ2 D2 Z2 VSS rppd w=1u l=4u b=0 $ nulling resistor, zero above 80 MHz at ss_cold
XCC1 Z1 OUTN cap_cmim w=40u l=40u $ miller capacitor, sets gbw with the pair gm
XCC2 Z2 OUTP cap_cmim w=40u l=40u $ miller capacitor, sets gbw with the pair gm

* common-mode sense, on its own ports so that a testbench can open the loop at the outputs
XRS1 SENP CM VSS rppd w=1u l=777.9u b=0 $ 200 kOhm, light against the 40 kOhm load, 10 units of 77.79 um
XRS2 SENN CM VSS rppd w=1u l=777.9u b=0 $ 200 kOhm, light against the 40 kOhm load, 10 units of 77.79 um
XCS1 SENP CM cap_cmim w=16u l=16u $ feedforward zero, below the cm crossing at every corner
XCS2 SENN CM cap_cmim w=16u l=16u $ feedforward zero, below the cm crossing at every corner

* common-mode amplifier
XMCT CTAIL IB VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ 20 uA
XMC1 PC CM CTAIL VSS sg13_lv_nmos w=10u l=1u $ 1 uA/sq, low vgs for the 0.2 V tail
XMC2 PR VCM CTAIL VSS sg13_lv_nmos w=10u l=1u $ 1 uA/sq, low vgs for the 0.2 V tail
XMC3 PC PC VDD VDD sg13_lv_pmos w=5u l=2u $ diode for the cmfb load share
XMC4 PR PR VDD VDD sg13_lv_pmos w=5u l=2u $ balances the pair drains

* start-up
* With the outputs near VSS the input pair starves and the loads hold D1 and D2 high, which
* keeps the output devices off. SU rises once the VCM side of the common-mode pair carries
* over three quarters of its tail current, about 40 mV of common-mode error, and pulls D1 and D2 down.
XMS3 SU PR VDD VDD sg13_lv_pmos w=1.7u l=2u $ a third of the vcm side current
XMS4 SU IB VSS VSS sg13_lv_nmos w=4u l=2u $ 5 uA threshold
* SU rests near 0.2 V, where the pull-downs on D1 and D2 leaked enough for their own mismatch
* to add 0.63 mV rms to the modulator's offset. Two inverters hold their gates at VSS until SU trips.
XMS5 SUB SU VDD VDD sg13_lv_pmos w=1u l=1u
XMS6 SUB SU VSS VSS sg13_lv_nmos w=1u l=1u
XMS7 SUG SUB VDD VDD sg13_lv_pmos w=1u l=1u
XMS8 SUG SUB VSS VSS sg13_lv_nmos w=1u l=1u
XMS1 D1 SUG VSS VSS sg13_lv_nmos w=1u l=0.5u $ beats the loads when su is high
XMS2 D2 SUG VSS VSS sg13_lv_nmos w=1u l=0.5u $ beats the loads when su is high

.ends opamp1

.subckt int1_tg A B EN ENB VDD VSS wn=2u wp=4u l=0.3u
XMN A EN B VSS sg13_lv_nmos w={wn} l={l} ng={ceil(wn/10.01u)}
XMP A ENB B VDD sg13_lv_pmos w={wp} l={l} ng={ceil(wp/10.01u)}
.ends int1_tg

.subckt int1_bank VG OUT C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS

* unit 92.1 fF, bottom plate on the output side
* The array's wiring adds about 4 % to every unit, so 35 fixed units (not the 40 that put the
* nominal 4.88 pF at code 13) bring the extracted bank's nominal RC to mid-code at tt. The
* schematic bank reaches 4.88 pF at code 18.
XCF VG OUT cap_cmim w=7.783u l=7.783u m=35
XC0 B0 OUT cap_cmim w=7.783u l=7.783u m=1
XC1 B1 OUT cap_cmim w=7.783u l=7.783u m=2
XC2 B2 OUT cap_cmim w=7.783u l=7.783u m=4
XC3 B3 OUT cap_cmim w=7.783u l=7.783u m=8
XC4 B4 OUT cap_cmim w=7.783u l=7.783u m=16

* bit switches scaled with their units
XS0 VG B0 C0 C0B VDD VSS int1_tg wn=0.5u wp=1u l=0.3u
XS1 VG B1 C1 C1B VDD VSS int1_tg wn=1u wp=2u l=0.3u
XS2 VG B2 C2 C2B VDD VSS int1_tg wn=2u wp=4u l=0.3u
XS3 VG B3 C3 C3B VDD VSS int1_tg wn=4u wp=8u l=0.3u
XS4 VG B4 C4 C4B VDD VSS int1_tg wn=8u wp=16u l=0.3u

* idle bits held at the output, so no node floats and an open bit adds no load
XK0 B0 C0 OUT VDD sg13_lv_pmos w=0.5u l=0.3u
XK1 B1 C1 OUT VDD sg13_lv_pmos w=0.5u l=0.3u
XK2 B2 C2 OUT VDD sg13_lv_pmos w=0.5u l=0.3u
XK3 B3 C3 OUT VDD sg13_lv_pmos w=0.5u l=0.3u
XK4 B4 C4 OUT VDD sg13_lv_pmos w=0.5u l=0.3u

.ends int1_bank

.subckt int1 VDD VSS INP INN OUTP OUTN ATP ATN VREFP VREFN VCM IB RST RSTB CONN CONNB TEST TESTB D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4
XOA VDD VSS GA GB OUTP OUTN OUTP OUTN VCM IB opamp1
XNW VDD VSS INP INN OUTP OUTN GA GB ATP ATN VREFP VREFN RST RSTB CONN CONNB TEST TESTB D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4 int1_network
.ends int1

* everything around the op-amp, kept apart so that the stability testbench can open the loop
.subckt int1_network VDD VSS INP INN OUTP OUTN GA GB ATP ATN VREFP VREFN RST RSTB CONN CONNB TEST TESTB D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4

* input resistors and switches
* The input switch sits at 0.6 V with little overdrive and loses 2.4 times its conductance from
* tt to ss_cold, while the DAC1 switches see about 1 V and hardly move. Both are sized to a small
* share of their resistors, so that the shares differ by under 0.09 % at every corner.
XRIA INP RA VSS rppd w=1u l=388.95u b=0 $ 100 kOhm, 5 units of 77.79 um
XRIB INN RB VSS rppd w=1u l=388.95u b=0 $ 100 kOhm, 5 units of 77.79 um
XSIA RA GA CONN CONNB VDD VSS int1_tg wn=30u wp=60u l=0.5u $ 0.34 % of rin at ss_cold, 0.14 % at tt
XSIB RB GB CONN CONNB VDD VSS int1_tg wn=30u wp=60u l=0.5u $ 0.34 % of rin at ss_cold, 0.14 % at tt

* feedback dac
XRDA GA DA VSS rppd w=1u l=311.16u b=0 $ 80 kOhm, 4 units of 77.79 um
XRDB GB DB VSS rppd w=1u l=311.16u b=0 $ 80 kOhm, 4 units of 77.79 um
XMDPA DA D1PA VREFP VDD sg13_lv_pmos w=15u l=0.13u ng=2 $ 0.23 % of rdac1
XMDNA DA D1NA VREFN VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ 0.19 % to 0.28 % of rdac1
XMDPB DB D1PB VREFP VDD sg13_lv_pmos w=15u l=0.13u ng=2 $ 0.23 % of rdac1
XMDNB DB D1NB VREFN VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ 0.19 % to 0.28 % of rdac1

* capacitor banks
XBA GA OUTP C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS int1_bank
XBB GB OUTN C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS int1_bank

* code complements
XMI0N C0B C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI0P C0B C0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI1N C1B C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI1P C1B C1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI2N C2B C2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI2P C2B C2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI3N C3B C3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI3P C3B C3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI4N C4B C4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI4P C4B C4 VDD VDD sg13_lv_pmos w=1u l=0.13u

* reset and test switches
XSRA GA OUTP RST RSTB VDD VSS int1_tg wn=16u wp=32u l=0.3u $ the input current flows through it in RESET
XSRB GB OUTN RST RSTB VDD VSS int1_tg wn=16u wp=32u l=0.3u $ the input current flows through it in RESET
* Through a 1 um / 2 um switch alone (1.9 kOhm at ff, -40 C) the tester's 10 pF loaded the
* outputs near op-amp 1's common-mode crossing and left that loop 54.3 degrees in RESET. A poly
* resistor now sets the isolation. The switch is four times wider, so the path stays below the
* 18 kOhm that the small switch had at ss_cold, and the held voltage still settles in the
* five clocks before a read.
XSTA OUTP TA TEST TESTB VDD VSS int1_tg wn=4u wp=8u l=0.3u
XSTB OUTN TB TEST TESTB VDD VSS int1_tg wn=4u wp=8u l=0.3u
XRTA TA ATP VSS rppd w=1u l=29.17u b=0 $ 7.5 kOhm, three eighths of a resistor unit
XRTB TB ATN VSS rppd w=1u l=29.17u b=0 $ 7.5 kOhm, three eighths of a resistor unit

.ends int1_network
