package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure modulator.tcl]
source [file join $root measure states.tcl]

set scratch [makeDirectory states_scratch]
set period 78.125e-9

# 0.1 V + 0.2 V sin over whole periods: rms sqrt(0.01 + 0.02) V, peak +0.3 V
proc sine {offset amplitude {samples 400}} {
    set times {}
    set values {}
    for {set i 0} {$i < $samples} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * $i / 100.0)}]
    }
    return [list $times $values]
}

test states-levels {rms and signed peak of an offset sine} -body {
    lassign [sine 0.1 0.2] times values
    set result [states::levels $times $values 0.0 400e-9]
    list [format %.5f [dict get $result rms]] [format %.4f [dict get $result peak]]
} -result {0.17321 0.3000}

test states-levels-double {twice the signal reads twice the rms and peak} -body {
    lassign [sine 0.2 0.4] times values
    set result [states::levels $times $values 0.0 400e-9]
    list [format %.5f [dict get $result rms]] [format %.4f [dict get $result peak]]
} -result {0.34641 0.6000}

test states-levels-sign {the same signal turned over keeps its rms and turns its peak} -body {
    lassign [sine -0.1 -0.2] times values
    set result [states::levels $times $values 0.0 400e-9]
    list [format %.5f [dict get $result rms]] [format %.4f [dict get $result peak]]
} -result {0.17321 -0.3000}

test states-levels-window {samples outside the window do not count} -body {
    lassign [sine 0.1 0.2] times values
    lappend times 400e-9 401e-9
    lappend values 5.0 -5.0
    set result [states::levels $times $values 0.0 400e-9]
    format %.4f [dict get $result peak]
} -result 0.3000

test states-levels-empty {a window that holds no samples fails} -body {
    lassign [sine 0.1 0.2] times values
    states::levels $times $values 1e-6 2e-6
} -returnCodes error -match glob -result {*hold 0 in the window*}

test states-levels-garbled {a sample that is no number fails} -body {
    states::levels {0 1e-9 2e-9} {0.1 x 0.2} 0 3e-9
} -returnCodes error -match glob -result {*no number*}

test states-transitions {changes of decision are counted, runs are not} -body {
    list [states::transitions {1 1 -1 -1 1 -1}] [states::transitions {1 1 1 1}] [states::transitions {1 -1 1 -1 1 -1 1 -1 1 -1}]
} -result {3 0 9}

test states-transitions-garbled {a decision that is neither +1 nor -1 fails} -body {
    states::transitions {1 -1 0 1}
} -returnCodes error -result {a decision is '0', not +1 or -1}

set transistors {x1_rms_v 0.2 x1_peak_v -0.4 x2_rms_v 0.1 x2_peak_v 0.3 transitions 160}

test states-worst-first {the worst difference is found in the first figure, with its sign} -body {
    set model {x1_rms_v 0.19 x1_peak_v -0.404 x2_rms_v 0.101 x2_peak_v 0.303 transitions 161}
    lassign [states::worst $transistors $model] name difference
    list $name [format %.2f $difference]
} -result {x1_rms_v -5.00}

test states-worst-last {the worst difference is found in the last figure} -body {
    set model {x1_rms_v 0.201 x1_peak_v -0.404 x2_rms_v 0.101 x2_peak_v 0.303 transitions 176}
    lassign [states::worst $transistors $model] name difference
    list $name [format %.2f $difference]
} -result {transitions 10.00}

test states-worst-sign {a peak of the wrong sign reads -200 %} -body {
    set model {x1_rms_v 0.2 x1_peak_v 0.4 x2_rms_v 0.1 x2_peak_v 0.3 transitions 160}
    lassign [states::worst $transistors $model] name difference
    list $name [format %.1f $difference]
} -result {x1_peak_v 200.0}

test states-worst-missing {a figure missing on either side fails} -body {
    states::worst $transistors {x1_rms_v 0.2 x1_peak_v 0.4 x2_rms_v 0.1 transitions 160}
} -returnCodes error -result {the model have no x2_peak_v}

# model files: x1 a square wave between +0.25 V and -0.2 V over two clocks, x2 at -0.1 V, 16
# points a clock, decisions alternating in pairs
proc model_files {name cycles {garble 0}} {
    set states [file join $::scratch $name.states]
    set channel [open $states w]
    for {set i 1} {$i <= $cycles * 16} {incr i} {
        set x1 [expr {($i - 1) / 16 % 2 ? -0.2 : 0.25}]
        puts $channel [format "%.6e %.9e %.9e" [expr {$i * $::period / 16}] $x1 -0.1]
    }
    if {$garble} {
        puts $channel "1e-5 0.1"
    }
    close $channel
    set bits [file join $::scratch $name.bits]
    set channel [open $bits w]
    for {set k 0} {$k < $cycles} {incr k} {
        puts $channel "[expr {$k / 2 % 2 ? -1 : 1}] 0.0"
    }
    close $channel
    return [list $states $bits]
}

test states-model {the model's square x1, steady x2 and paired decisions} -body {
    set result [states::model {*}[model_files square 400]]
    lmap name {x1_rms_v x1_peak_v x2_rms_v x2_peak_v transitions} {format %.4g [dict get $result $name]}
} -result {0.2264 0.25 0.1 -0.1 159}

test states-model-short {model states that end before the window fail} -body {
    states::model {*}[model_files short 300]
} -returnCodes error -match glob -result {*fewer than 384*}

test states-model-garbled {a garbled line of the model's states fails} -body {
    states::model {*}[model_files garbled 400 1]
} -returnCodes error -match glob -result {*line 6401 holds '1e-5 0.1'*}

test states-model-missing {missing model states fail} -body {
    states::model [file join $scratch absent.states] [lindex [model_files square 400] 1]
} -returnCodes error -match glob -result {*absent.states is missing}

cleanupTests
