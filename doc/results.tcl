# Prints the results table of README.md and doc/datasheet.rst from the
# values.csv of a signoff run: tclsh doc/results.tcl ?markdown|rst? ?values.csv?
package require csv

set format [expr {[llength $argv] ? [lindex $argv 0] : "markdown"}]
set root [file dirname [file dirname [file normalize [info script]]]]
set path [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build signoff clasp_delta spec values.csv]}]
if {![file exists $path]} {
    puts stderr "results.tcl: $path is missing"
    exit 1
}

# limits from the locked rows and the project's own
set limits [dict create]
foreach file {clasp_delta.limits.toml clasp_delta.toml} {
    set channel [open [file join $root signoff $file] r]
    set row {}
    set section {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\[\[?(\w+)\]?\]} $line -> section]} {
            set row {}
        } elseif {$section eq "spec" && [regexp {^name = "(.*)"} $line -> row]} {
            dict set limits $row {}
        } elseif {$row ne {} && [regexp {^(min|max) = (\S+)} $line -> bound value]} {
            dict lappend limits $row "$bound $value"
        }
    }
    close $channel
}

set channel [open $path r]
gets $channel
set values [dict create]
set order {}
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] name where value unit netlist
    if {$name ni $order} {
        lappend order $name
    }
    dict set values $name $where [format %.4g $value]
    dict set units $name $unit
}
close $channel

set corners {tt ss_cold ff_hot}
proc cell {values name corner} {
    set found {}
    dict for {where value} [dict get $values $name] {
        if {[string match "${corner}*" $where]} {
            lappend found $value
        }
    }
    return [join $found " / "]
}

set header [list row limit unit {*}$corners]
set lines {}
foreach name $order {
    set limit [join [lmap bound [dict get $limits $name] {
        lassign $bound kind value
        expr {$kind eq "min" ? "min $value" : "max $value"}
    }] ", "]
    lappend lines [list $name $limit [dict get $units $name] {*}[lmap corner $corners {cell $values $name $corner}]]
}

if {$format eq "markdown"} {
    puts "| [join $header { | }] |"
    puts "|[string repeat {---|} [llength $header]]"
    foreach line $lines {
        puts "| [join $line { | }] |"
    }
} else {
    puts ".. list-table::\n   :header-rows: 1\n"
    foreach line [list $header {*}$lines] {
        set first 1
        foreach item $line {
            puts [expr {$first ? "   * - $item" : "     - $item"}]
            set first 0
        }
    }
}
