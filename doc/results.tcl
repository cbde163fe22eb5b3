# Prints the results table of README.md and doc/datasheet.rst from the
# values.csv of a signoff run: tclsh doc/results.tcl ?markdown|rst? ?values.csv?
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "results.tcl: $message"
    exit 1
}

set format markdown
set path [file join $root build signoff clasp_delta spec values.csv]
if {[llength $argv] > 0} {
    set format [lindex $argv 0]
}
if {[llength $argv] > 1} {
    set path [lindex $argv 1]
}
if {$format ni {markdown rst} || [llength $argv] > 2} {
    fail "usage: tclsh doc/results.tcl ?markdown|rst? ?values.csv?"
}

# source of each figure, by bench; a figure's own entry comes first
set sources {
    mod_dc                      "transistors: int1 and int2 extracted, others schematic"
    mod_trim                    "transistors: int1 and int2 extracted, others schematic"
    mod_trim.model_error_pct_fs "model from block simulations, against transistors"
    mod_trim.state_error_pct    "model from block simulations, against transistors"
    mod_offset                  "transistors: int1 and int2 extracted, others schematic"
    trim                        "transistors: int1 and int2 extracted"
    stability                   "transistors: int1 and int2 extracted, others schematic"
    startup                     "transistors: int1 and int2 extracted, others schematic"
    startup_quarter             "transistors: int1 and int2 extracted, others schematic"
    trim_sequence               "transistors: int1 and int2 extracted, others schematic"
    model_sndr                  "model from block simulations"
    seq_bench                   "RTL in Icarus"
    seq_reset                   "RTL in Icarus"
    seq_flow                    "OpenROAD flow"
}

# these simulate no corner, so their figures are printed once
set cornerless {seq_bench seq_reset seq_flow}

# corners and rows, the locked ones first
set corners {}
set rows {}
foreach file {clasp_delta.limits.toml clasp_delta.toml} {
    set channel [open [file join $root signoff $file] r]
    set section {}
    set row {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\[\[?(\w+)\]?\]} $line -> section]} {
            set row {}
        } elseif {$section eq "corner" && [regexp {^name = "(.*)"} $line -> name]} {
            lappend corners $name
        } elseif {$section eq "spec" && [regexp {^name = "(.*)"} $line -> row]} {
            dict set rows $row [dict create figure {} limits {} unit {} corners {} stretch 0 samples 0]
        } elseif {$row ne {} && [regexp {^(\w+) = (.*)$} $line -> key value]} {
            switch -- $key {
                min - max {dict set rows $row limits [list {*}[dict get $rows $row limits] "$key $value"]}
                figure - unit {dict set rows $row $key [string trim $value \"]}
                corners {dict set rows $row corners [regexp -all -inline {[^\s\[\]",]+} $value]}
                stretch {dict set rows $row stretch [expr {$value eq "true"}]}
                samples {dict set rows $row samples $value}
            }
        }
    }
    close $channel
}
if {![llength $corners] || ![dict size $rows]} {
    fail "signoff/clasp_delta.limits.toml gave no corners or no rows"
}

# values: every figure of a row at a corner, in the order printed
if {![file isfile $path]} {
    fail "$path is missing"
}
set channel [open $path r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$path: line 1 is not the header row,where,value,unit,netlist"
}
set values [dict create]
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
        fail "$path: line $number is not five fields: $line"
    }
    lassign $fields name where value unit netlist
    set corner [lindex [split $where " ,"] 0]
    if {![dict exists $rows $name]} {
        fail "$path: line $number names no row of the specification: $name"
    }
    if {$corner ni $corners} {
        fail "$path: line $number is at no known corner: $where"
    }
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite
            || $netlist ni {layout schematic configured}} {
        fail "$path: line $number is garbled: $line"
    }
    dict lappend values $name [list $corner [format %.4g $value] $where]
}

proc cells {row corners} {
    global rows values cornerless
    set bench [lindex [split [dict get $rows $row figure] .] 0]
    set wanted [dict get $rows $row corners]
    if {![llength $wanted] && [dict get $rows $row samples]} {
        set wanted [lrange $corners 0 0]
    } elseif {![llength $wanted]} {
        set wanted $corners
    }
    set found [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]

    # a figure with no corner keeps the values of the first place it was run
    if {$bench in $cornerless} {
        set first [lindex $found 0 2]
        set figures [lmap item $found {expr {[lindex $item 2] eq $first ? [lindex $item 1] : [continue]}}]
        set text [expr {[llength $figures] ? [join $figures " / "] : "not yet run"}]
        return [list $text {*}[lrepeat [expr {[llength $corners] - 1}] {}]]
    }

    lmap corner $corners {
        set figures [lmap item $found {expr {[lindex $item 0] eq $corner ? [lindex $item 1] : [continue]}}]
        if {[llength $figures]} {
            join $figures " / "
        } elseif {$corner in $wanted} {
            string cat "not yet run"
        } else {
            string cat {}
        }
    }
}

set header [list row limit unit {*}$corners source]
set table {}
dict for {row entry} $rows {
    set figure [dict get $entry figure]
    set bench [lindex [split $figure .] 0]
    if {[dict exists $sources $figure]} {
        set source [dict get $sources $figure]
    } elseif {[dict exists $sources $bench]} {
        set source [dict get $sources $bench]
    } else {
        fail "no source is known for the bench $bench of row $row"
    }
    if {$bench in $cornerless} {
        append source ", no corner"
    }
    set limit [join [dict get $entry limits] ", "]
    if {[dict get $entry stretch]} {
        append limit " (stretch)"
    }
    lappend table [list $row $limit [dict get $entry unit] {*}[cells $row $corners] $source]
}

if {$format eq "markdown"} {
    puts "| [join $header { | }] |"
    puts "|[string repeat {---|} [llength $header]]"
    foreach line $table {
        puts [string map {"  |" " |"} "| [join $line { | }] |"]
    }
} else {
    puts ".. list-table::\n   :header-rows: 1\n"
    foreach line [list $header {*}$table] {
        set lead "   * -"
        foreach item $line {
            puts [string trimright "$lead $item"]
            set lead "     -"
        }
    }
}
