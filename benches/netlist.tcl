namespace eval netlist {}

# continuation lines are joined as the finger merge joins them
source [file join [file dirname [file dirname [file normalize [info script]]]] layout merge_fingers.tcl]

# Subcircuits of a SPICE text by lower-case name, each with its name, ports,
# parameters and lines (continuations joined, comments dropped)
proc netlist::parse {text} {
    set circuits [dict create]
    set current {}
    foreach line [fingers::lines $text] {
        regsub {\s\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne {}} {
                error "subcircuit [lindex $words 1] starts inside [dict get $circuits $current name]"
            }
            set name [lindex $words 1]
            set ports {}
            set parameters {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} {
                    lappend parameters $word
                } else {
                    lappend ports $word
                }
            }
            set current [string tolower $name]
            if {[dict exists $circuits $current]} {
                error "subcircuit $name is defined twice"
            }
            dict set circuits $current [dict create name $name ports $ports parameters $parameters lines {}]
        } elseif {$first eq ".ends"} {
            set current {}
        } elseif {$current ne {} && [llength $words] && ![string match {\**} $first]} {
            dict with circuits $current {
                lappend lines $line
            }
        }
    }
    if {$current ne {}} {
        error "subcircuit [dict get $circuits $current name] has no .ends"
    }
    return $circuits
}

# An X line as its name, nodes, model and parameters, or {} for any other line
proc netlist::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    set last [expr {[llength $words] - 1}]
    while {$last > 0 && [string match *=* [lindex $words $last]]} {
        incr last -1
    }
    if {$last < 2} {
        error "no nodes or no model in: $line"
    }
    return [dict create name [lindex $words 0] nodes [lrange $words 1 [expr {$last - 1}]] \
        model [lindex $words $last] parameters [lrange $words [expr {$last + 1}] end]]
}

# Nets are compared in lower case. An internal net of a subcircuit instance is
# named by its instance path and its own name joined by underscores, as Magic
# names the nets of a flattened layout (xoa_cm).
proc netlist::join_net {prefix net} {
    set net [string tolower $net]
    if {$prefix eq {} || $net eq "0"} {
        return $net
    }
    return [string tolower [join [concat $prefix $net] _]]
}

# Every X instance below top that is not a subcircuit of the text (a kit
# device), with its instance path and its nets named at top
proc netlist::leaves {circuits top} {
    set key [string tolower $top]
    if {![dict exists $circuits $key]} {
        error "no subcircuit $top"
    }
    set map [dict create]
    foreach port [dict get $circuits $key ports] {
        dict set map [string tolower $port] [string tolower $port]
    }
    return [walk $circuits $key {} $map]
}

proc netlist::walk {circuits key prefix map} {
    set found {}
    foreach line [dict get $circuits $key lines] {
        set item [instance $line]
        if {$item eq {}} {
            continue
        }
        set nets {}
        foreach node [dict get $item nodes] {
            set local [string tolower $node]
            if {[dict exists $map $local]} {
                lappend nets [dict get $map $local]
            } else {
                lappend nets [join_net $prefix $local]
            }
        }
        set path [concat $prefix [list [dict get $item name]]]
        set child [string tolower [dict get $item model]]
        if {![dict exists $circuits $child]} {
            lappend found [dict create path $path model [dict get $item model] nets $nets]
            continue
        }
        set ports [dict get $circuits $child ports]
        if {[llength $ports] != [llength $nets]} {
            error "[join $path .] has [llength $nets] nodes, but $child has [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports net $nets {
            dict set inner [string tolower $port] $net
        }
        lappend found {*}[walk $circuits $child [lmap name $path {string tolower $name}] $inner]
    }
    return $found
}

# Paths of the leaves of a model whose terminal (1 for the first node) is on net
proc netlist::find {leaves model terminal net} {
    set paths {}
    foreach leaf $leaves {
        if {[string equal -nocase [dict get $leaf model] $model]
                && [lindex [dict get $leaf nets] [expr {$terminal - 1}]] eq [string tolower $net]} {
            lappend paths [dict get $leaf path]
        }
    }
    return $paths
}

# Terminals on net of the leaves of a model gated by gate (terminal 2), as
# {path terminal} pairs
proc netlist::gated {leaves model gate net} {
    set found {}
    foreach leaf $leaves {
        set nets [dict get $leaf nets]
        if {![string equal -nocase [dict get $leaf model] $model] || [lindex $nets 1] ne [string tolower $gate]} {
            continue
        }
        foreach terminal {1 3} {
            if {[lindex $nets [expr {$terminal - 1}]] eq [string tolower $net]} {
                lappend found [list [dict get $leaf path] $terminal]
            }
        }
    }
    return $found
}

# Two-terminal leaves of a model with one end on net from whose other end
# reaches net to through more of them (a resistor drawn as a chain of units),
# without passing from or any net in stops. Returns {path terminal} pairs,
# terminal being the end on from.
proc netlist::chain_ends {leaves model from to stops} {
    set from [string tolower $from]
    set to [string tolower $to]
    set stops [lmap net $stops {string tolower $net}]
    set adjacent [dict create]
    set ends {}
    foreach leaf $leaves {
        if {![string equal -nocase [dict get $leaf model] $model]} {
            continue
        }
        lassign [dict get $leaf nets] a b
        dict lappend adjacent $a $b
        dict lappend adjacent $b $a
        if {$a eq $from} {
            lappend ends [list [dict get $leaf path] 1 $b]
        }
        if {$b eq $from} {
            lappend ends [list [dict get $leaf path] 2 $a]
        }
    }
    set found {}
    foreach end $ends {
        lassign $end path terminal start
        set seen [dict create $from 1]
        set queue [list $start]
        while {[llength $queue]} {
            set queue [lassign $queue net]
            if {$net eq $to} {
                lappend found [list $path $terminal]
                break
            }
            if {[dict exists $seen $net] || $net in $stops} {
                continue
            }
            dict set seen $net 1
            if {[dict exists $adjacent $net]} {
                lappend queue {*}[dict get $adjacent $net]
            }
        }
    }
    return $found
}

# exactly one of a list, or an error naming what was looked for
proc netlist::one {items what} {
    if {[llength $items] != 1} {
        error "[llength $items] matches for $what, expected one: $items"
    }
    return [lindex $items 0]
}

# Copy of subcircuit top under the name copy, with terminals of instances
# moved to new nets. Each edit is {path terminal net}: the instance path from
# top (one name in a flat netlist), the terminal counted from 1, and the new
# net's name. Every subcircuit on a path is copied, and both the old and the
# new net are brought out as ports, appended to the ports of top in the order
# of the edits unless top already has them. Returns the text of the copies
# and the ports of copy.
proc netlist::open {text top copy edits} {
    set circuits [parse $text]
    set key [string tolower $top]
    if {![dict exists $circuits $key]} {
        error "no subcircuit $top"
    }
    if {![llength $edits]} {
        error "no terminal to move"
    }

    # copies by instance path, {} for top
    set copies [dict create {} [dict create key $key name $copy \
        ports [dict get $circuits $key ports] lines [dict get $circuits $key lines]]]
    set order [list {}]

    foreach edit $edits {
        if {[llength $edit] != 3} {
            error "an edit is {path terminal net}, not: $edit"
        }
        lassign $edit path terminal new
        if {![llength $path]} {
            error "an empty instance path in: $edit"
        }
        if {![string is integer -strict $terminal] || $terminal < 1} {
            error "terminal $terminal of [join $path .] is not a count from 1"
        }

        # copy every subcircuit down the path
        set prefix {}
        foreach name [lrange $path 0 end-1] {
            set parent $prefix
            lappend prefix [string tolower $name]
            set index [locate [dict get $copies $parent lines] $name [dict get $copies $parent key]]
            set item [instance [lindex [dict get $copies $parent lines] $index]]
            set child [string tolower [dict get $item model]]
            if {![dict exists $circuits $child] && ![dict exists $copies $prefix]} {
                error "[join $path .]: $name is an instance of $child, which is no subcircuit here"
            }
            if {![dict exists $copies $prefix]} {
                set name_copy [string tolower [join [concat $copy $prefix] _]]
                dict set copies $prefix [dict create key $child name $name_copy \
                    ports [dict get $circuits $child ports] lines [dict get $circuits $child lines]]
                lappend order $prefix
                set line [lindex [dict get $copies $parent lines] $index]
                dict set copies $parent lines [lreplace [dict get $copies $parent lines] $index $index \
                    [replace_model $line $name_copy]]
            }
        }

        # the terminal itself
        set lines [dict get $copies $prefix lines]
        set index [locate $lines [lindex $path end] [dict get $copies $prefix key]]
        set item [instance [lindex $lines $index]]
        set nodes [dict get $item nodes]
        if {$terminal > [llength $nodes]} {
            error "[join $path .] has [llength $nodes] terminals, not $terminal"
        }
        set old [lindex $nodes [expr {$terminal - 1}]]
        if {[string equal -nocase $old $new]} {
            error "terminal $terminal of [join $path .] is on $new already"
        }
        foreach level [levels $prefix] {
            set original [dict get $circuits [dict get $copies $level key]]
            if {[has_net [dict get $original lines] [dict get $original ports] $new]} {
                error "net $new exists in [dict get $original name] already"
            }
        }
        lset nodes [expr {$terminal - 1}] $new
        dict set copies $prefix lines [lreplace $lines $index $index [replace_nodes [lindex $lines $index] $nodes]]

        # both nets out to top
        set copies [bring_out $copies $circuits $prefix $old 0]
        set copies [bring_out $copies $circuits $prefix $new 1]
    }

    set text {}
    foreach prefix $order {
        set entry [dict get $copies $prefix]
        set parameters [dict get $circuits [dict get $entry key] parameters]
        append text ".subckt [join [concat [dict get $entry name] [dict get $entry ports] $parameters]]\n"
        foreach line [dict get $entry lines] {
            append text $line\n
        }
        append text ".ends [dict get $entry name]\n"
    }
    return [dict create text $text ports [dict get $copies {} ports]]
}

proc netlist::levels {prefix} {
    set levels {}
    for {set i [llength $prefix]} {$i >= 0} {incr i -1} {
        lappend levels [lrange $prefix 0 [expr {$i - 1}]]
    }
    return $levels
}

proc netlist::locate {lines name circuit} {
    set index 0
    foreach line $lines {
        set item [instance $line]
        if {$item ne {} && [string equal -nocase [dict get $item name] $name]} {
            return $index
        }
        incr index
    }
    error "no instance $name in $circuit"
}

proc netlist::replace_model {line model} {
    set item [instance $line]
    return [join [concat [dict get $item name] [dict get $item nodes] $model [dict get $item parameters]]]
}

proc netlist::replace_nodes {line nodes} {
    set item [instance $line]
    return [join [concat [dict get $item name] $nodes [dict get $item model] [dict get $item parameters]]]
}

proc netlist::has_net {lines ports net} {
    foreach word [concat $ports {*}[lmap line $lines {lrange [regexp -all -inline {\S+} $line] 1 end}]] {
        if {[string equal -nocase $word $net]} {
            return 1
        }
    }
    return 0
}

# Makes net of the copy at prefix a port up to top, through the instances on
# the path. A port of a lower copy is already on a net of its parent, which
# is followed instead; an internal one is added as a port and named in the
# parent by its path (xoa_cm).
proc netlist::bring_out {copies circuits prefix net is_new} {
    while {[llength $prefix]} {
        set entry [dict get $copies $prefix]
        set parent [lrange $prefix 0 end-1]
        set lines [dict get $copies $parent lines]
        set index [locate $lines [lindex $prefix end] [dict get $copies $parent key]]
        set item [instance [lindex $lines $index]]
        set position [lsearch -exact [lmap port [dict get $entry ports] {string tolower $port}] [string tolower $net]]
        if {$position >= 0} {
            set net [lindex [dict get $item nodes] $position]
        } else {
            dict set copies $prefix ports [concat [dict get $entry ports] [list $net]]
            set outer $net
            if {!$is_new} {
                set outer [join_net [list [string tolower [lindex $prefix end]]] $net]
                set original [dict get $circuits [dict get $copies $parent key]]
                if {[has_net [dict get $original lines] [dict get $original ports] $outer]} {
                    error "net $outer exists in [dict get $original name] already"
                }
            }
            dict set copies $parent lines [lreplace $lines $index $index \
                [replace_nodes [lindex $lines $index] [concat [dict get $item nodes] [list $outer]]]]
            set net $outer
        }
        set prefix $parent
    }
    set ports [dict get $copies {} ports]
    if {[lsearch -exact [lmap port $ports {string tolower $port}] [string tolower $net]] < 0} {
        dict set copies {} ports [concat $ports [list $net]]
    }
    return $copies
}

# The source line that signoff writes for a cell ("* int1, extracted by the
# project"), or a statement that there is none
proc netlist::source {text cell} {
    if {[regexp -line "^\\* $cell, (.*)\$" $text -> source]} {
        return $source
    }
    return "no source line (* $cell, ...)"
}

# ngspice's name, below an instance of top, of an internal net named as
# Magic names it: xoa_d1 is xoa_d1 in a flat netlist and xoa.d1 in one with
# an opamp instance XOA
proc netlist::node {circuits top net} {
    set key [string tolower $top]
    set net [string tolower $net]
    if {![dict exists $circuits $key]} {
        error "no subcircuit $top"
    }
    set entry [dict get $circuits $key]
    set ports [lmap port [dict get $entry ports] {string tolower $port}]
    if {$net ni $ports && [has_net [dict get $entry lines] {} $net]} {
        return $net
    }
    foreach line [dict get $entry lines] {
        set item [instance $line]
        if {$item eq {} || ![dict exists $circuits [string tolower [dict get $item model]]]} {
            continue
        }
        set prefix [string tolower [dict get $item name]]_
        if {[string match $prefix* $net]
                && ![catch {node $circuits [dict get $item model] [string range $net [string length $prefix] end]} inner]} {
            return [string tolower [dict get $item name]].$inner
        }
    }
    error "no internal net $net in $top"
}
