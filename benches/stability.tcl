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
set int1_source "not stated in $env(SIGNOFF_NETLIST)"
regexp -line {^\* int1, (.*)$} [read $channel] -> int1_source
close $channel
puts "int1 netlist: $int1_source"

# op-amp 1 is opened inside its schematic subcircuits, which the flat
# extracted int1 lacks; the schematic's own int1 is left out, since the
# netlist brings int1
set channel [open [file join $root cells int1.sp]]
set schematic [read $channel]
close $channel
if {![regsub {(?w)^\.subckt int1 .*?^\.ends int1[^\n]*\n} $schematic {} parts]} {
    fail "cells/int1.sp has no subcircuit int1 to leave out"
}
foreach name {opamp1 int1_network} {
    if {![regexp -line "^\\.subckt $name " $parts]} {
        fail "cells/int1.sp has no subcircuit $name"
    }
}
set channel [open [file join $folder int1_parts.sp] w]
puts -nonewline $channel $parts
close $channel

set errors {(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|unable to open|mismatched|no such command|undefined parameter|too (few|many) parameters for subcircuit|operating point failed}
cd $folder
foreach path {a b} {
    set deck stability_$path.sp
    set channel [open $deck w]
    puts $channel "clasp-delta stability, path $path"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include int1_parts.sp"
    puts $channel ".include [file join $root benches stability_paths.inc]"
    puts $channel ".include [file join $root benches stability_$path.inc]"
    puts $channel ".end"
    close $channel
    set status [catch {exec ngspice -b $deck > path_$path.log 2>@1}]
    set channel [open path_$path.log r]
    set log [read $channel]
    close $channel
    if {$status || [regexp $errors $log match]} {
        fail "ngspice failed on $deck, see [file join $folder path_$path.log]"
    }
}

if {[catch {exec tclsh [file join $root measure report.tcl] stability $folder} figures]} {
    fail $figures
}
puts $figures
