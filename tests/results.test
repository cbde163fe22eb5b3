package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc results.tcl]
set case [file join $root tests cases values.csv]
set scratch [makeDirectory results_scratch]

proc results {args} {
    exec tclsh $::script {*}$args 2>@1
}

proc line {table row} {
    foreach line [split $table \n] {
        if {[string match "| $row |*" $line]} {
            return $line
        }
    }
    return "no line for $row"
}

# a copy of the case with one line replaced
proc garbled {number text} {
    set channel [open $::case r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set path [file join $::scratch garbled.csv]
    set channel [open $path w]
    puts $channel [join [lreplace $lines $number $number $text] \n]
    close $channel
    return $path
}

proc fails {path} {
    list [catch {exec tclsh $::script markdown $path} message] [lindex [split $message \n] 0]
}

test results-header {corners in the order of the locked file, and the source column} -body {
    lindex [split [results markdown $case] \n] 0
} -result {| row | limit | unit | tt | ss_cold | ff_hot | source |}

test results-two-runs-a-corner {both inputs at each corner, in the order printed} -body {
    line [results markdown $case] dc_mean_trimmed
} -result {| dc_mean_trimmed | min -1.0, max 1.0 | % FS | 0.21 / -0.22 | 0.31 / -0.32 | 0.41 / -0.42 | transistors: int1 and int2 extracted, others schematic |}

test results-typical-only {a row held at tt alone leaves the other corners empty} -body {
    line [results markdown $case] dc_mean_typ
} -result {| dc_mean_typ | min -0.5, max 0.5 | % FS | 0.125 | | | transistors: int1 and int2 extracted, others schematic |}

test results-samples {both ends of mean -/+ 3 sigma, at tt only} -body {
    line [results markdown $case] offset
} -result {| offset | min -6.0, max 6.0 | mV | -4.5 / 3.25 | | | transistors: int1 and int2 extracted, others schematic |}

test results-corner-missing {a corner with no figure is not yet run} -body {
    line [results markdown $case] pm_opamp1
} -result {| pm_opamp1 | min 55 | deg | 61.5 | 72.5 | not yet run | transistors: int1 and int2 extracted, others schematic |}

test results-row-missing {a row with no figure is not yet run at each of its corners} -body {
    list [line [results markdown $case] sndr_model] [line [results markdown $case] sndr_model_stretch]
} -result {{| sndr_model | min 68 | dB | not yet run | not yet run | not yet run | model from block simulations |} {| sndr_model_stretch | min 72 (stretch) | dB | not yet run | not yet run | not yet run | model from block simulations |}}

test results-cornerless {a flow figure printed at three corners is given once, with both of its values} -body {
    list [line [results markdown $case] sequencer_route] [line [results markdown $case] sequencer_setup_slack] \
        [line [results markdown $case] sequencer_reset]
} -result {{| sequencer_route | max 0 | | 0 | | | OpenROAD flow, no corner |} {| sequencer_setup_slack | min 0 | ns | 2.5 / 6.5 | | | OpenROAD flow, no corner |} {| sequencer_reset | max 0 | | not yet run | | | RTL in Icarus, no corner |}}

test results-rst {the same row as a list table} -body {
    set table [results rst $case]
    set first [lsearch [split $table \n] "   * - dc_mean_trimmed"]
    join [lrange [split $table \n] $first [expr {$first + 6}]] \n
} -result {   * - dc_mean_trimmed
     - min -1.0, max 1.0
     - % FS
     - 0.21 / -0.22
     - 0.31 / -0.32
     - 0.41 / -0.42
     - transistors: int1 and int2 extracted, others schematic}

test results-missing {a missing values.csv fails} -body {
    fails [file join $scratch none.csv]
} -match glob -result {1 {results.tcl: * is missing}}

test results-garbled-value {a value that is not a number fails} -body {
    fails [garbled 4 {dc_mean_trimmed,ss_cold vin_fs=0.5,0.3l,% FS,configured}]
} -match glob -result {1 {results.tcl: *garbled.csv: line 5 is garbled: *}}

test results-garbled-nan {a value that is not finite fails} -body {
    fails [garbled 1 {dc_mean_typ,tt,nan,% FS,configured}]
} -match glob -result {1 {results.tcl: *garbled.csv: line 2 is garbled: *}}

test results-garbled-fields {a line cut short fails} -body {
    fails [garbled 2 {dc_mean_trimmed,tt vin_fs=0.5,0.21}]
} -match glob -result {1 {results.tcl: *: line 3 is not five fields: *}}

test results-garbled-row {a row that the specification lacks fails} -body {
    fails [garbled 1 {dc_mean_typo,tt,0.125,% FS,configured}]
} -match glob -result {1 {results.tcl: *: line 2 names no row of the specification: dc_mean_typo}}

test results-garbled-corner {a corner that the specification lacks fails} -body {
    fails [garbled 1 {dc_mean_typ,tt_hot,0.125,% FS,configured}]
} -match glob -result {1 {results.tcl: *: line 2 is at no known corner: tt_hot}}

test results-header-missing {a file without its header fails} -body {
    fails [garbled 0 {dc_mean_typ,tt,0.125,% FS,configured}]
} -match glob -result {1 {results.tcl: *: line 1 is not the header *}}

test results-format {an unknown format fails} -body {
    list [catch {exec tclsh $script html $case} message] $message
} -match glob -result {1 {results.tcl: usage: *}}

cleanupTests
