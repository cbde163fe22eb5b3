package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root model comparator.tcl]

set scratch [makeDirectory model_scratch]
set ideal [file join $root tests cases ideal_blocks.txt]

proc write_bits {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# 384 alternating bits with one extra high bit in the window, and x1 falling
# by 0.1 V over it: 2/320 plus 0.1 V x Rin C1 / (320 T)
test model-mean-known {the mean counts the window's bits and corrects by x1} -body {
    set lines {}
    for {set k 0} {$k <= 384} {incr k} {
        set bit [expr {$k % 2 ? 1 : -1}]
        if {$k == 100} {
            set bit 1
        }
        set x1 [expr {$k < 64 ? 0.0 : 0.1 - 0.1 * min($k - 64, 320) / 320.0}]
        lappend lines "$bit $x1"
    }
    format %.6f [model::mean [write_bits known.txt $lines] 488.28125e-9]
} -result [format %.6f [expr {2.0 / 320 + 0.1 * 488.28125e-9 / (320 * 78.125e-9)}]]

test model-mean-short {a run shorter than the window fails} -body {
    model::mean [write_bits short.txt [lrepeat 300 "1 0.0"]] 488.28125e-9
} -returnCodes error -match glob -result {*holds 300 decisions, fewer than 385}

test model-mean-garbled {a bit that is neither +1 nor -1 fails} -body {
    set lines [lrepeat 385 "1 0.0"]
    lset lines 70 "0 0.0"
    model::mean [write_bits garbled.txt $lines] 488.28125e-9
} -returnCodes error -match glob -result {*line 71 holds '0 0.0'}

# the ideal loop through the model and the mean, as the plan sets for the
# measurement: +3 mV and -3 mV read +3.000 mV and -3.000 mV
foreach input {0.003 -0.003} {
    test model-mean-ideal-$input "the ideal model at $input V reads it to 1 uV" -body {
        lassign [model::run $ideal [file join $scratch ideal$input] [dict create vin_dc $input steps 16]] bits
        set rc [model::rc [file join $scratch ideal$input params.txt]]
        format %.3f [expr {1000 * [model::mean $bits $rc]}]
    } -result [format %.3f [expr {1000 * $input}]]
}

test model-rc {the model's Rin C1 from its parameters, and a file without it} -body {
    set path [file join $scratch no_rin.txt]
    set channel [open $path w]
    puts $channel "c1_f = 4.8828125e-12"
    close $channel
    list [format %.6g [model::rc $ideal]] [catch {model::rc $path} message] $message
} -result [list 4.88281e-07 1 "[file join $scratch no_rin.txt] has no r_in1_ohm"]

# x1 of the ideal loop reaches 0.32 V at +0.5 FS; rails at +/-0.1 V hold it
test model-rails {far rails are never touched, near ones hold x1 and are counted} -body {
    set channel [open $ideal]
    set text [read $channel]
    close $channel
    regsub -line {^x1_max_v = .*$} $text {x1_max_v = 0.1} text
    regsub -line {^x1_min_v = .*$} $text {x1_min_v = -0.1} text
    set near [file join $scratch near_rails.txt]
    set channel [open $near w]
    puts -nonewline $channel $text
    close $channel
    set results {}
    foreach params [list $ideal $near] name {far near} {
        set folder [file join $scratch rails_$name]
        lassign [model::run $params $folder [dict create vin_dc 0.5 steps 16 cycles 200 states [file join $folder states.txt]]] bits seconds counts
        set channel [open [file join $folder states.txt]]
        set peak 0.0
        foreach line [split [string trim [read $channel]] \n] {
            set peak [expr {max($peak, abs([lindex $line 1]))}]
        }
        close $channel
        lappend results [dict get $counts x1_rail_clocks] [format %.3f $peak]
    }
    list [lindex $results 0] [expr {[lindex $results 1] > 0.2}] [expr {[lindex $results 2] > 100}] [lindex $results 3]
} -result {0 1 1 0.100}

test model-missing-parameter {a parameter file without a figure stops the model} -body {
    set channel [open $ideal]
    set text [read $channel]
    close $channel
    regsub -line {^c1_f = .*$} $text {} text
    set path [file join $scratch no_c1.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    model::run $path [file join $scratch no_c1] {}
} -returnCodes error -match glob -result {*c1_f is missing*}

test model-garbled-parameter {a garbled parameter line stops the model} -body {
    set path [file join $scratch garbled_params.txt]
    file copy -force $ideal $path
    set channel [open $path a]
    puts $channel "gbw1_hz 5e7"
    close $channel
    model::run $path [file join $scratch garbled_params] {}
} -returnCodes error -match glob -result {*unreadable line*gbw1_hz 5e7*}

# summing network with both legs at 10 kOhm: after a high bit side a sits
# halfway between x2p and VREFN and side b halfway between x2n and VREFP
set network {vcm 0.6 vrefp 1.0 vrefn 0.2 r_sum_ohm 10e3 r_eld_high_ohm 10e3 r_eld_low_ohm 10e3}

test comparator-summing {the summing node follows x2 by half and the ELD bit by 0.4 V} -body {
    lmap {x2 bit} {0.0 1 0.0 -1 0.2 1 0.2 -1} {format %.4f [comparator::summing $network $x2 $bit]}
} -result {-0.4000 0.4000 -0.3000 0.5000}

test comparator-threshold {the thresholds lie at plus and minus 0.8 V times Rsum / Reld} -body {
    set wide [dict replace $network r_eld_high_ohm 110e3 r_eld_low_ohm 110e3]
    lmap bit {1 -1} {format %.6f [comparator::threshold $wide $bit]}
} -result {0.072727 -0.072727}

test comparator-switch-legs {a leg of 11 kOhm to VREFP moves the summing node by its share} -body {
    set uneven [dict replace $network r_eld_high_ohm 11e3 r_eld_low_ohm 10e3]
    lmap bit {1 -1} {format %.5f [comparator::summing $uneven 0.0 $bit]}
} -result {-0.39048 0.39048}

# decisions of a comparator whose threshold after the bit is at: high after
# a high bit above it, and always the other way after the other bit
proc sweep {levels bit at} {
    set bits [list $bit]
    foreach x2 [lrange $levels 1 end] {
        if {[lindex $bits end] != $bit} {
            lappend bits $bit
        } elseif {$bit * ($x2 - $at) > 0} {
            lappend bits $bit
        } else {
            lappend bits [expr {-$bit}]
        }
    }
    return $bits
}

# Below the threshold only every other step is a test, so the crossing is
# good to one step.
test comparator-crossing {the crossing after either bit lies within a step of the threshold} -body {
    set results {}
    foreach bit {1 -1} at {0.07301 -0.07255} {
        set levels {0.0}
        for {set j 0} {$j < 13} {incr j} {
            lappend levels [expr {$at - 0.0017 + $j * 0.0003}]
        }
        set crossing [comparator::crossing $levels [sweep $levels $bit $at] $bit]
        lappend results [expr {abs($crossing - $at) <= 0.0003}]
    }
    set results
} -result {1 1}

test comparator-crossing-downward {a sweep that steps down finds the same crossing} -body {
    set at 0.07301
    set levels {0.0}
    for {set j 12} {$j >= 0} {incr j -1} {
        lappend levels [expr {$at - 0.0017 + $j * 0.0003}]
    }
    expr {abs([comparator::crossing $levels [sweep $levels 1 $at] 1] - $at) <= 0.0003}
} -result 1

test comparator-crossing-outside {a threshold beyond the sweep fails} -body {
    set levels {0.0 0.071 0.0713 0.0716 0.0719}
    comparator::crossing $levels [sweep $levels 1 0.080] 1
} -returnCodes error -match glob -result {no single threshold after a high bit*}

test comparator-crossing-disorder {decisions that pass below a failure fail} -body {
    comparator::crossing {0.0 0.071 0.0713 0.0716 0.0719} {1 1 -1 1 1} 1
} -returnCodes error -match glob -result {no single threshold*}

# After a high bit x2 falls at 2 mV/ns; a comparator that reads x2 0.5 ns
# before the edge still decides high 1 mV below the static threshold. After a
# low bit x2 rises, and the same reading time moves the crossing up.
test comparator-decision-time {a reading 0.5 ns before the edge, after either bit} -body {
    list [format %.3f [expr {1e9 * [comparator::decision_time 0.0725 0.0715 1 2e6]}]] \
        [format %.3f [expr {1e9 * [comparator::decision_time -0.0725 -0.0715 -1 2e6]}]] \
        [format %.3f [expr {1e9 * [comparator::decision_time 0.0725 0.0745 1 2e6]}]]
} -result {-0.500 -0.500 1.000}

test comparator-decision-time-slope {a ramp without a positive slope fails} -body {
    comparator::decision_time 0.0725 0.0715 1 0.0
} -returnCodes error -match glob -result {the ramp's slope is 0.0*}

cleanupTests
