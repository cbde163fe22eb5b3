RC steps of int2 between adjacent codes, AC at 200 kHz

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 0.6
iib vdd ib 10u

* 1 nS from every node to ground, as in the trim's AC deck of int1
.options rshunt=1e9

* DAC2 static, one arm on each reference, as in the block simulation of int2
vd2pa d2pa 0 0
vd2na d2na 0 0
vd2pb d2pb 0 {vdd}
vd2nb d2nb 0 {vdd}

* The integrator has no DC feedback of its own. Through 1 GH the output differential drives a
* current into the inputs until it equals the input differential, and at 200 kHz it carries
* nothing. The inputs' common mode is held at 0.6 V through 1 kOhm, the test signal comes
* through 1 F, and the transfer is taken from the input pins.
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

* summing resistors of the quantizer
xloadp outp vcm 0 rppd w=0.5u l=19.42u b=0
xloadn outn vcm 0 rppd w=0.5u l=19.42u b=0

vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

xdut vdd 0 inp inn outp outn vrefp vrefn vcm ib d2pa d2na d2pb d2nb c0 c1 c2 c3 c4 int2

.control
op
let supply = v(vdd)
set high = "$&supply"
set code = 0
set rc_list = ( )
repeat 32
  let level = $code
  foreach bit 0 1 2 3 4
    let on = floor(level / 2 ^ $bit) - 2 * floor(level / 2 ^ ($bit + 1))
    let pin = on * $high
    alter vc$bit dc = $&pin
  end
  ac lin 1 200k 200k
  let rc = abs(imag((v(inp) - v(inn)) / (v(outp) - v(outn)))) / (2 * pi * 200k)
  set rc_list = ( $rc_list $&rc )
  let next = $code + 1
  set code = "$&next"
end
compose rcs values $rc_list
let steps = 100 * (rcs[1,31] / rcs[0,30] - 1)
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let rc_code0_ns = rcs[0] * 1e9
let rc_code31_ns = rcs[31] * 1e9
print step_min_pct step_max_pct rc_code0_ns rc_code31_ns
.endc
.end
