# quantizer, from its schematic, in three transients with the same bench: the
# first toggles at x2 = 0 for the delays and resistances, the second steps x2
# through the comparator's thresholds, and the third ramps x2 through them.
# With slopes (V/s) each level is passed at the source's rising clock edge.
proc quantizer_deck {name levels {slopes {}}} {
    global vdd vrefp vrefn vcm period
    set pwl {}
    set k 0
    foreach x2 $levels {
        set slope [expr {$k < [llength $slopes] ? [lindex $slopes $k] : 0.0}]
        set start [expr {$k * $period + 0.2e-9}]
        set end [expr {($k + 1) * $period}]
        if {$slope == 0} {
            lappend pwl $start $x2 $end $x2
        } else {
            set edge [expr {($k + 0.5) * $period + 0.25e-9}]
            lappend pwl $start [expr {$x2 + $slope * ($start - $edge)}] $end [expr {$x2 + $slope * ($end - $edge)}]
        }
        incr k
    }
    set stop [expr {([llength $levels] + 0.25) * $period}]
    set deck [string map [list @vdd $vdd @vrefp $vrefp @vrefn $vrefn @vcm $vcm @period $period @half [expr {$period / 2}] \
            @high [expr {$period / 2 - 0.5e-9}] @stop $stop @pwl [join $pwl] @name $name] {
vdd vdd 0 @vdd
vrefp vrefp 0 @vrefp
vrefn vrefn 0 @vrefn
vden dacen 0 @vdd

* clock as the modulator bench feeds it: 50 Ohm, 0.5 ns edges, pad and ESD resistor
vclk clk_s 0 pulse(0 @vdd @half 0.5n 0.5n @high @period)
rclk clk_s clk_pad 50
cclk clk_pad 0 0.5p
rclk_esd clk_pad clk 20

* x2 from int2's outputs, whose closed-loop impedance is taken as zero
vx2 x2 0 pwl(0 0 @pwl)
bxp xp 0 v = @vcm + 0.5 * v(x2)
bxn xn 0 v = @vcm - 0.5 * v(x2)

* DAC switch gates and pins
cd1pa d1pa 0 25f
cd1na d1na 0 10f
cd1pb d1pb 0 25f
cd1nb d1nb 0 10f
cv v 0 15f
cvb vb 0 15f
cdout dout 0 50f
xq vdd 0 clk xp xn vrefp vrefn dacen d1pa d1na d1pb d1nb v vb dout quantizer

.control
save v(clk) v(xq.clk_comp) v(xq.q) v(v) v(vb) v(d1pa) v(d1na) v(d1pb) v(d1nb) v(xp) v(xn) v(xq.suma) v(xq.sumb) i(vrefp) i(vrefn)
tran 0.1n @stop 0 2n
set wr_singlescale
set wr_vecnames
wrdata @name.txt v(clk) v(xq.clk_comp) v(xq.q) v(v) v(vb) v(d1pa) v(d1na) v(d1pb) v(d1nb) v(xp) v(xn) v(xq.suma) v(xq.sumb) i(vrefp) i(vrefn)
.endc
}]
    simulate $name $deck {}
    set wave [waveform::read [file join [pwd] $name.txt]]
    set middle [expr {0.5 * $vdd}]
    set rising [waveform::crossings $wave v(clk) $middle rise]
    set falling [waveform::crossings $wave v(clk) $middle fall]
    if {[llength $rising] != [llength $levels] || [llength $falling] < [llength $levels] - 1} {
        fail "the quantizer's clock in $name has [llength $rising] rising and [llength $falling] falling edges"
    }

    # each decision read three quarters of a clock after its edge
    set bits {}
    foreach rise $rising {
        set t [expr {min($rise + 0.75 * $period, $stop - 0.1e-9)}]
        lappend bits [expr {[waveform::at $wave v(xq.q) $t] > $middle ? 1 : -1}]
    }
    return [dict create wave $wave rising $rising falling $falling bits $bits]
}

# first crossing of any of the nodes, either way, after t
proc first_crossing {wave nodes t limit} {
    global vdd
    set first Inf
    foreach node $nodes {
        foreach direction {rise fall} {
            foreach crossing [waveform::crossings $wave $node [expr {0.5 * $vdd}] $direction] {
                if {$crossing > $t} {
                    set first [expr {min($first, $crossing)}]
                    break
                }
            }
        }
    }
    if {$first - $t > $limit} {
        fail "[join $nodes {, }] did not switch within [format %.3g $limit] s of the clock edge at [format %.4g $t] s"
    }
    return [expr {$first - $t}]
}

set toggles 5
set run [quantizer_deck quantizer_toggle [lrepeat $toggles 0.0]]
set wave [dict get $run wave]
set bits [dict get $run bits]
for {set k 1} {$k < $toggles} {incr k} {
    if {[lindex $bits $k] == [lindex $bits [expr {$k - 1}]]} {
        fail "the quantizer does not toggle at x2 = 0, as the ELD DAC must make it: bits $bits"
    }
}

# delays over the clocks after the first, each DAC gate on its own
set delays [dict create t_sample_s {} t_comp_s {} t_dac1_s {} t_dac2_s {}]
set legs [dict create r_sum_ohm {} r_eld_high_ohm {} r_eld_low_ohm {}]
for {set k 1} {$k < $toggles} {incr k} {
    set rise [lindex [dict get $run rising] $k]
    set fall [lindex [dict get $run falling] $k]
    dict lappend delays t_sample_s [first_crossing $wave v(xq.clk_comp) $rise $period]
    dict lappend delays t_comp_s [first_crossing $wave v(xq.q) $rise $period]
    foreach node {v(d1pa) v(d1na) v(d1pb) v(d1nb)} {
        dict lappend delays t_dac1_s [first_crossing $wave $node $fall $period]
    }
    foreach node {v(v) v(vb)} {
        dict lappend delays t_dac2_s [first_crossing $wave $node $fall $period]
    }

    # Resistances at the end of the low clock phase, with the comparator
    # precharged and every leg settled: the DC point of the bit that the
    # retiming latch holds. With the bit high, side A goes to VREFN and
    # side B to VREFP.
    set t [expr {$rise - 3e-9}]
    lassign [lmap name {v(v) v(xp) v(xn) v(xq.suma) v(xq.sumb) i(vrefp) i(vrefn)} {
        waveform::at $wave $name $t
    }] bit xp xn suma sumb vrefp_current vrefn_current
    if {$bit > 0.5 * $vdd} {
        lassign [list $suma $xp $sumb $xn] low_side low_input high_side high_input
    } else {
        lassign [list $sumb $xn $suma $xp] low_side low_input high_side high_input
    }
    set high_current [expr {-$vrefp_current}]
    set low_current $vrefn_current
    dict lappend legs r_eld_high_ohm [expr {($vrefp - $high_side) / $high_current}]
    dict lappend legs r_eld_low_ohm [expr {($low_side - $vrefn) / $low_current}]
    dict lappend legs r_sum_ohm [expr {($high_side - $high_input) / $high_current}] [expr {($low_input - $low_side) / $low_current}]
}
foreach result [list $delays $legs] {
    dict for {name values} $result {
        figure $name [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
}

set network [dict create vcm $vcm vrefp $vrefp vrefn $vrefn]
foreach name {r_sum_ohm r_eld_high_ohm r_eld_low_ohm} {
    dict set network $name [dict get $figures $name]
}

# comparator thresholds: x2 steps once a clock through the threshold that the
# summing network sets after a high bit, then through the one after a low bit
set steps 13
set step 0.3e-3
set levels {0.0}
foreach bit {1 -1} {
    set threshold [comparator::threshold $network $bit]
    for {set j 0} {$j < $steps} {incr j} {
        lappend levels [expr {$threshold + ($j - ($steps - 1) / 2) * $step}]
    }
}
set bits [dict get [quantizer_deck quantizer_threshold $levels] bits]
set offsets {}
set crossings {}
foreach side {0 1} bit {1 -1} {
    set first [expr {$side * $steps}]
    set last [expr {$first + $steps}]
    if {[catch {comparator::crossing [lrange $levels $first $last] [lrange $bits $first $last] $bit} crossing]} {
        fail "comparator threshold: $crossing"
    }
    lappend offsets [comparator::summing $network $crossing $bit]
    lappend crossings $crossing
}
figure vos_comp_v [expr {0.5 * ([lindex $offsets 0] + [lindex $offsets 1])}]
figure comp_threshold_split_v [expr {[lindex $offsets 0] - [lindex $offsets 1]}]

# Decision time under a moving x2. In the loop x2 falls through the threshold
# after a high bit and rises through it after a low one, at 1 mV/ns to
# 3 mV/ns, and the summing node's filter and the comparator's own
# integration make it decide on x2 as it stood some time before. x2 now
# ramps at 2 mV/ns that way through each clock edge, and the threshold read
# at the source's edge, against the static one, gives that time.
set ramp_steps 41
set ramp_step 0.25e-3
set ramp_slope 2e6
set levels {0.0}
set slopes {0.0}
foreach bit {1 -1} crossing $crossings {
    for {set j 0} {$j < $ramp_steps} {incr j} {
        lappend levels [expr {$crossing + ($j - ($ramp_steps - 1) / 2) * $ramp_step}]
        lappend slopes [expr {-$bit * $ramp_slope}]
    }
}
set run [quantizer_deck quantizer_ramp $levels $slopes]
set bits [dict get $run bits]
set times {}
foreach side {0 1} bit {1 -1} crossing $crossings {
    set first [expr {$side * $ramp_steps}]
    set last [expr {$first + $ramp_steps}]
    if {[catch {comparator::crossing [lrange $levels $first $last] [lrange $bits $first $last] $bit} moving]} {
        fail "comparator threshold under a ramp: $moving"
    }
    lappend times [comparator::decision_time $crossing $moving $bit $ramp_slope]
}

# the same time from the clock pin, as the model counts t_sample_s
set lag 0.0
set k 0
foreach rise [dict get $run rising] {
    set lag [expr {$lag + $rise - (($k + 0.5) * $period + 0.25e-9)}]
    incr k
}
figure t_decide_s [expr {0.5 * ([lindex $times 0] + [lindex $times 1]) - $lag / $k}]
figure t_decide_split_s [expr {[lindex $times 0] - [lindex $times 1]}]
