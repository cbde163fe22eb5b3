# Input-referred offset of the modulator split by the devices that cause it.
# Each group gets its own copy of int1 in RESET with the input and DAC1 open,
# in which only that group's devices have mismatch (mm_ok=0 on the rest).
# With the reset switch carrying no current the output difference is op-amp
# 1's offset, and the modulator sees it as (1 + Rin/Rdac1) = 2.25 times that.
# The bias block is shared and has no mismatch. The MIM capacitors carry no
# DC current and keep theirs.
proc fail {message} {
    puts stderr "offset_split.tcl: $message"
    exit 1
}

set groups {
    pair {XM1 XM2}
    loads {XM3 XM4 XMB1}
    cmfb_share {XM5 XM6}
    cross {XMX1 XMX2 XMXT}
    output {XM7 XM8 XM9 XM10}
    startup {XMS1 XMS2 XMS3 XMS4 XMS5 XMS6 XMS7 XMS8}
    cm_amp {XMC1 XMC2 XMC3 XMC4 XMCT}
    tail {XMT XMB0 XMB2}
    switches {XMN XMP}
    rest {}
    all {*}
}
# one copy of the int1 subcircuits for each group, with mm_ok=0 on every
# device outside it
proc copy {netlist suffix members} {
    global groups
    set out {}
    set inside 0
    foreach line [split $netlist "\n"] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            set inside [expr {$name ne "bias"}]
        }
        if {!$inside} {
            if {[string match ".ends*" $line]} {
                set inside 0
            }
            continue
        }
        # an inline comment would swallow the flag
        regsub {\s+\$.*$} $line {} line
        foreach name {opamp1 int1_tg int1_bank int1_network int1} {
            regsub -all "(^\\.subckt |^\\.ends |\\s)${name}(\\s|\$)" $line "\\1${name}_$suffix\\2" line
        }
        if {[regexp {^(X\S+)\s.*(sg13_lv_\S+|rppd)} $line -> device]} {
            set matched 0
            foreach pattern $members {
                if {[string match $pattern $device]} {
                    set matched 1
                }
            }
            # the rest: every device that no named group holds
            if {$suffix eq "rest"} {
                set matched 1
                foreach {group patterns} $groups {
                    if {$group in {rest all}} {
                        continue
                    }
                    foreach pattern $patterns {
                        if {[string match $pattern $device]} {
                            set matched 0
                        }
                    }
                }
            }
            if {!$matched} {
                append line " mm_ok=0"
            }
        }
        append out $line "\n"
        if {[string match ".ends*" $line]} {
            set inside 0
        }
    }
    return $out
}

# the tests source the procs alone
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

set gain 2.25

set channel [open $env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
foreach name {opamp1 int1_tg int1_bank int1 int1_network bias} {
    if {![regexp -line "^\\.subckt $name " $netlist]} {
        fail "$env(SIGNOFF_NETLIST) has no subcircuit $name"
    }
}

set bias {}
if {![regexp {(?w)^\.subckt bias .*?^\.ends[^\n]*\n} $netlist bias]} {
    fail "no subcircuit bias"
}
regsub -all -line {^(X\S+\s.*(sg13_lv_\S+|rppd).*)$} $bias {\1 mm_ok=0} bias

set folder $env(SIGNOFF_DIR)
file mkdir $folder
cd $folder
set deck [open offset_split.sp w]
puts $deck "clasp-delta offset split"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck $bias
foreach {group members} $groups {
    puts $deck [copy $netlist $group $members]
}
puts $deck {
VDD VDD 0 {vdd}
VRST RST 0 {vdd}
VRSTB RSTB 0 0
VCONN CONN 0 0
VCONNB CONNB 0 {vdd}
VTEST TEST 0 0
VTESTB TESTB 0 {vdd}
VD1PA D1PA 0 {vdd}
VD1PB D1PB 0 {vdd}
VD1NA D1NA 0 0
VD1NB D1NB 0 0
VC0 C0 0 {vdd}
VC1 C1 0 0
VC2 C2 0 {vdd}
VC3 C3 0 {vdd}
VC4 C4 0 0
VRP VREFP 0 {vrefp}
VRN VREFN 0 {vrefn}
IBIAS VDD IBIAS 10u
XBIAS VDD 0 IBIAS VREFP VREFN VCM IB1 IB2 bias
RIB2 IB2 0 60k
VIN IN 0 0.6
}
foreach {group members} $groups {
    puts $deck "XI_$group VDD 0 IN IN OP_$group ON_$group AP_$group AN_$group VREFP VREFN VCM IB1_$group RST RSTB CONN CONNB TEST TESTB D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4 int1_$group"
    puts $deck "VIB_$group IB1 IB1_$group 0"
    puts $deck "RPA_$group AP_$group 0 10meg"
    puts $deck "RPB_$group AN_$group 0 10meg"
}
puts $deck ".control"
puts $deck "op"
foreach {group members} $groups {
    puts $deck "let offset_$group = $gain * 1000 * (v(op_$group) - v(on_$group))"
    puts $deck "print offset_$group"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

if {[catch {exec ngspice -b offset_split.sp > offset_split.log 2>@1}]} {
    fail "ngspice failed, see [file join $folder offset_split.log]"
}
set channel [open offset_split.log]
set log [read $channel]
close $channel
foreach {group members} $groups {
    if {![regexp -line "^offset_$group = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no offset for group $group in offset_split.log"
    }
    puts "offset_${group}_mv = $value"
}
