# A long hold of int1 with the sequencer, run as a command by signoff from
# benches/hold.toml: tclsh benches/hold.tcl ?code? ?microseconds?
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "hold.tcl: $message"
    exit 1
}

lassign [concat $argv {24 100}] code hold_us
if {![string is integer -strict $code] || $code < 0 || $code > 31 || ![string is double -strict $hold_us]} {
    fail "usage: hold.tcl ?code 0 to 31? ?hold in microseconds?"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder
if {[catch {exec python3 [file join $root trim trim.py] sequencer --dir $folder 2>@1} message]} {
    fail "sequencer wrapper: $message"
}

# TRIM_EN rises 4 clocks in; HOLD starts 26.5 clocks later and lasts to the end
set period 78.125e-9
set hold_start [expr {(4 + 26.5) * $period}]
set read [expr {$hold_start + 5 * $period}]
set stop [expr {$hold_start + $hold_us * 1e-6}]
set bits {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend bits "vc$bit c$bit 0 [expr {$code >> $bit & 1 ? {{vdd}} : 0}]"
}

set channel [open [file join $folder hold.sp] w]
puts $channel "int1 held for $hold_us us at code $code, clock running
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include trim_seq.sp

* supplies and bench references
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 10
crefp vrefp vss 100n
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 10
crefn vrefn vss 100n
vcm vcm 0 0.6
iib vdd ib 10u

* clock into a 0.5 pF pad behind 20 ohm, as in benches/modulator.inc, reset released after
* the first rising edge, one trim request
vclk clk_source 0 pulse(0 {vdd} [expr {$period / 2}] 0.5n 0.5n [expr {$period / 2 - 0.5e-9}] $period)
rclk clk_source clk_pad 50
cclk clk_pad vss 0.5p
rclk_esd clk_pad clk 20
vrstn rst_n_unit 0 pwl(0 0 $period 0 [expr {$period + 0.5e-9}] 1)
brstn rst_n 0 v = {vdd} * v(rst_n_unit)
vtrim trim_unit 0 pwl(0 0 [expr {4 * $period}] 0 [expr {4 * $period + 0.5e-9}] 1)
btrim trim_en 0 v = {vdd} * v(trim_unit)
xseq vdd vss clk rst_n trim_en rst rstb conn connb test testb dacen held trim_seq

* tester at +Vtest, test pins as a tester input
rinp inp_source inp 100
vinp inp_source 0 0.645
rinn inn_source inn 100
vinn inn_source 0 0.555
catp atp vss 10p
ratp atp vss 10meg
catn atn vss 10p
ratn atn vss 10meg

* next stage estimate
xloadp outp vload vss rppd w=1u l=153.8u b=0
xloadn outn vload vss rppd w=1u l=153.8u b=0
vload vload 0 0.6

* code, and DAC1 open
[join $bits \n]
vd1pa d1pa 0 {vdd}
vd1pb d1pb 0 {vdd}
vd1na d1na 0 0
vd1nb d1nb 0 0

xdut vdd vss inp inn outp outn atp atn vrefp vrefn vcm ib rst rstb conn connb test testb d1pa d1na d1pb d1nb c0 c1 c2 c3 c4 int1

.control
save v(atp) v(atn) v(held) v(xdut.ga) v(xdut.gb)
tran 1n $stop 0 10n
let held_difference = v(atp) - v(atn)
let ground_cm = 0.5 * (v(xdut.ga) + v(xdut.gb))
meas tran hold_start when v(held)=[expr {$env(SIGNOFF_VDD) / 2}] rise=1
meas tran held_read find held_difference at=$read
meas tran held_end find held_difference at=$stop
meas tran ground_cm_read find ground_cm at=$read
meas tran ground_cm_end find ground_cm at=$stop
.endc
.end"
close $channel

cd $folder
set status [catch {exec ngspice -b hold.sp > hold.log 2> hold.err}]
set channel [open hold.log r]
set log [read $channel]
close $channel
if {$status || [regexp -nocase -line {^\s*error|aborted|timestep too small|unable to open|mismatched|failed} $log]} {
    fail "ngspice failed, see [file join $folder hold.log]"
}
foreach name {hold_start held_read held_end ground_cm_read ground_cm_end} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "ngspice printed no $name"
    }
    set figure($name) $value
}
if {abs($figure(hold_start) - $hold_start) > 0.25 * $period} {
    fail "HELD rose at [format %.2f [expr {$figure(hold_start) / $period}]] clocks, not [expr {$hold_start / $period}]"
}
puts "hold_us = $hold_us"
puts "code = $code"
puts [format "held_read_v = %.6g" $figure(held_read)]
puts [format "held_drift_mv = %.6g" [expr {1000 * ($figure(held_end) - $figure(held_read))}]]
puts [format "ground_cm_read_v = %.6g" $figure(ground_cm_read)]
puts [format "ground_cm_drift_mv = %.6g" [expr {1000 * ($figure(ground_cm_end) - $figure(ground_cm_read))}]]
