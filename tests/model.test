package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]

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
    format %.6f [model::mean [write_bits known.txt $lines]]
} -result [format %.6f [expr {2.0 / 320 + 0.1 * 488.28125e-9 / (320 * 78.125e-9)}]]

test model-mean-short {a run shorter than the window fails} -body {
    model::mean [write_bits short.txt [lrepeat 300 "1 0.0"]]
} -returnCodes error -match glob -result {*holds 300 decisions, fewer than 385}

test model-mean-garbled {a bit that is neither +1 nor -1 fails} -body {
    set lines [lrepeat 385 "1 0.0"]
    lset lines 70 "0 0.0"
    model::mean [write_bits garbled.txt $lines]
} -returnCodes error -match glob -result {*line 71 holds '0 0.0'}

# the ideal loop through the model and the mean, as the plan sets for the
# measurement: +3 mV and -3 mV read +3.000 mV and -3.000 mV
foreach input {0.003 -0.003} {
    test model-mean-ideal-$input "the ideal model at $input V reads it to 1 uV" -body {
        lassign [model::run $ideal [file join $scratch ideal$input] [dict create vin_dc $input steps 16]] bits
        format %.3f [expr {1000 * [model::mean $bits]}]
    } -result [format %.3f [expr {1000 * $input}]]
}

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

cleanupTests
