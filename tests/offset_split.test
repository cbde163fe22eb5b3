package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches offset_split.tcl]

set channel [open [file join $root tests cases offset_split.spice]]
set sample [read $channel]
close $channel

proc device {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

test offset-split-1 {only the group's devices keep their mismatch, capacitors untouched} -body {
    set text [copy $sample pair {XM1 XM2}]
    list [lindex [device $text XM1] end] [lindex [device $text XM2] end] [lindex [device $text XM3] end] \
        [lindex [device $text XRZ1] end] [lindex [device $text XCC1] end]
} -result {ng=8 ng=8 mm_ok=0 mm_ok=0 l=40u}

test offset-split-2 {subcircuits renamed for the group, the bias block left out} -body {
    set text [copy $sample loads {XM3}]
    list [regexp -line {^\.subckt opamp1_loads } $text] [regexp -line {^XOA .* opamp1_loads$} $text] \
        [regexp -line {^\.subckt int1_loads } $text] [regexp {bias|XMN0} $text]
} -result {1 1 1 0}

test offset-split-3 {the rest holds every device that no named group holds} -body {
    set text [copy $sample rest {}]
    list [lindex [device $text XM1] end] [lindex [device $text XM3] end] [lindex [device $text XRZ1] end]
} -result {mm_ok=0 mm_ok=0 b=0}

test offset-split-4 {without the run's environment the bench fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {exec tclsh [file join $root benches offset_split.tcl]} message]
    array set env $saved
    list $status [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

test offset-split-5 {a netlist without op-amp 1 fails} -setup {
    set folder [makeDirectory offset_split_run]
    set netlist [makeFile {.subckt bias VDD VSS IBIAS
.ends bias
} offset_split_missing.spice]
} -body {
    set status [catch {exec env SIGNOFF_HEADER=/dev/null SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        tclsh [file join $root benches offset_split.tcl]} message]
    list $status [string match "*has no subcircuit opamp1*" $message]
} -cleanup {
    removeFile offset_split_missing.spice
    removeDirectory offset_split_run
} -result {1 1}

cleanupTests
