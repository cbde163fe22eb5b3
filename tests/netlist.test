package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches netlist.tcl]

set channel [open [file join $root tests cases loops.spice]]
set sample [read $channel]
close $channel
set circuits [netlist::parse $sample]
set stops {vdd vss inp outp}

test netlist-leaves {a schematic's devices with their nets named as Magic names them} -body {
    lindex [netlist::leaves $circuits amp] 0
} -result {path {xoa XM1} model sg13_lv_nmos nets {xoa_d g xoa_tail vss}}

test netlist-gate {the input device found by its gate, in the schematic and in the extraction} -body {
    list [netlist::find [netlist::leaves $circuits amp] sg13_lv_nmos 2 G] \
        [netlist::find [netlist::leaves $circuits amp_flat] sg13_lv_nmos 2 g]
} -result {{{xoa XM1}} X7}

test netlist-sense-resistor {the end of a resistor chain on the output, not the feedback resistor} -body {
    list [netlist::chain_ends [netlist::leaves $circuits amp] rppd OUTP xoa_cm $stops] \
        [netlist::chain_ends [netlist::leaves $circuits amp_flat] rppd OUTP xoa_cm $stops]
} -result {{{{xoa XR1} 1}} {{X11 1}}}

test netlist-sense-capacitor {the sense capacitor, with its output end second} -body {
    list [netlist::chain_ends [netlist::leaves $circuits amp] cap_cmim xoa_cm OUTP $stops] \
        [netlist::chain_ends [netlist::leaves $circuits amp_flat] cap_cmim OUTP xoa_cm $stops]
} -result {{{{xoa XC1} 2}} {{X13 1}}}

test netlist-gated {the output device by its gate and the net of its drain, in both netlists} -body {
    list [netlist::gated [netlist::leaves $circuits amp] sg13_lv_pmos xoa_d OUTP] \
        [netlist::gated [netlist::leaves $circuits amp_flat] sg13_lv_pmos xoa_d OUTP] \
        [netlist::gated [netlist::leaves $circuits amp_flat] sg13_lv_nmos xoa_d OUTP]
} -result {{{{xoa XM3} 1}} {{X9 1}} {}}

test netlist-open-flat {an extracted amplifier opened at its gate and its sense network} -body {
    set result [netlist::open $sample amp_flat amp_loops {{X7 2 g_open} {X11 1 senp} {X13 1 senp}}]
    list [dict get $result ports] [dict get $result text]
} -result {{VDD VSS INP OUTP G g_open senp} {.subckt amp_loops VDD VSS INP OUTP G g_open senp
X7 xoa_d g_open xoa_tail VSS sg13_lv_nmos w=2u l=1u
X8 xoa_d xoa_d VDD VDD sg13_lv_pmos w=2u l=1u
X9 OUTP xoa_d VDD VDD sg13_lv_pmos w=4u l=0.5u
X10 xoa_tail VSS VSS rppd w=1u l=10u b=0
X11 senp net_1 VSS rppd w=1u l=10u b=0
X12 net_1 xoa_cm VSS rppd w=1u l=10u b=0
X13 senp xoa_cm cap_cmim w=5u l=5u
X14 xoa_cm xoa_cm VSS VSS sg13_lv_nmos w=1u l=1u
X15 INP G VSS rppd w=1u l=10u b=0
X16 G OUTP VSS rppd w=1u l=40u b=0
C1 OUTP VSS 10f
C2 net_1 VSS 1f
.ends amp_loops
}}

test netlist-open-schematic {the same edits through the stage of a schematic} -body {
    set result [netlist::open $sample amp amp_loops {{{XOA XM1} 2 g_open} {{XOA XR1} 1 senp} {{XOA XC1} 1 senp}}]
    list [dict get $result ports] [dict get $result text]
} -result {{VDD VSS INP OUTP G g_open senp} {.subckt amp_loops VDD VSS INP OUTP G g_open senp
XOA VDD VSS G OUTP OUTP g_open senp amp_loops_xoa
XR1 INP G VSS rppd w=1u l=10u b=0
XR2 G OUTP VSS rppd w=1u l=40u b=0
.ends amp_loops
.subckt amp_loops_xoa VDD VSS IN OUT SEN g_open senp
XM1 D g_open TAIL VSS sg13_lv_nmos w=2u l=1u
XM2 D D VDD VDD sg13_lv_pmos w=2u l=1u
XM3 OUT D VDD VDD sg13_lv_pmos w=4u l=0.5u
XT TAIL VSS VSS rppd w=1u l=10u b=0
XR1 senp CM VSS rppd w=1u l=20u b=0
XC1 senp CM cap_cmim w=5u l=5u
XMC CM CM VSS VSS sg13_lv_nmos w=1u l=1u
C1 OUT VSS 10f
.ends amp_loops_xoa
}}

test netlist-open-internal {an internal net of the stage comes out under its path name} -body {
    set result [netlist::open $sample amp amp_cm {{{XOA XMC} 2 cm_open}}]
    list [dict get $result ports] [lrange [split [dict get $result text] \n] 1 1] [lrange [split [dict get $result text] \n] 5 5]
} -result {{VDD VSS INP OUTP xoa_cm cm_open} {{XOA VDD VSS G OUTP OUTP xoa_cm cm_open amp_cm_xoa}} {{.subckt amp_cm_xoa VDD VSS IN OUT SEN CM cm_open}}}

test netlist-missing-instance {a missing instance fails} -body {
    netlist::open $sample amp_flat amp_loops {{X99 2 g_open}}
} -returnCodes error -result {no instance X99 in amp_flat}

test netlist-missing-inner-instance {a missing instance below the top fails} -body {
    netlist::open $sample amp amp_loops {{{XOA XM9} 2 g_open}}
} -returnCodes error -result {no instance XM9 in stage}

test netlist-missing-terminal {a terminal beyond the device's last fails} -body {
    netlist::open $sample amp_flat amp_loops {{X7 5 g_open}}
} -returnCodes error -result {X7 has 4 terminals, not 5}

test netlist-device-as-level {a kit device in the middle of a path fails} -body {
    netlist::open $sample amp amp_loops {{{XR1 X1} 1 g_open}}
} -returnCodes error -result {XR1.X1: XR1 is an instance of rppd, which is no subcircuit here}

test netlist-taken-net {a new net that exists already fails} -body {
    netlist::open $sample amp_flat amp_loops {{X7 2 net_1}}
} -returnCodes error -result {net net_1 exists in amp_flat already}

test netlist-same-net {a terminal moved to its own net fails} -body {
    netlist::open $sample amp_flat amp_loops {{X7 2 G}}
} -returnCodes error -result {terminal 2 of X7 is on G already}

test netlist-no-top {a missing subcircuit fails} -body {
    netlist::open $sample int9 int9_loops {{X7 2 g_open}}
} -returnCodes error -result {no subcircuit int9}

test netlist-garbled {an instance line without a model fails} -body {
    netlist::open ".subckt a P Q\nX1 P\n.ends a" a a_loops {{X1 1 n}}
} -returnCodes error -result {no nodes or no model in: X1 P}

test netlist-one {none or two matches fail} -body {
    list [catch {netlist::one {} "gate on ga"} none] $none [catch {netlist::one {X1 X2} "gate on ga"} two] $two
} -result {1 {0 matches for gate on ga, expected one: } 1 {2 matches for gate on ga, expected one: X1 X2}}

test netlist-source {the source line of a cell, and its absence} -body {
    list [netlist::source "* int1, extracted by the project\n* int1\n" int1] [netlist::source "* int2\n" int2]
} -result {{extracted by the project} {no source line (* int2, ...)}}

test netlist-node {an internal net under its ngspice name, flat and in a hierarchy} -body {
    list [netlist::node $circuits amp_flat xoa_cm] [netlist::node $circuits amp xoa_cm] [netlist::node $circuits amp g]
} -result {xoa_cm xoa.cm g}

test netlist-node-missing {a port or a missing net has no internal name} -body {
    list [catch {netlist::node $circuits amp xoa_sen} one] $one [catch {netlist::node $circuits amp_flat xoa_d9} two] $two
} -result {1 {no internal net xoa_sen in amp} 1 {no internal net xoa_d9 in amp_flat}}

cleanupTests
