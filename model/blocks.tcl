# Block simulations for the real-number model, run at the corner that
# $SIGNOFF_HEADER sets, on the cells of $SIGNOFF_NETLIST, at one trim code.
# Every model parameter is printed as "name = value" in SI units.
#
#   tclsh model/blocks.tcl CODE ?FOLDER? ?quantizer?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure waveform.tcl]
source [file join $root model comparator.tcl]
source [file join $root model dac_step.tcl]

proc fail {message} {
    puts stderr "blocks.tcl: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 3 || ![string is integer -strict [lindex $argv 0]]
        || [lindex $argv 0] < 0 || [lindex $argv 0] > 31
        || ([llength $argv] == 3 && [lindex $argv 2] ne "quantizer")} {
    fail "usage: blocks.tcl CODE ?FOLDER? ?quantizer? (CODE 0 to 31)"
}
set code [lindex $argv 0]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREFP SIGNOFF_VREFN} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder [file join $env(SIGNOFF_DIR) blocks]
if {[llength $argv] >= 2} {
    set folder [lindex $argv 1]
}
file mkdir $folder
set folder [file normalize $folder]
cd $folder

set vdd $env(SIGNOFF_VDD)
set vrefp $env(SIGNOFF_VREFP)
set vrefn $env(SIGNOFF_VREFN)
set vcm [expr {0.5 * ($vrefp + $vrefn)}]
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set period 78.125e-9
set boltzmann 1.380649e-23

set figures [dict create]
set cpu_seconds 0.0
set runs [dict create]

proc figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$name is not a number: $value"
    }
    dict set ::figures $name $value
}

# One ngspice run a deck. A failed measure only prints a message and
# leaves no value, so every expected name must be printed once. A deck that
# stops on "timestep too small" is run once more with the body fallback, if
# there is one; its first log is kept beside. start and finish split a run,
# so that other decks can go on beside it.
proc simulate {name body expected {fallback {}}} {
    start $name $body
    return [finish $name $expected $fallback]
}

proc start {name body} {
    global env runs
    set channel [open $name.sp w]
    puts $channel "clasp-delta block simulation, $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $body
    puts $channel ".end"
    close $channel
    dict set runs $name [open |[list sh -c "ngspice -b $name.sp > $name.log 2>&1; status=\$?; times; exit \$status"] r]
}

proc finish {name expected {fallback {}}} {
    global folder cpu_seconds runs
    set pipe [dict get $runs $name]
    dict unset runs $name
    set times [read $pipe]
    set status [catch {close $pipe}]
    set times [lindex [split [string trim $times] \n] end]
    foreach {match minutes seconds} [regexp -all -inline {(\d+)m([0-9.]+)s} $times] {
        set cpu_seconds [expr {$cpu_seconds + $minutes * 60 + $seconds}]
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    set errors {(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|unable to open|mismatched|no such command|undefined parameter|too (few|many) parameters for subcircuit|transient op started|measure .* failed|meas.*failed}
    set match "ngspice exited with an error"
    if {$fallback ne {} && [regexp -nocase {timestep too small} $log]} {
        file rename -force $name.log $name.1.log
        return [simulate $name $fallback $expected]
    }
    if {[regexp $errors $log match] || $status} {
        fail "ngspice failed on $name.sp ([string trim $match]), see [file join $folder $name.log]"
    }
    set values [dict create]
    foreach key $expected {
        set found [regexp -all -inline -line "^\\s*$key\\s*=\\s*(\\S+)" $log]
        if {[llength $found] != 2} {
            fail "$name.sp printed [expr {[llength $found] / 2}] values of $key, not one; see [file join $folder $name.log]"
        }
        set value [string trimright [lindex $found 1] ,]
        if {![string is double -strict $value]} {
            fail "$name.sp printed $key = $value"
        }
        dict set values $key $value
    }
    return $values
}

proc code_sources {code} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vc$bit c$bit 0 [expr {$code >> $bit & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# integrator stimulus
# The integrators have no DC feedback of their own, so a differential hold
# sets the operating point: through 1 GH the input pins follow hold_gain
# times the output differential, with the common mode held at VCM, and at the
# measured frequencies it carries nothing. The test signal comes through 1 F.
# The DAC stands with side A at VREFP and side B at VREFN, as in the loop, so
# the hold settles the output where the input cancels the DAC current.
# With mode at 0 the pins instead sit 0.1 V apart about VCM.
proc integrator_stimulus {hold_gain} {
    global vdd vrefp vrefn vcm
    return [string map [list @vdd $vdd @vrefp $vrefp @vrefn $vrefn @vcm $vcm @gain $hold_gain] {
vdd vdd 0 @vdd
vrefp vrefp 0 @vrefp
vrefn vrefn 0 @vrefn
vcm vcm 0 @vcm
iib vdd ib 10u
vmode mode 0 1
bhp hp 0 v = @vcm + v(mode) * @gain * 0.5 * (v(outp) - v(outn)) + (1 - v(mode)) * 0.05
bhn hn 0 v = @vcm - v(mode) * @gain * 0.5 * (v(outp) - v(outn)) - (1 - v(mode)) * 0.05
lhp hp pinp 1g
lhn hn pinn 1g
vsignal signal 0 dc 0 ac 1
esignal signal_n 0 signal 0 -1
csp signal pinp 1
csn signal_n pinn 1
vip pinp inp 0
vin pinn inn 0
}]
}

# op-amp gain from the integrator's own AC: A = -(output)/(virtual ground),
# both differential. Its GBW is |A| f in the one-pole part of the response,
# and C is the bank current over the voltage across it, less the DAC
# resistors' share of the input current.
proc integrator_measures {index ground plot} {
    return [string map [list @i $index @g $ground @p $plot] {
ac dec 20 10 1g
let a@i = -(v(outp) - v(outn)) / (v(@g.ga) - v(@g.gb))
let a@i_mag = mag(a@i)
let a@i_db = db(a@i)
let a@i_gbw = a@i_mag * frequency
meas ac a@i_db find a@i_db at=100
meas ac gbw@i_hz find a@i_gbw at=4e6
meas ac f_unity@i_hz when a@i_mag=1
let bank_current = i(vip) - i(vin) - v(@g.ga) / @p.r_dac@i_high_ohm + v(@g.gb) / @p.r_dac@i_low_ohm
let bank = imag(bank_current / (v(@g.ga) - v(@g.gb) - v(outp) + v(outn))) / (2 * pi * frequency)
meas ac c@i_f find bank at=2e5
noise v(outp, outn) vsignal dec 10 1k 100k 1
print inoise_total
}]
}

# Output = -A (g - vos) at the hold's point. The noise source drives both
# pins in opposition, so the differential input noise is twice inoise.
proc integrator_figures {index values} {
    figure r_in${index}_ohm [expr {0.5 * ([dict get $values r_in${index}_a_ohm] + [dict get $values r_in${index}_b_ohm])}]
    foreach name [list r_dac${index}_high_ohm r_dac${index}_low_ohm c${index}_f a${index}_db gbw${index}_hz f_unity${index}_hz] {
        figure $name [dict get $values $name]
    }
    set gain [expr {pow(10, [dict get $values a${index}_db] / 20.0)}]
    figure vos${index}_v [expr {[dict get $values g${index}_v] + [dict get $values x${index}_v] / $gain}]
    figure en${index}_v_rthz [expr {2 * [dict get $values inoise_total] / sqrt(99e3)}]
}

# The quantizer's three decks need nothing from the integrators, so a second
# process runs them beside the integrator decks.
if {[lindex $argv 2] eq "quantizer"} {
    source [file join $root model quantizer_blocks.tcl]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "blocks_cpu_s = %.3g" $cpu_seconds]
    exit
}
set quantizer_run [open |[list tclsh [info script] $code $folder quantizer 2>@1] r]

# int1, the extracted core
# The resistances come from an operating point in RESET, where the reset
# switches close the loop and the input and DAC currents flow. Then the hold
# takes over for the offset, the AC and the noise.
set deck [integrator_stimulus 4]
append deck [string map [list @vdd $vdd] {
vrst rst 0 @vdd
vrstb rstb 0 0
vconn conn 0 @vdd
vconnb connb 0 0
vtest test 0 0
vtestb testb 0 @vdd
vd1pa d1pa 0 0
vd1na d1na 0 0
vd1pb d1pb 0 @vdd
vd1nb d1nb 0 @vdd
catp atp 0 10p
ratp atp 0 10meg
catn atn 0 10p
ratn atn 0 10meg
xloadp outp vcm 0 rppd w=1u l=153.8u b=0
xloadn outn vcm 0 rppd w=1u l=153.8u b=0
}]
append deck [code_sources $code]\n
append deck {xdut vdd 0 inp inn outp outn atp atn vrefp vrefn vcm ib rst rstb conn connb test testb d1pa d1na d1pb d1nb c0 c1 c2 c3 c4 int1

* a lone rppd of 100 kOhm for the noise check
irppd 0 rppd_node dc 1u ac 1
xrppd rppd_node 0 0 rppd w=1u l=388.95u b=0

* the kit's .noise fails under KLU
.options sparse

.control
alter vmode dc=0
op
let r_in1_a_ohm = (v(inp) - v(xdut.ga)) / i(vip)
let r_in1_b_ohm = (v(inn) - v(xdut.gb)) / i(vin)
let r_dac1_high_ohm = (v(vrefp) - v(xdut.ga)) / (-i(vrefp))
let r_dac1_low_ohm = (v(xdut.gb) - v(vrefn)) / i(vrefn)
let r_rppd_ohm = v(rppd_node) / 1u
print r_in1_a_ohm r_in1_b_ohm r_dac1_high_ohm r_dac1_low_ohm r_rppd_ohm
alter vrst dc=0
alter vrstb dc=}
append deck $vdd
append deck {
alter vmode dc=1
op
let g1_v = v(xdut.ga) - v(xdut.gb)
let x1_v = v(outp) - v(outn)
print g1_v x1_v
}
append deck [integrator_measures 1 xdut op1]
append deck {noise v(rppd_node) irppd lin 2 9k 11k 1
let rppd_density = onoise_total / sqrt(2k)
print rppd_density
.endc
}
set int1_circuit [string range $deck 0 [expr {[string first .control $deck] - 1}]]
set int1 [simulate int1 $deck {r_in1_a_ohm r_in1_b_ohm r_dac1_high_ohm r_dac1_low_ohm r_rppd_ohm
    g1_v x1_v a1_db gbw1_hz f_unity1_hz c1_f inoise_total rppd_density}]

# kit check: rppd must make its thermal noise in .noise
set expected [expr {sqrt(4 * $boltzmann * $kelvin * [dict get $int1 r_rppd_ohm])}]
set ratio [expr {[dict get $int1 rppd_density] / $expected}]
if {abs($ratio - 1) > 0.1} {
    fail "a lone rppd of [format %.4g [dict get $int1 r_rppd_ohm]] Ohm reads [format %.3g [dict get $int1 rppd_density]] V/rtHz in .noise,\
        not 4kTR = [format %.3g $expected]"
}
figure rppd_noise_ratio $ratio

integrator_figures 1 $int1

# int2
# The load is the summing resistor of the quantizer.
set deck [integrator_stimulus 2]
append deck [string map [list @vdd $vdd] {
vd2pa d2pa 0 0
vd2na d2na 0 0
vd2pb d2pb 0 @vdd
vd2nb d2nb 0 @vdd
xloadp outp vcm 0 rppd w=0.5u l=19.42u b=0
xloadn outn vcm 0 rppd w=0.5u l=19.42u b=0
}]
append deck [code_sources $code]\n
append deck {xdut vdd 0 inp inn outp outn vrefp vrefn vcm ib d2pa d2na d2pb d2nb c0 c1 c2 c3 c4 int2
.options sparse

.control
op
let r_in2_a_ohm = (v(inp) - v(xdut.ga)) / i(vip)
let r_in2_b_ohm = (v(inn) - v(xdut.gb)) / i(vin)
let r_dac2_high_ohm = (v(vrefp) - v(xdut.ga)) / (-i(vrefp))
let r_dac2_low_ohm = (v(xdut.gb) - v(vrefn)) / i(vrefn)
let g2_v = v(xdut.ga) - v(xdut.gb)
let x2_v = v(outp) - v(outn)
print r_in2_a_ohm r_in2_b_ohm r_dac2_high_ohm r_dac2_low_ohm g2_v x2_v
}
append deck [integrator_measures 2 xdut op1]
append deck .endc\n
set int2_circuit [string range $deck 0 [expr {[string first .control $deck] - 1}]]
set int2 [simulate int2 $deck {r_in2_a_ohm r_in2_b_ohm r_dac2_high_ohm r_dac2_low_ohm g2_v x2_v
    a2_db gbw2_hz f_unity2_hz c2_f inoise_total}]
integrator_figures 2 $int2

# Output limits of both integrators, for the rails of the model's states:
# reset open and the hold off, the op-amp has no DC feedback, so the DAC
# drives its output to one limit and, turned round, to the other.
# Each limit is the last point of a DC sweep that fades the hold out, each
# point starting from the one before. An op would meet a singular matrix in
# its first iteration and restart gmin stepping from zero, and so found no
# point for the extracted int2 at ss_cold. Near a limit the idle bank bits on
# the low output float on leakage, and some points took over 200 Newton
# iterations, hence the higher itl2.
proc start_rails {index circuit dac reset} {
    global vdd
    set control ".control\noption itl2=1000\n"
    if {$reset} {
        append control "alter vrst dc=0\nalter vrstb dc=$vdd\n"
    }
    set sweep "dc vmode 1 0 -0.01\nlet x = v(outp) - v(outn)\n"
    append control $sweep "let x${index}_rail_a_v = x\[length(x) - 1\]\nprint x${index}_rail_a_v\n"
    foreach side {pa na} {
        append control "alter v$dac$side dc=$vdd\n"
    }
    foreach side {pb nb} {
        append control "alter v$dac$side dc=0\n"
    }
    append control $sweep "let x${index}_rail_b_v = x\[length(x) - 1\]\nprint x${index}_rail_b_v\n.endc\n"
    start int${index}_rails $circuit$control
}

proc finish_rails {index} {
    set values [finish int${index}_rails [list x${index}_rail_a_v x${index}_rail_b_v]]
    set a [dict get $values x${index}_rail_a_v]
    set b [dict get $values x${index}_rail_b_v]
    if {$a * $b >= 0} {
        fail "the output limits of int$index, [format %.4g $a] V and [format %.4g $b] V, do not lie on either side of zero"
    }
    figure x${index}_max_v [expr {max($a, $b)}]
    figure x${index}_min_v [expr {min($a, $b)}]
}

# the rails decks run beside the DAC legs, which need nothing from them
start_rails 1 $int1_circuit d1 1
start_rails 2 $int2_circuit d2 0

# DAC legs: each integrator in its hold, its DAC gates turned over by ideal
# steps at 10 ns, against the model's integrator with the figures above. The
# extracted int1 puts about 2.4 ns here, which the quantizer's gate delays do
# not show (doc/notes/model-states-corners.md).
# Gear, because under the trapezoidal rule the int2 step rang at 4 ps steps
# for 4 minutes at ss_cold. The 1 TOhm shunts only on a second run, because
# the extracted int1 at tt stops 0.13 ps into the transient without them, and
# with them the int2 step at tt took over 14 minutes.
proc dac_leg {index circuit dac reset} {
    global vdd vrefp vrefn figures
    set step 10e-9
    foreach side {pa na pb nb} {
        set rest [expr {$side in {pa na} ? 0 : $vdd}]
        set turned [expr {$side in {pa na} ? $vdd : 0}]
        if {![regsub -line "^v$dac$side $dac$side 0 $rest\$" $circuit \
                "v$dac$side $dac$side 0 pwl(0 $rest 10n $rest 10.05n $turned)" circuit]} {
            fail "the int$index deck has no source v$dac$side at $rest V"
        }
    }
    set control ".control\n"
    if {$reset} {
        append control "alter vrst dc=0\nalter vrstb dc=$vdd\n"
    }
    set run "tran 10p 50n 0 20p\nlet x = v(outp) - v(outn)\nset wr_singlescale\nset wr_vecnames\nwrdata int${index}_dac.txt x\n.endc\n"
    simulate int${index}_dac "$circuit${control}option method=gear\n$run" {} "$circuit${control}option method=gear rshunt=1e12\n$run"
    set wave [waveform::read [file join [pwd] int${index}_dac.txt]]
    set times [dict get $wave _scale]
    if {[catch {
        set measured [dac_step::intercept $times [waveform::column $wave x] $step 25e-9 45e-9]
        lassign [dac_step::response $figures $index [waveform::at $wave x $step] \
            [dac_step::current $figures $index $vrefp $vrefn] $step 50e-9] model_times model_outputs
        set model [dac_step::intercept $model_times $model_outputs $step 25e-9 45e-9]
    } message]} {
        fail "DAC leg of int$index: $message"
    }
    figure t_leg${index}_s [expr {$measured - $model}]
}
dac_leg 1 $int1_circuit d1 1
dac_leg 2 $int2_circuit d2 0
finish_rails 1
finish_rails 2

# the quantizer's figures and CPU time from the second process
set output [read $quantizer_run]
if {[catch {close $quantizer_run} message]} {
    fail "the quantizer's block simulations failed: $output"
}
foreach line [split [string trim $output] \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
        fail "the quantizer's block simulations printed: $line"
    }
    if {$name eq "blocks_cpu_s"} {
        set cpu_seconds [expr {$cpu_seconds + $value}]
    } else {
        figure $name $value
    }
}

# bench levels and the model's clock
figure vrefp_v $vrefp
figure vrefn_v $vrefn
figure period_s $period
figure code $code

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
puts [format "blocks_cpu_s = %.3g" $cpu_seconds]
