package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] layout merge_fingers.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set channel [open [file join $cases fingers.spice] r]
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

proc parameter {line key} {
    regexp "(?:^|\\s)$key=(\\S+)" $line -> text
    return [format %.4g [fingers::value $text]]
}

test fingers-1 {three fingers become one device of three times the width} -body {
    lassign [fingers::merge $sample] text merged dropped
    set line [device $text X1]
    list $merged $dropped [lrange $line 1 5] [parameter $line w] [parameter $line ng] [device $text X2] [device $text X3]
} -result {2 1 {D G S VSS sg13_lv_nmos} 6e-06 3 {} {}}

test fingers-2 {junction areas follow their net when drain and source are exchanged} -body {
    lassign [fingers::merge $sample] text
    set line [device $text X1]
    list [parameter $line ad] [parameter $line as] [parameter $line pd] [parameter $line ps]
} -result {3e-12 5.5e-12 1.2e-05 1.7e-05}

test fingers-3 {other lengths, other gates and other lines stay} -body {
    lassign [fingers::merge $sample] text
    list [parameter [device $text X6] l] [parameter [device $text X5] ng] [device $text C1] [device $text X4]
} -result {1e-06 1 {C1 D S 1.5f} {}}

test fingers-4 {a device with no width fails} -body {
    fingers::merge ".subckt c A B\nX1 A B A B sg13_lv_nmos l=1u\n.ends"
} -returnCodes error -result {no w in: X1 A B A B sg13_lv_nmos l=1u}

test fingers-5 {a garbled parameter fails} -body {
    fingers::merge ".subckt c A B\nX1 A B A B sg13_lv_nmos w=2x l=1u\n.ends"
} -returnCodes error -result {not a number: 2x}

test fingers-6 {a device outside a subcircuit fails} -body {
    fingers::merge "X1 A B A B sg13_lv_nmos w=2u l=1u"
} -returnCodes error -result {a device lies outside any subcircuit}

test fingers-7 {the command fails on a missing file} -body {
    exec tclsh [file join [file dirname [file dirname [file normalize [info script]]]] layout merge_fingers.tcl] /nonexistent.spice /tmp/out.spice
} -returnCodes error -match glob -result {*merge_fingers.tcl: couldn't open*}

cleanupTests
