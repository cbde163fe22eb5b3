.subckt opamp2 VDD VSS INP INN OUTP OUTN SENP SENN VCM IB

* bias
XMB0 IB IB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 10 uA reference, 4 um fingers in every mirror
XMB1 PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA diode for the fixed loads
XMB2 PB IB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 10 uA

* input stage
XMT TAIL IB VSS VSS sg13_lv_nmos w=32u l=2u ng=8 $ 40 uA tail
XM1 D1 INP TAIL VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ weak inversion for gm, small input capacitance, four fingers for the common centroid
XM2 D2 INN TAIL VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ weak inversion for gm, small input capacitance, four fingers for the common centroid
XM3 D1 PB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA fixed load
XM4 D2 PB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA fixed load
XM5 D1 PC VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA cmfb share, twice the diode for cmfb gain
XM6 D2 PC VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA cmfb share, twice the diode for cmfb gain

* output stage
XM7 OUTN D1 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=4 $ 60 uA, low vsg keeps the pair drains up at ss_cold
XM8 OUTP D2 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=4 $ 60 uA, low vsg keeps the pair drains up at ss_cold
XM9 OUTN IB VSS VSS sg13_lv_nmos w=44u l=2u ng=11 $ 55 uA sink, 60 uA at the output bias
XM10 OUTP IB VSS VSS sg13_lv_nmos w=44u l=2u ng=11 $ 55 uA sink, 60 uA at the output bias

* miller compensation
XRZ1 D1 Z1 VSS rppd w=1u l=8u b=0 $ nulling resistor, about 1/gm of the output device
XRZ2 D2 Z2 VSS rppd w=1u l=8u b=0 $ nulling resistor, about 1/gm of the output device
XCC1 Z1 OUTN cap_cmim w=30u l=30u $ miller capacitor, sets gbw with the pair gm
XCC2 Z2 OUTP cap_cmim w=30u l=30u $ miller capacitor, sets gbw with the pair gm

* common-mode sense, on its own ports so that a testbench can open the loop at the outputs
XRS1 SENP CM VSS rppd w=1u l=373.08u b=0 $ 96 kOhm, 6 units of 62.18 um, the unit of r2 and rdac2
XRS2 SENN CM VSS rppd w=1u l=373.08u b=0 $ 96 kOhm, 6 units of 62.18 um, the unit of r2 and rdac2
XCS1 SENP CM cap_cmim w=6u l=6u $ feedforward zero for the cm loop
XCS2 SENN CM cap_cmim w=6u l=6u $ feedforward zero for the cm loop

* common-mode amplifier
XMCT CTAIL IB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 10 uA
XMC1 PC CM CTAIL VSS sg13_lv_nmos w=5u l=1u $ 1 uA/sq, low vgs for the 0.2 V tail
XMC2 PR VCM CTAIL VSS sg13_lv_nmos w=5u l=1u $ 1 uA/sq, low vgs for the 0.2 V tail
XMC3 PC PC VDD VDD sg13_lv_pmos w=2u l=1u $ diode for the cmfb load share
XMC4 PR PR VDD VDD sg13_lv_pmos w=2u l=1u $ balances the pair drains

* start-up
* With the outputs near VSS the input pair starves and the loads hold D1 and D2 high, which
* keeps the output devices off. SU rises once the VCM side of the common-mode pair carries
* over three quarters of its tail current, about 40 mV of common-mode error, and pulls D1 and D2 down.
XMS3 SU PR VDD VDD sg13_lv_pmos w=1.35u l=1u $ two thirds of the vcm side current
XMS4 SU IB VSS VSS sg13_lv_nmos w=4u l=2u $ 5 uA threshold
XMS1 D1 SU VSS VSS sg13_lv_nmos w=1u l=0.5u $ beats the loads when su is high
XMS2 D2 SU VSS VSS sg13_lv_nmos w=1u l=0.5u $ beats the loads when su is high

.ends opamp2

.subckt int2_tg A B EN ENB VDD VSS wn=2u wp=4u l=0.3u
XMN A EN B VSS sg13_lv_nmos w={wn} l={l} ng={ceil(wn/10.01u)}
XMP A ENB B VDD sg13_lv_pmos w={wp} l={l} ng={ceil(wp/10.01u)}
.ends int2_tg

.subckt int2_bank VG OUT C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS

* int1's bank: the same 92.1 fF unit, fixed units and array, so that C2 follows the trimmed C1
* with its wiring at every corner. 4.88 pF at code 18, bottom plate on the output side.
XCF VG OUT cap_cmim w=7.783u l=7.783u m=35
XC0 B0 OUT cap_cmim w=7.783u l=7.783u m=1
XC1 B1 OUT cap_cmim w=7.783u l=7.783u m=2
XC2 B2 OUT cap_cmim w=7.783u l=7.783u m=4
XC3 B3 OUT cap_cmim w=7.783u l=7.783u m=8
XC4 B4 OUT cap_cmim w=7.783u l=7.783u m=16

* bit switches scaled with their units
XS0 VG B0 C0 C0B VDD VSS int2_tg wn=0.5u wp=1u l=0.3u
XS1 VG B1 C1 C1B VDD VSS int2_tg wn=1u wp=2u l=0.3u
XS2 VG B2 C2 C2B VDD VSS int2_tg wn=2u wp=4u l=0.3u
XS3 VG B3 C3 C3B VDD VSS int2_tg wn=4u wp=8u l=0.3u
XS4 VG B4 C4 C4B VDD VSS int2_tg wn=8u wp=16u l=0.3u

* idle bits held at the output, so no node floats and an open bit adds no load
XK0 B0 C0 OUT VDD sg13_lv_pmos w=0.5u l=0.3u
XK1 B1 C1 OUT VDD sg13_lv_pmos w=0.5u l=0.3u
XK2 B2 C2 OUT VDD sg13_lv_pmos w=0.5u l=0.3u
XK3 B3 C3 OUT VDD sg13_lv_pmos w=0.5u l=0.3u
XK4 B4 C4 OUT VDD sg13_lv_pmos w=0.5u l=0.3u

.ends int2_bank

.subckt int2 VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IB D2PA D2NA D2PB D2NB C0 C1 C2 C3 C4
XOA VDD VSS GA GB OUTP OUTN OUTP OUTN VCM IB opamp2
XNW VDD VSS INP INN OUTP OUTN GA GB VREFP VREFN D2PA D2NA D2PB D2NB C0 C1 C2 C3 C4 int2_network
.ends int2

* everything around the op-amp, kept apart so that the stability testbench can open the loop
.subckt int2_network VDD VSS INP INN OUTP OUTN GA GB VREFP VREFN D2PA D2NA D2PB D2NB C0 C1 C2 C3 C4

* input resistors
* R2 and Rdac2 are 0.32 and 0.8 of Rin, which keeps R2 C2 at 156.3 ns and Rdac2 C2 at 390.6 ns
* wherever the trim puts Rin C1. Their common unit, Rin / 6.25, is 16.05 kOhm at 62.18 um.
XRIA INP GA VSS rppd w=1u l=124.36u b=0 $ 32 kOhm, 2 units of 62.18 um
XRIB INN GB VSS rppd w=1u l=124.36u b=0 $ 32 kOhm, 2 units of 62.18 um

* feedback dac
XRDA GA DA VSS rppd w=1u l=310.9u b=0 $ 80 kOhm, 5 units of 62.18 um
XRDB GB DB VSS rppd w=1u l=310.9u b=0 $ 80 kOhm, 5 units of 62.18 um
XMDPA DA D2PA VREFP VDD sg13_lv_pmos w=10u l=0.13u $ under 0.4 kOhm at 1 V vsg, the share of the former 100 kOhm dac
XMDNA DA D2NA VREFN VSS sg13_lv_nmos w=3.75u l=0.13u $ under 0.4 kOhm
XMDPB DB D2PB VREFP VDD sg13_lv_pmos w=10u l=0.13u $ under 0.4 kOhm at 1 V vsg, the share of the former 100 kOhm dac
XMDNB DB D2NB VREFN VSS sg13_lv_nmos w=3.75u l=0.13u $ under 0.4 kOhm

* capacitor banks
XBA GA OUTP C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS int2_bank
XBB GB OUTN C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS int2_bank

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

.ends int2_network
