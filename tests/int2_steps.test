package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# the steps deck on the ideal int2, with the unit counts given; returns its figures
proc run_steps {units {standin int2_ideal.sp}} {
    global root cases
    set channel [open [file join $root benches int2_steps.sp] r]
    set deck [read $channel]
    close $channel
    set folder [file join [tcltest::temporaryDirectory] int2_steps_[pid]]
    file mkdir $folder
    set counts [join [lmap name {fixed units0 units1 units2 units3 units4} value $units {format "%s=%s" $name $value}]]
    set lines [split $deck "\n"]
    set deck [join [linsert $lines 1 ".include [file join $cases $standin]" ".param $counts"] "\n"]
    set path [file join $folder steps.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    file delete -force $folder
    set figures [dict create]
    foreach name {step_min_pct step_max_pct rc_code0_ns rc_code31_ns} {
        if {[regexp -line "^$name = (\\S+)" $output -> value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# the same figures from the unit counts: RC = 32 kOhm x units x 92.1 fF
proc expected {units} {
    lassign $units fixed
    set rc {}
    for {set code 0} {$code < 32} {incr code} {
        set total $fixed
        for {set bit 0} {$bit < 5} {incr bit} {
            if {$code >> $bit & 1} {
                set total [expr {$total + [lindex $units [expr {$bit + 1}]]}]
            }
        }
        lappend rc [expr {32e3 * $total * 92.1e-15}]
    }
    set steps [lmap lower [lrange $rc 0 end-1] upper [lrange $rc 1 end] {expr {100 * ($upper / $lower - 1)}}]
    return [dict create step_min_pct [tcl::mathfunc::min {*}$steps] step_max_pct [tcl::mathfunc::max {*}$steps] \
        rc_code0_ns [expr {[lindex $rc 0] * 1e9}] rc_code31_ns [expr {[lindex $rc end] * 1e9}]]
}

proc agree {figures units} {
    set want [expected $units]
    set result {}
    dict for {name value} $want {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > 0.002 * abs($value) + 1e-3} {
            lappend result "$name [dict get $figures $name] against $value"
        }
    }
    return $result
}

test int2-steps-1 {a binary bank: largest step first, least step last} -body {
    set units {35 1 2 4 8 16}
    agree [run_steps $units] $units
} -result {}

test int2-steps-2 {bit 4 one unit large and bit 3 half a unit small: both ends of the worst in the middle} -body {
    set units {35 1 2 4 7.5 17}
    set figures [run_steps $units]
    list [agree $figures $units] [format %.2f [dict get $figures step_max_pct]] [format %.2f [dict get $figures step_min_pct]]
} -result {{} 5.05 0.85}

test int2-steps-3 {bit 0 and bit 1 exchanged: codes decoded in the wrong order would miss this} -body {
    set units {35 2 1 4 8 16}
    set figures [run_steps $units]
    list [agree $figures $units] [expr {[dict get $figures step_min_pct] < 0}]
} -result {{} 1}

test int2-steps-4 {no int2 subcircuit: no figures} -body {
    run_steps {35 1 2 4 8 16} fingers.spice
} -result {}

cleanupTests
