* ideal int2 for the steps deck: R2 32 kOhm, unit 92.1 fF, fixed and bit units set by parameters
* a bit switch is a conductance of v(code pin) siemens
.param vdd=1.2 vrefp=1.0 vrefn=0.2
.param fixed=35 units0=1 units1=2 units2=4 units3=8 units4=16

.subckt rppd a b sub w=1u l=1u b=0
r1 a b 10k
.ends rppd

.subckt ideal_bank vg out c0 c1 c2 c3 c4
cf vg out {fixed * 92.1f}
b0 vg b0 i = v(vg, b0) * v(c0)
cb0 b0 out {units0 * 92.1f}
b1 vg b1 i = v(vg, b1) * v(c1)
cb1 b1 out {units1 * 92.1f}
b2 vg b2 i = v(vg, b2) * v(c2)
cb2 b2 out {units2 * 92.1f}
b3 vg b3 i = v(vg, b3) * v(c3)
cb3 b3 out {units3 * 92.1f}
b4 vg b4 i = v(vg, b4) * v(c4)
cb4 b4 out {units4 * 92.1f}
.ends ideal_bank

.subckt int2 VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IB D2PA D2NA D2PB D2NB C0 C1 C2 C3 C4
ria inp ga 32k
rib inn gb 32k
rda ga vrefp 80k
rdb gb vrefn 80k
eoutp outp vcm gb ga 5e4
eoutn outn vcm ga gb 5e4
xba ga outp c0 c1 c2 c3 c4 ideal_bank
xbb gb outn c0 c1 c2 c3 c4 ideal_bank
.ends int2
