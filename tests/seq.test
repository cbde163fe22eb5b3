package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb seq.tcl]

set scratch [makeDirectory seq_scratch]

# the RTL with a planted bug, in a copy of its own
proc planted {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir [file join $copy rtl]
    file copy [file join $::root rtl trim_seq.sv] [file join $copy rtl]
    exec patch -s -p1 -d $copy < [file join $::root tests faults $name.patch]
    return [file join $copy rtl trim_seq.sv]
}

proc run_script {args} {
    set ::env(SIGNOFF_DIR) [file join $::scratch script]
    set status [catch {exec tclsh [file join $::root tb seq.tcl] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

test reset-clean {the sequencer as built has every output known after reset} -body {
    dict get [seq::run reset [file join $root rtl trim_seq.sv] [file join $scratch clean]] unknown_outputs
} -result 0

test reset-planted {HELD left out of the reset is counted as one unknown output} -body {
    dict get [seq::run reset [planted held_unreset] [file join $scratch held]] unknown_outputs
} -result 1

test bench-clean {the bench passes the sequencer as built} -body {
    set figures [seq::run bench [file join $root rtl trim_seq.sv] [file join $scratch clean]]
    list [dict get $figures failures] [expr {[dict get $figures checks] > 1000}]
} -result {0 1}

test bench-planted {an integration of 15 clocks fails the bench} -body {
    set figures [seq::run bench [planted integration_count_15] [file join $scratch count]]
    expr {[dict get $figures failures] > 0}
} -result 1

test figures-read {figures are read whatever the spacing} -body {
    seq::figures "samples=33\nnoise\n unknown_outputs =  2 \n" {samples unknown_outputs}
} -result {samples 33 unknown_outputs 2}

test figures-garbled {a figure that is no count fails} -body {
    seq::figures "samples = 33\nunknown_outputs = two\n" {samples unknown_outputs}
} -returnCodes error -match glob -result {unparsed figure*}

test figures-negative {a negative count fails} -body {
    seq::figures "checks = 10\nfailures = -1\n" {checks failures}
} -returnCodes error -match glob -result {unparsed figure*}

test figures-missing {output cut short before the summary fails} -body {
    seq::figures "checks = 1588\n" {checks failures}
} -returnCodes error -result {no failures in the simulator output}

test figures-empty {no output at all fails} -body {
    seq::figures "" {checks failures}
} -returnCodes error -result {no checks in the simulator output}

test figures-twice {a figure printed twice fails} -body {
    seq::figures "checks = 3\nfailures = 0\nfailures = 1\n" {checks failures}
} -returnCodes error -result {failures printed twice}

test summary-disagrees {a count that the reported lines contradict fails, in both directions} -body {
    list [catch {seq::summary bench "FAIL at 1 ns: x\nchecks = 5\nfailures = 0\n"}] \
        [catch {seq::summary reset "samples = 3\nunknown_outputs = 2\nunknown output held (0101x) x\n"}] \
        [seq::summary bench "FAIL at 1 ns: x\nchecks = 5\nfailures = 1\n"]
} -result {1 1 {checks 5 failures 1}}

test simulator-garbled {a simulator file that vvp cannot run fails} -body {
    set executable [file join $scratch garbled.vvp]
    set channel [open $executable w]
    puts $channel "#! /usr/bin/vvp\nnot a design"
    close $channel
    seq::simulate $executable
} -returnCodes error -match glob -result {vvp failed*}

test script-figures {the command prints both figures and exits 0} -body {
    run_script reset
} -result {0 {samples = 33
unknown_outputs = 0}}

test script-no-rtl {the command fails when the RTL is missing} -body {
    lindex [run_script reset -rtl [file join $scratch none.sv]] 0
} -result 1

test script-broken-rtl {the command fails when the RTL does not compile} -body {
    set broken [file join $scratch broken.sv]
    set channel [open $broken w]
    puts $channel "module trim_seq (input logic clk;"
    close $channel
    lindex [run_script bench -rtl $broken] 0
} -result 1

cleanupTests
