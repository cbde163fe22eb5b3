package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model dac_step.tcl]

set ideal [dict create]
set channel [open [file join $root tests cases ideal_blocks.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set ideal $name $value
    }
}
close $channel

# flat at level until 10 ns, then a ramp that left it delay after the step,
# with a bend in the first 10 ns that the fit from 25 ns must not see
proc ramp {level slope delay} {
    set times {}
    set values {}
    for {set k 0} {$k <= 500} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set value $level
        if {$t > 10e-9} {
            set value [expr {$level + $slope * ($t - 10e-9 - $delay)}]
            if {$t < 20e-9} {
                set value [expr {$value + 0.01 * sin(($t - 10e-9) / 10e-9 * acos(-1))}]
            }
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

test dac-step-intercept-rising {a rising ramp 2 ns late reads 2 ns} -body {
    lassign [ramp -0.25 4e6 2e-9] times values
    format %.4f [expr {1e9 * [dac_step::intercept $times $values 10e-9 25e-9 45e-9]}]
} -result 2.0000

test dac-step-intercept-falling {a falling ramp 0.5 ns late reads 0.5 ns} -body {
    lassign [ramp 0.2 -2e6 0.5e-9] times values
    format %.4f [expr {1e9 * [dac_step::intercept $times $values 10e-9 25e-9 45e-9]}]
} -result 0.5000

test dac-step-intercept-early {a ramp that starts before the step reads a negative time} -body {
    lassign [ramp 0.0 3e6 -1e-9] times values
    format %.4f [expr {1e9 * [dac_step::intercept $times $values 10e-9 25e-9 45e-9]}]
} -result -1.0000

test dac-step-intercept-flat {an output that does not ramp fails} -body {
    lassign [ramp 0.1 0.0 0.0] times values
    dac_step::intercept $times [lmap value $values {expr {0.1}}] 10e-9 25e-9 45e-9
} -returnCodes error -match glob -result {*does not ramp*}

test dac-step-intercept-window {a fit window without samples fails} -body {
    lassign [ramp 0.1 1e6 0.0] times values
    dac_step::intercept $times $values 10e-9 60e-9 70e-9
} -returnCodes error -match glob -result {*hold 0 from*}

test dac-step-intercept-before {samples that start after the step fail} -body {
    lassign [ramp 0.1 1e6 0.0] times values
    dac_step::intercept [lrange $times 200 end] [lrange $values 200 end] 10e-9 25e-9 45e-9
} -returnCodes error -match glob -result {no sample at or before the step*}

test dac-step-intercept-garbled {a sample that is no number fails} -body {
    lassign [ramp 0.1 1e6 0.0] times values
    lset values 300 nan?
    dac_step::intercept $times $values 10e-9 25e-9 45e-9
} -returnCodes error -match glob -result {a step sample is no number*}

test dac-step-current {the DAC turned over between 1.0 V and 0.2 V through 80 kOhm} -body {
    format %.3f [expr {1e6 * [dac_step::current $ideal 1 1.0 0.2]}]
} -result -20.000

# An ideal op-amp integrates at once: -delta_i / C from the step on.
test dac-step-response-ideal {the ideal integrator ramps at -delta_i / C from the step} -body {
    lassign [dac_step::response $ideal 1 0.1 10e-6 10e-9 50e-9] times outputs
    list [expr {abs([dac_step::intercept $times $outputs 10e-9 25e-9 45e-9]) < 1e-12}] [format %.5f [lindex $outputs end]]
} -result [list 1 [format %.5f [expr {0.1 - 10e-6 / 4.8828125e-12 * 40e-9}]]]

# With one pole the ramp lags by C tau / A over C (1 + 1/A) + G tau / A, less
# the small leak through G / A.
test dac-step-response-pole {a one-pole op-amp of 60 dB and 50 MHz lags as its equations say} -body {
    set figures [dict merge $ideal {a1_db 60 gbw1_hz 50e6}]
    lassign [dac_step::response $figures 1 0.0 -10e-6 10e-9 50e-9 2e-12] times outputs
    set gain 1000.0
    set tau [expr {$gain / (2 * acos(-1) * 50e6)}]
    set c 4.8828125e-12
    set g [expr {1 / 100e3 + 1 / 80e3}]
    set lag [expr {$c * $tau / $gain / ($c * (1 + 1 / $gain) + $g * $tau / $gain)}]
    set measured [dac_step::intercept $times $outputs 10e-9 25e-9 45e-9]
    list [format %.2f [expr {1e9 * $lag}]] [expr {abs($measured / $lag - 1) < 0.02}]
} -result {3.13 1}

test dac-step-response-missing {a figure file without the op-amp's GBW fails} -body {
    dac_step::response [dict remove $ideal gbw2_hz] 2 0.0 1e-6 10e-9 50e-9
} -returnCodes error -result {no gbw2_hz for the step of int2}

cleanupTests
