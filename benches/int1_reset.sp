clasp-delta int1 in reset with the test pins connected, supply swept down

* RESET levels: reset and test switches closed, DAC1 open, input open for the first sweep
* and closed for the second
VDD VDD 0 {vdd}
VRST RST 0 {vdd}
VRSTB RSTB 0 0
VCONN CONN 0 0
VCONNB CONNB 0 {vdd}
VTEST TEST 0 {vdd}
VTESTB TESTB 0 0
VD1PA D1PA 0 {vdd}
VD1PB D1PB 0 {vdd}
VD1NA D1NA 0 0
VD1NB D1NB 0 0

* code 13
VC0 C0 0 {vdd}
VC1 C1 0 0
VC2 C2 0 {vdd}
VC3 C3 0 {vdd}
VC4 C4 0 0

* references, bias and vcm as the bias block makes them
VRP REFP 0 {vrefp}
RRP REFP VREFP 10
CRP VREFP 0 100n
VRN REFN 0 {vrefn}
RRN REFN VREFN 10
CRN VREFN 0 100n
IBIAS VDD IBIAS 10u
XBIAS VDD 0 IBIAS VREFP VREFN VCM IB1 IB2 bias
RIB2 IB2 0 60k

* tester input at 0.6 V common mode, 100 ohm a side
VIN IN 0 0.6
RINP IN INP 100
RINN IN INN 100

XDUT VDD 0 INP INN OUTP OUTN ATP ATN VREFP VREFN VCM IB1 RST RSTB CONN CONNB TEST TESTB D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4 int1

* tester pins
CPA ATP 0 10p
RPA ATP 0 10meg
CPB ATN 0 10p
RPB ATN 0 10meg

* The sweep starts with the outputs at the upper rail, so a second solution there is found if
* there is one. Each point starts from the one before. The inner names are those of the
* extracted int1, which signoff loads.
.nodeset v(outp)=1.32 v(outn)=1.32 v(atp)=1.32 v(atn)=1.32 v(xdut.ga)=1.32 v(xdut.gb)=1.32
.nodeset v(xdut.xoa_d1)=0 v(xdut.xoa_d2)=0 v(xdut.xoa_cm)=1.32 v(xdut.xoa_pc)=0 v(xdut.xoa_su)=0
.control
dc vdd 1.32 1.08 -0.02

* ngspice drops a nodeset on a node that does not exist with no more than a warning, so every
* named node is read back here, and a missing one leaves the figures unset and the run failed
let named_outer = v(outp) + v(outn) + v(atp) + v(atn) + v(vcm) + v(xdut.ga) + v(xdut.gb)
let named_inner = v(xdut.xoa_d1) + v(xdut.xoa_d2) + v(xdut.xoa_cm) + v(xdut.xoa_pc) + v(xdut.xoa_su)
let cm_error_open = vecmax(abs((v(outp) + v(outn)) / 2 - v(vcm))) + 0 * (named_outer[0] + named_inner[0])
let out_max_open = vecmax(v(outp) + v(outn)) / 2
print cm_error_open out_max_open
alter vconn dc=1.32
alter vconnb dc=0
dc vdd 1.32 1.08 -0.02
let named_outer = v(outp) + v(outn) + v(atp) + v(atn) + v(vcm) + v(xdut.ga) + v(xdut.gb)
let named_inner = v(xdut.xoa_d1) + v(xdut.xoa_d2) + v(xdut.xoa_cm) + v(xdut.xoa_pc) + v(xdut.xoa_su)
let cm_error_closed = vecmax(abs((v(outp) + v(outn)) / 2 - v(vcm))) + 0 * (named_outer[0] + named_inner[0])
let out_max_closed = vecmax(v(outp) + v(outn)) / 2
print cm_error_closed out_max_closed
.endc
.end
