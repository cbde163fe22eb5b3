package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc plots plots.tcl]
set scratch [makeDirectory plots_scratch]
set runs [file join $scratch runs]

proc plots {args} {
    list [catch {exec tclsh $::script -out [file join $::scratch out] {*}$args} message] [lindex [split $message \n] 0]
}

proc spectrum {text} {
    file mkdir [file join $::runs model_sndr tt]
    set channel [open [file join $::runs model_sndr tt spectrum.csv] w]
    puts -nonewline $channel $text
    close $channel
}

test plots-no-folder {a run folder that does not exist fails} -body {
    plots [file join $scratch none]
} -match glob -result {1 {plots.tcl: *none is not a run folder}}

test plots-missing {a missing table fails and names it} -setup {
    file mkdir $runs
} -body {
    plots $runs trim_rc
} -match glob -result {1 {plots.tcl: *trim/ss_cold/ac.log is missing}}

test plots-spectrum-header {a spectrum without its header fails} -body {
    spectrum "0,-120\n390.625,-118\n"
    plots $runs spectrum
} -match glob -result {1 {plots.tcl: *spectrum.csv: line 1 is not the header frequency_hz,power_dbfs}}

test plots-spectrum-garbled {a spectrum line that is not two numbers fails} -body {
    spectrum "frequency_hz,power_dbfs\n0,-120\n390.625,-1l8\n"
    plots $runs spectrum
} -match glob -result {1 {plots.tcl: *spectrum.csv: line 3 is garbled: 390.625,-1l8}}

test plots-spectrum-empty {a spectrum with no lines fails} -body {
    spectrum "frequency_hz,power_dbfs\n"
    plots $runs spectrum
} -match glob -result {1 {plots.tcl: *spectrum.csv holds no spectrum}}

test plots-unknown {an unknown plot fails} -body {
    plots $runs bode
} -result {1 {plots.tcl: no plot bode; there are: spectrum trim_rc modulator loop}}

cleanupTests
