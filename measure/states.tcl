namespace eval states {
    variable names {x1_rms_v x1_peak_v x2_rms_v x2_peak_v transitions}
}

# RMS and peak of a state sampled on an even grid, over the samples from t0
# up to t1. The peak is the sample furthest from zero, with its sign.
proc states::levels {times values t0 t1} {
    set sum 0.0
    set count 0
    set peak 0.0
    foreach t $times value $values {
        if {![string is double -strict $t] || ![string is double -strict $value]} {
            error "a state sample is no number: $t $value"
        }
        if {$t < $t0 || $t >= $t1} {
            continue
        }
        set sum [expr {$sum + $value * $value}]
        incr count
        if {abs($value) > abs($peak)} {
            set peak $value
        }
    }
    if {$count < 2} {
        error "[llength $times] samples hold $count in the window from [format %.4g $t0] s to [format %.4g $t1] s"
    }
    return [dict create rms [expr {sqrt($sum / $count)}] peak $peak]
}

# changes between successive decisions, each +1 or -1
proc states::transitions {bits} {
    set count 0
    set previous {}
    foreach bit $bits {
        if {$bit ni {1 -1}} {
            error "a decision is '$bit', not +1 or -1"
        }
        if {$previous ne {} && $bit != $previous} {
            incr count
        }
        set previous $bit
    }
    return $count
}

# Worst relative difference in percent of model against transistors, figure
# by figure, with its sign; both dicts hold the same names.
proc states::worst {transistors model} {
    variable names
    set worst {}
    foreach name $names {
        foreach side {transistors model} {
            if {![dict exists [set $side] $name]} {
                error "the $side have no $name"
            }
        }
        set reference [dict get $transistors $name]
        if {$reference == 0} {
            error "$name is zero on the transistors, so no relative difference"
        }
        set difference [expr {100.0 * ([dict get $model $name] - $reference) / abs($reference)}]
        if {$worst eq {} || abs($difference) > abs([lindex $worst 1])} {
            set worst [list $name $difference]
        }
    }
    return $worst
}

# The states of a modulator waveform (x1 and x2 differential, in volts) and
# the transitions of its decisions, over the window of modulator::mean
proc states::wave {wave {settle 64} {count 320}} {
    set clock [modulator::edges $wave]
    lassign [modulator::window $wave $clock 0.0 $settle $count] t0 t1 first
    set times [dict get $wave _scale]
    set figures [dict create]
    foreach state {x1 x2} {
        set values [lmap p [waveform::column $wave ${state}p] n [waveform::column $wave ${state}n] {expr {$p - $n}}]
        set levels [levels $times $values $t0 $t1]
        dict set figures ${state}_rms_v [dict get $levels rms]
        dict set figures ${state}_peak_v [dict get $levels peak]
    }
    dict set figures transitions [transitions [modulator::bits $wave $clock $first $count]]
    return $figures
}

# The same figures from the model's states (lines of time, x1 and x2) and bits
# (line k holds decision k), over the window of model::mean: decisions settle
# to settle + count - 1, from an eighth of a clock into the pulse of the first
# to the same point of the pulse after the last.
proc states::model {states_path bits_path {settle 64} {count 320} {period 78.125e-9}} {
    foreach path [list $states_path $bits_path] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    set times {}
    set x1 {}
    set x2 {}
    set channel [open $states_path]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            close $channel
            error "$states_path line $number holds '$line', not time, x1 and x2"
        }
        lassign $words t a b
        lappend times $t
        lappend x1 $a
        lappend x2 $b
    }
    close $channel

    set channel [open $bits_path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < $settle + $count} {
        error "$bits_path holds [llength $lines] decisions, fewer than [expr {$settle + $count}]"
    }
    set bits [lmap line [lrange $lines $settle [expr {$settle + $count - 1}]] {lindex $line 0}]

    set t0 [expr {($settle + 1.125) * $period}]
    set t1 [expr {($settle + $count + 1.125) * $period}]
    if {![llength $times] || [lindex $times end] < $t1} {
        error "$states_path ends before the window does at [format %.4g $t1] s"
    }
    set figures [dict create]
    foreach state {x1 x2} {
        set levels [levels $times [set $state] $t0 $t1]
        dict set figures ${state}_rms_v [dict get $levels rms]
        dict set figures ${state}_peak_v [dict get $levels peak]
    }
    dict set figures transitions [transitions $bits]
    return $figures
}
