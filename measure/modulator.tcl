source [file join [file dirname [info script]] waveform.tcl]

namespace eval modulator {
    # window of the mean
    variable settle 64
    variable count 320
    variable full_scale 1.0
}

# Clock edges, and for each rising edge k the falling edge that starts its
# DAC pulse. The clock is compared with half the supply at each point, so
# edges count from time zero while the supply ramps.
proc modulator::edges {wave} {
    set relative [lmap clk [waveform::column $wave clk] vdd [waveform::column $wave vdd] {
        expr {$clk - 0.5 * $vdd}
    }]
    dict set wave clk_relative $relative
    set rising [waveform::crossings $wave clk_relative 0.0 rise]
    set falling [waveform::crossings $wave clk_relative 0.0 fall]
    if {[llength $rising] < 2} {
        error "the clock has fewer than two rising edges"
    }
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1)}]

    # falling edge that starts the DAC pulse of each decision
    set starts {}
    set j 0
    foreach edge $rising {
        while {$j < [llength $falling] && [lindex $falling $j] <= $edge} {
            incr j
        }
        if {$j >= [llength $falling]} {
            break
        }
        lappend starts [lindex $falling $j]
    }
    return [dict create rising $rising starts $starts period $period]
}

# DAC level of each decision, +1 or -1, read a quarter period into its pulse
proc modulator::bits {wave clock first count} {
    set period [dict get $clock period]
    set starts [dict get $clock starts]
    set bits {}
    for {set k $first} {$k < $first + $count} {incr k} {
        set t [expr {[lindex $starts $k] + 0.25 * $period}]
        set half [expr {0.5 * [waveform::at $wave vdd $t]}]
        lappend bits [expr {[waveform::at $wave dout $t] > $half ? 1 : -1}]
    }
    return $bits
}

proc modulator::x1 {wave t} {
    return [expr {[waveform::at $wave x1p $t] - [waveform::at $wave x1n $t]}]
}

# Window of the mean: from the start of the DAC pulse of decision first+settle
# to the start of that of decision first+settle+count, both read an eighth of
# a period late, so the DAC charge between the two reads is that of the bits
# to within an eighth of the first and the next bit. Decisions count from the
# first rising edge after time from.
proc modulator::window {wave clock {from 0.0} {settle 64} {count 320}} {
    set rising [dict get $clock rising]
    set starts [dict get $clock starts]
    set period [dict get $clock period]
    set first 0
    while {$first < [llength $rising] && [lindex $rising $first] < $from} {
        incr first
    }
    set last [expr {$first + $settle + $count}]
    if {[llength $starts] < $last + 1} {
        error "the run holds [expr {[llength $starts] - $first}] decisions after [format %.4g $from] s,\
            fewer than [expr {$settle + $count + 1}]"
    }
    set t0 [expr {[lindex $starts [expr {$first + $settle}]] + 0.125 * $period}]
    set t1 [expr {[lindex $starts $last] + 0.125 * $period}]
    return [list $t0 $t1 [expr {$first + $settle}]]
}

# Input-referred mean in FS: bit average corrected by the change of x1
# (inverting integrator, x1 differential in volts). Option -rc is the Rin C1
# of the simulated code in seconds, which the correction needs. Options
# -from, -settle and -count place the window, by default the 320 bits after
# 64 cycles.
proc modulator::mean {wave args} {
    variable settle
    variable count
    variable full_scale
    set options [dict merge [dict create -from 0.0 -settle $settle -count $count] $args]
    if {![dict exists $options -rc]} {
        error "no -rc: the x1 correction needs the Rin C1 of the simulated code"
    }
    set rc [dict get $options -rc]
    if {![string is double -strict $rc] || $rc <= 0} {
        error "-rc $rc is not a time constant in seconds"
    }
    set clock [edges $wave]
    lassign [window $wave $clock [dict get $options -from] [dict get $options -settle] [dict get $options -count]] t0 t1 first
    set n [dict get $options -count]
    set bits [bits $wave $clock $first $n]
    set sum 0
    foreach bit $bits {
        incr sum $bit
    }
    set correction [expr {([x1 $wave $t0] - [x1 $wave $t1]) * $rc / (($t1 - $t0) * $full_scale)}]
    set mean [expr {double($sum) / $n + $correction}]
    set input [expr {[waveform::average $wave $t0 $t1 {up un} {{p n} {expr {$p - $n}}}] / $full_scale}]
    return [dict create mean $mean input $input error [expr {$mean - $input}] \
        bit_mean [expr {double($sum) / $n}] start $t0 end $t1]
}

# Rin C1 of the simulated code, as the bench wrote it into its run folder
# (rc.txt, "rc_s = VALUE")
proc modulator::read_rc {folder} {
    set path [file join $folder rc.txt]
    if {![file exists $path]} {
        error "$path is missing: the bench measures Rin C1 at its code for the x1 correction"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^rc_s = (\S+)$} $text -> rc] || ![string is double -strict $rc] || $rc <= 0} {
        error "$path holds no rc_s"
    }
    return $rc
}

# HOLD of a trim measurement: the first rise of HELD above half the supply and
# the fall that follows
proc modulator::hold_window {wave} {
    set relative [lmap held [waveform::column $wave held] vdd [waveform::column $wave vdd] {
        expr {$held - 0.5 * $vdd}
    }]
    dict set wave held_relative $relative
    set rises [waveform::crossings $wave held_relative 0.0 rise]
    set falls [waveform::crossings $wave held_relative 0.0 fall]
    if {[llength $rises] != 1} {
        error "HELD rises [llength $rises] times, not once"
    }
    set start [lindex $rises 0]
    foreach fall $falls {
        if {$fall > $start} {
            return [list $start $fall]
        }
    }
    error "HELD does not fall after it rises"
}

# Least distance of any integrator output from either rail over the window, in volts
proc modulator::rail_margin {wave t0 t1 {nodes {x1p x1n x2p x2n}}} {
    set scale [dict get $wave _scale]
    set supply [waveform::column $wave vdd]
    set first [waveform::locate $scale $t0]
    set last [waveform::locate $scale $t1]
    set margin Inf
    foreach node $nodes {
        set values [waveform::column $wave $node]
        for {set i $first} {$i <= $last} {incr i} {
            set v [lindex $values $i]
            set top [expr {[lindex $supply $i] - $v}]
            set margin [expr {min($margin, $v, $top)}]
        }
    }
    return $margin
}

# Mean power delivered by sources over the window, in watts; pairs are
# {voltage current} columns with ngspice's sign (current into the + node)
proc modulator::power {wave t0 t1 pairs} {
    set total 0.0
    foreach pair $pairs {
        lassign $pair voltage current
        set total [expr {$total - [waveform::average $wave $t0 $t1 [list $voltage $current] {{v i} {expr {$v * $i}}}]}]
    }
    return $total
}

# Clock cycles from time zero (the start of the supply ramp) until the last
# instant at which either integrator is outside its normal range: differential
# beyond the limit or output common mode further than cm_tolerance from the
# live VCM. A modulator whose DOUT then stops toggling, or whose run ends too
# soon after to tell, has not started, and gets the whole run's count.
proc modulator::settle_cycles {wave args} {
    set options [dict merge {-differential 0.45 -cm_tolerance 0.1 -after 32 -longest_run 16} $args]
    dict with options {}
    set clock [edges $wave]
    set scale [dict get $wave _scale]
    set columns [lmap name {x1p x1n x2p x2n vcm} {waveform::column $wave $name}]
    lassign $columns x1p x1n x2p x2n vcm

    set last_out -1
    for {set i 0} {$i < [llength $scale]} {incr i} {
        set out 0
        set cm [lindex $vcm $i]
        foreach {p n} [list [lindex $x1p $i] [lindex $x1n $i] [lindex $x2p $i] [lindex $x2n $i]] {
            if {abs($p - $n) > ${-differential} || abs(0.5 * ($p + $n) - $cm) > ${-cm_tolerance}} {
                set out 1
            }
        }
        if {$out} {
            set last_out $i
        }
    }
    # cycles counted by time, since the clock swings with the ramping supply
    set period [dict get $clock period]
    set whole [expr {int(floor([lindex $scale end] / $period))}]
    if {$last_out == [llength $scale] - 1} {
        return $whole
    }
    set t_last [lindex $scale [expr {max($last_out, 0)}]]
    set cycles [expr {int(ceil($t_last / $period))}]

    # DOUT must keep toggling after that
    set starts [dict get $clock starts]
    set later {}
    for {set k 0} {$k < [llength $starts]} {incr k} {
        if {[lindex $starts $k] > $t_last && [lindex $starts $k] + 0.25 * [dict get $clock period] <= [lindex $scale end]} {
            lappend later $k
        }
    }
    if {[llength $later] < ${-after}} {
        return $whole
    }
    set bits [bits $wave $clock [lindex $later 0] [llength $later]]
    set run 1
    set previous {}
    foreach bit $bits {
        if {$bit eq $previous} {
            incr run
            if {$run > ${-longest_run}} {
                return $whole
            }
        } else {
            set run 1
        }
        set previous $bit
    }
    return $cycles
}

# Clock cycles from time zero until VREFP, VREFN and VCM stay within tolerance
# of their values at the end of the run. They must be still for the last
# quarter of the run, or the end value is no settled value.
proc modulator::reference_cycles {wave {tolerance 0.005}} {
    set clock [edges $wave]
    set scale [dict get $wave _scale]
    set end [lindex $scale end]
    set t_last 0.0
    foreach name {vrefp vrefn vcm} {
        set values [waveform::column $wave $name]
        set final [lindex $values end]
        for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
            if {abs([lindex $values $i] - $final) > $tolerance} {
                set t_last [expr {max($t_last, [lindex $scale $i])}]
                break
            }
        }
    }
    if {$t_last > 0.75 * $end} {
        error "the references still move in the last quarter of the run"
    }
    return [expr {int(ceil($t_last / [dict get $clock period]))}]
}
