# Merges the fingers of each transistor in an extracted netlist into one
# instance with ng, as the schematic writes it, and drops dummies whose
# terminals all sit on one net. Magic writes every finger as a device of its
# own, and ngspice then evaluates the model once for each of them.
#
#   tclsh layout/merge_fingers.tcl EXTRACTED.spice MERGED.spice

namespace eval fingers {}

proc fingers::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix] || ![string is double -strict $number]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# one physical line per device, continuation lines joined
proc fingers::lines {text} {
    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc fingers::merge {text} {
    set out {}
    set groups [dict create]
    set order {}
    set merged 0
    set dropped 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt} [lindex $words 0]]} {
            lappend out "* fingers merged and dummies dropped by layout/merge_fingers.tcl"
        }
        if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {^sg13_(lv|hv)_(n|p)mos$} [lindex $words 5]]} {
            if {[llength $order] && [regexp -nocase {^\.ends} [lindex $words 0]]} {
                lappend out {*}[emit $groups $order]
                set groups [dict create]
                set order {}
            }
            lappend out $line
            continue
        }
        lassign $words name drain gate source bulk model
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
                error "unparsed word '$word' in: $line"
            }
            dict set parameters [string tolower $key] $text
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "no $key in: $line"
            }
        }
        if {$drain eq $gate && $gate eq $source} {
            incr dropped
            continue
        }
        set ng 1
        if {[dict exists $parameters ng]} {
            set ng [dict get $parameters ng]
        }
        if {[dict exists $parameters m] && [value [dict get $parameters m]] != 1} {
            error "m is not handled: $line"
        }
        set finger_w [expr {[value [dict get $parameters w]] / $ng}]
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk {*}$ends [format %.4g [value [dict get $parameters l]]] [format %.4g $finger_w]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name count 0 w 0.0 area {} perimeter {} extra {}]
        } else {
            incr merged
        }
        set group [dict get $groups $key]
        dict incr group count $ng
        dict set group w [expr {[dict get $group w] + [value [dict get $parameters w]]}]
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            foreach {kind parameter} [list area $area perimeter $perimeter] {
                set sum 0.0
                if {[dict exists $group $kind $net]} {
                    set sum [dict get $group $kind $net]
                }
                if {[dict exists $parameters $parameter]} {
                    set sum [expr {$sum + [value [dict get $parameters $parameter]]}]
                }
                dict set group $kind $net $sum
            }
        }
        foreach key2 [dict keys $parameters] {
            if {$key2 ni {w l ng m ad as pd ps}} {
                dict set group extra $key2 [dict get $parameters $key2]
            }
        }
        dict set groups $key $group
    }
    if {[llength $order]} {
        error "a device lies outside any subcircuit"
    }
    return [list [join $out "\n"] $merged $dropped]
}

proc fingers::emit {groups order} {
    set lines {}
    foreach key $order {
        lassign $key model gate bulk drain source length
        set group [dict get $groups $key]
        set line [format "%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d" [dict get $group name] $drain $gate $source $bulk \
            $model [expr {[dict get $group w] * 1e6}] [expr {$length * 1e6}] [dict get $group count]]
        append line [format " ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            [expr {[dict get $group area $drain] * 1e12}] [expr {[dict get $group area $source] * 1e12}] \
            [expr {[dict get $group perimeter $drain] * 1e6}] [expr {[dict get $group perimeter $source] * 1e6}]]
        dict for {name text} [dict get $group extra] {
            append line " $name=$text"
        }
        lappend lines $line
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set channel [open $source r]
        set text [read $channel]
        close $channel
        lassign [fingers::merge $text] merged_text merged dropped
        set channel [open $target w]
        puts -nonewline $channel $merged_text
        close $channel
    } message]} {
        puts stderr "merge_fingers.tcl: $message"
        exit 1
    }
    puts "merged $merged fingers, dropped $dropped dummies: $target"
}
