* clasp-delta: Rin C1 of int1 at one code, from its differential transfer at 200 kHz, for the
* x1 correction of the modulator benches' mean. The including deck sets code. The
* arrangement is that of the trim procedure's AC (trim/trim.py): 1/H = -(j w RC (1 + 1/A) + 1/A),
* so the imaginary part of 1/H over w is RC with the gain error only.
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 0.6
iib vdd ib 10u

* the extracted int1 needs it for its operating point at some codes (trim/trim.py)
.options rshunt=1e9

* RUN levels
vrst rst 0 0
vrstb rstb 0 {vdd}
vconn conn 0 {vdd}
vconnb connb 0 0
vtest test 0 0
vtestb testb 0 {vdd}
vd1pa d1pa 0 {vdd}
vd1pb d1pb 0 {vdd}
vd1na d1na 0 0
vd1nb d1nb 0 0
vc0 c0 0 {vdd*bit0}
vc1 c1 0 {vdd*bit1}
vc2 c2 0 {vdd*bit2}
vc3 c3 0 {vdd*bit3}
vc4 c4 0 {vdd*bit4}

* differential hold through 1 GH, input common mode held through 1 kOhm, signal through 1 F
vinp inp_source 0 dc 0 ac 0.5
rinp inp_source inp_ac 100
cinp inp_ac inp 1
vinn inn_source 0 dc 0 ac -0.5
rinn inn_source inn_ac 100
cinn inn_ac inn 1
rcmp inp vcm 1k
rcmn inn vcm 1k
eout hold_out 0 outp outn 1
ein hold_in 0 inp inn 1
lhold hold_out hold_sense 1g
vhold hold_sense hold_in 0
fholdp 0 inp vhold 1
fholdn inn 0 vhold 1

* test pins as a tester input, int2's input resistors as the load
catp atp 0 10p
ratp atp 0 10meg
catn atn 0 10p
ratn atn 0 10meg
xloadp outp vcm 0 rppd w=1u l=153.8u b=0
xloadn outn vcm 0 rppd w=1u l=153.8u b=0

xdut vdd 0 inp inn outp outn atp atn vrefp vrefn vcm ib rst rstb conn connb test testb d1pa d1na d1pb d1nb c0 c1 c2 c3 c4 int1

.control
ac lin 1 200k 200k
let rc_s = abs(imag((v(inp) - v(inn)) / (v(outp) - v(outn)))) / (2 * pi * 200k)
print rc_s
.endc
