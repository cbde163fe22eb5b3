# Stability bench, run by signoff as a command: loop gains of both op-amps and
# their common-mode loops at codes 0 and 31, op-amp 1 in every mode.
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST hold the corner and the cells, and
# $SIGNOFF_DIR is the run folder, where the loop tables are written.
#
#   tclsh benches/stability.tcl
#
# Path a (op-amp 1, 16 AC sweeps) and path b (op-amp 2, 4 sweeps in run mode)
# run as two decks. Every sweep finds its own operating point, which is most
# of the cost, and in one deck path b's copies took part in all 16.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches netlist.tcl]
source [file join $root measure loop.tcl]

proc fail {message} {
    puts stderr "stability.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder

set channel [open $env(SIGNOFF_NETLIST)]
set cells [read $channel]
close $channel
foreach cell {int1 int2} {
    puts "$cell netlist: [netlist::source $cells $cell]"
}

# Each op-amp is opened in a copy of its integrator as the netlist brings it,
# flat when extracted, hierarchical from the schematic. The gates of the input
# pair move to GA_OPEN and GB_OPEN. The output ends of the output stage (its
# PMOS, its NMOS sink and its Miller capacitor) move to OUTP_OPEN and
# OUTN_OPEN, away from the network and the common-mode sense, so every loop
# through an output passes the probe there. A wrapper gives every copy the
# same ports, in the order that stability_paths.inc uses.
proc open_loops {text circuits cell} {
    set leaves [netlist::leaves $circuits $cell]
    set edits {}
    foreach side {a b} output {OUTP OUTN} drive {xoa_d2 xoa_d1} miller {xoa_z2 xoa_z1} {
        set gates [concat [netlist::find $leaves sg13_lv_nmos 2 g$side] [netlist::find $leaves sg13_lv_pmos 2 g$side]]
        lappend edits [list [netlist::one $gates "the input device gated by g$side in $cell"] 2 G[string toupper $side]_OPEN]
        foreach {model gate} [list sg13_lv_pmos $drive sg13_lv_nmos ib] {
            set found [netlist::gated $leaves $model $gate $output]
            lappend edits [list {*}[netlist::one $found "$model gated by $gate on $output in $cell"] ${output}_OPEN]
        }
        set found [netlist::chain_ends $leaves cap_cmim $output $miller [dict get $circuits $cell ports]]
        lappend edits [list {*}[netlist::one $found "cap_cmim from $output to $miller in $cell"] ${output}_OPEN]
    }
    set result [netlist::open $text $cell ${cell}_loops $edits]
    set outer [concat [dict get $circuits $cell ports] GA GB GA_OPEN GB_OPEN OUTP_OPEN OUTN_OPEN]
    if {[lsort [lmap port [dict get $result ports] {string tolower $port}]] ne [lsort [lmap port $outer {string tolower $port}]]} {
        error "the opened $cell has ports [dict get $result ports], not $outer"
    }
    set text [dict get $result text]
    append text ".subckt ${cell}_open [join $outer]\n"
    append text "xloops [join [dict get $result ports]] ${cell}_loops\n"
    append text ".ends ${cell}_open\n"
    return $text
}

# operating-point guess inside the op-amps, by the names of the netlist in use
proc op_amp_nodesets {circuits cell prefixes internal} {
    set levels {xoa_d1 {vdd-0.55} xoa_d2 {vdd-0.55} xoa_tail 0.3 xoa_su 0 xoa_cm 0.6}
    if {$internal} {
        lappend levels xoa_xs {vdd-0.2}
    }
    set lines {}
    foreach prefix $prefixes {
        set line .nodeset
        foreach {net level} $levels {
            append line " v($prefix.[netlist::node $circuits $cell $net])=\{$level\}"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

if {[catch {
    set circuits [netlist::parse $cells]
    set channel [open [file join $folder loops.sp] w]
    puts -nonewline $channel [open_loops $cells $circuits int1]
    puts -nonewline $channel [open_loops $cells $circuits int2]
    close $channel
    set nodesets(a) [join [list [op_amp_nodesets $circuits int1 {xa0.xi1.xloops xa31.xi1.xloops} 1] \
        [op_amp_nodesets $circuits int2 {xa0.xi2 xa31.xi2} 0]] \n]
    set nodesets(b) [op_amp_nodesets $circuits int2 {xb0.xi2.xloops xb31.xi2.xloops} 0]
} message]} {
    fail "opening the loops: $message"
}

set errors {(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|unable to open|mismatched|no such command|undefined parameter|too (few|many) parameters for subcircuit|operating point failed}
cd $folder
# the two paths share nothing, so they run side by side
set runs {}
foreach path {a b} {
    set deck stability_$path.sp
    set channel [open $deck w]
    puts $channel "clasp-delta stability, path $path"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include loops.sp"
    puts $channel ".include [file join $root benches stability_paths.inc]"
    puts $channel ".include [file join $root benches stability_$path.inc]"
    puts $channel $nodesets($path)
    puts $channel ".end"
    close $channel
    lappend runs $path $deck [open |[list sh -c "exec stdbuf -o0 -e0 ngspice -b $deck > path_$path.log 2>&1"] r]
}
foreach {path deck pipe} $runs {
    read $pipe
    set status [catch {close $pipe}]
    set channel [open path_$path.log r]
    set log [read $channel]
    close $channel
    if {$path eq "a" && [catch {loop::without_guesses $log {run integrate hold reset}} log]} {
        fail "[file join $folder path_$path.log]: $log"
    }
    if {$status || [regexp $errors $log match]} {
        fail "ngspice failed on $deck, see [file join $folder path_$path.log]"
    }
}

if {[catch {exec tclsh [file join $root measure report.tcl] stability $folder} figures]} {
    fail $figures
}
puts $figures
