# Stability bench, run by signoff as a command: loop gains of both op-amps and
# their common-mode loops at codes 0 and 31, op-amp 1 in every mode.
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST hold the corner and the cells, and
# $SIGNOFF_DIR is the run folder, where the loop tables are written.
#
#   tclsh benches/stability.tcl
#
# ngspice sets the circuit up afresh for every analysis and starts each
# operating point from zero, which took gmin and source stepping for every
# sweep. So each mode of path a and path b first finds its operating point in
# a deck of its own, and the sweeps of that mode then run in a second deck
# whose nodesets hold every node of that point (doc/notes/stability-speed.md).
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

# the copies of each path at codes 0 and 31, and guesses at mid-supply
set copies(a) {xa0 0 xa31 31}
set copies(b) {xb0 0 xb31 31}
set instances(a) {
    "XA0 VDD CLK RSTA RSTBA CONNA CONNBA TESTA TESTBA DACENA 0 0 0 0 0 path_a"
    "XA31 VDD CLK RSTA RSTBA CONNA CONNBA TESTA TESTBA DACENA VDD VDD VDD VDD VDD path_a"
}
set instances(b) {
    "XB0 VDD CLK RSTB RSTBB CONNB CONNBB TESTB TESTBB DACENB 0 0 0 0 0 path_b"
    "XB31 VDD CLK RSTB RSTBB CONNB CONNBB TESTB TESTBB DACENB VDD VDD VDD VDD VDD path_b"
}
set mid(a) {x1p x1n y1p y1n g1a g1b i1a i1b x2p x2n xi2.ga xi2.gb}
set mid(b) {x3p x3n xi1.ga xi1.gb x4p x4n y2p y2n g2a g2b i2a i2b}
foreach path {a b} {
    foreach {copy code} $copies($path) {
        append nodesets($path) "\n.nodeset[join [lmap net $mid($path) {format { v(%s.%s)=0.6} $copy $net}] {}]"
    }
}

# Path a takes the switch settings of the sequencer's states: INTEGRATE
# connects the test pins and opens DAC1, RESET also closes the reset switches,
# HOLD opens the input and closes the common-mode hold in its place. Path b
# stays in run mode.
set integrate {
    "alter @vtesta\[dc\] = vsupply" "alter @vtestba\[dc\] = 0" "alter @vdacena\[dc\] = 0"
}
set reset [concat $integrate {"alter @vrsta\[dc\] = vsupply" "alter @vrstba\[dc\] = 0"}]
set hold [concat $integrate {
    "alter @vconna\[dc\] = 0" "alter @vconnba\[dc\] = vsupply"
    "alter @r.xa0.xc1.r1\[resistance\] = 1" "alter @r.xa31.xc1.r1\[resistance\] = 1"
}]
set modes [list a run {} a integrate $integrate a hold $hold a reset $reset b run {}]

# The two sweeps of Tian's method for one loop in both copies: voltage probes
# driven, then current probes. COPY stands for the copy's name.
proc loop_sweeps {copies name probes voltage_ratio current_sign} {
    lassign $probes va vb ia ib
    set lines {}
    foreach {drive value} [list "@v.COPY.$va" 0.5 "@v.COPY.$vb" 0.5] {
        foreach {copy code} $copies {
            lappend lines "alter [string map [list COPY $copy] $drive]\[acmag\] = $value"
        }
    }
    lappend lines "ac dec 10 1k 10g"
    foreach {copy code} $copies {
        lappend lines "let tv_code$code = [string map [list COPY $copy] $voltage_ratio]"
    }
    lappend lines {set voltage_plot = $curplot}
    foreach {drive value} [list "@v.COPY.$va" 0 "@v.COPY.$vb" 0 "@i.COPY.$ia" 0.5 "@i.COPY.$ib" 0.5] {
        foreach {copy code} $copies {
            lappend lines "alter [string map [list COPY $copy] $drive]\[acmag\] = $value"
        }
    }
    lappend lines "ac dec 10 1k 10g"
    foreach {copy code} $copies {
        lappend lines "let ti = $current_sign / (i(v.$copy.$va) + i(v.$copy.$vb)) - 1"
        lappend lines "let t = (\{\$voltage_plot\}.tv_code$code * ti - 1) / (\{\$voltage_plot\}.tv_code$code + ti + 2)"
        lappend lines "wrdata loop_${name}_code$code.txt real(t) imag(t)"
    }
    foreach drive [list "@i.COPY.$ia" "@i.COPY.$ib"] {
        foreach {copy code} $copies {
            lappend lines "alter [string map [list COPY $copy] $drive]\[acmag\] = 0"
        }
    }
    return $lines
}

# op-amp loop opened at the input pair, common-mode loop at the outputs
proc sweeps {path mode copies} {
    set suffix [expr {$path eq "a" ? "_$mode" : ""}]
    set index [expr {$path eq "a" ? 1 : 2}]
    set output [expr {$path eq "a" ? 1 : 4}]
    return [concat \
        [loop_sweeps $copies opamp$index$suffix [list v${index}a v${index}b i${index}a i${index}b] \
            "-(v(COPY.g${index}a) - v(COPY.g${index}b)) / (v(COPY.i${index}a) - v(COPY.i${index}b))" -1] \
        [loop_sweeps $copies cmfb$index$suffix [list vo${index}a vo${index}b io${index}a io${index}b] \
            "-(v(COPY.y${index}p) + v(COPY.y${index}n)) / (v(COPY.x${output}p) + v(COPY.x${output}n))" 1]]
}

proc write_deck {name title path body} {
    global env root instances
    set channel [open $name.sp w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include loops.sp"
    puts $channel ".include [file join $root benches stability_paths.inc]"
    puts $channel [join $instances($path) \n]
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# decks side by side, one ngspice each, unbuffered so that the echo lines
# stay in order with ngspice's notes
proc run_decks {names} {
    set runs {}
    foreach name $names {
        lappend runs $name [open |[list sh -c "exec stdbuf -o0 -e0 ngspice -b $name.sp > $name.log 2>&1"] r]
    }
    set status {}
    foreach {name pipe} $runs {
        read $pipe
        dict set status $name [catch {close $pipe}]
    }
    return $status
}

set errors {(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|unable to open|mismatched|no such command|undefined parameter|too (few|many) parameters for subcircuit|operating point failed}
proc check_log {name status guess} {
    global errors folder
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    if {$guess ne {} && [catch {loop::without_guesses $log [list $guess]} log]} {
        fail "[file join $folder $name.log]: $log"
    }
    if {$status || [regexp $errors $log]} {
        fail "ngspice failed on $name.sp, see [file join $folder $name.log]"
    }
}

cd $folder

# Operating points: path a's may come from a transient, between the echo
# lines, because in HOLD and RESET that was once the only way to one. RESET
# starts from the INTEGRATE point, which differs only in the reset switches:
# from the guesses alone it found no point at ss_cold with the input
# switches closed, not even by a transient.
set starts {reset integrate}
proc find_points {chained} {
    global modes starts nodesets points folder
    set names {}
    set decks {}
    foreach {path mode settings} $modes {
        set start [expr {[dict exists $starts $mode] ? [dict get $starts $mode] : ""}]
        if {($start ne "") != $chained} {
            continue
        }
        set guess [expr {$start eq "" ? $nodesets($path) : $points($path,$start)}]
        set name guess_${path}_$mode
        set control [list .control "let vsupply = @vdd\[dc\]" {*}$settings]
        if {$path eq "a"} {
            lappend control "echo $mode guess begins" op "echo $mode guess ends"
        } else {
            lappend control op
        }
        lappend control "set filetype=ascii" "write $name.raw" .endc
        write_deck $name "clasp-delta stability, operating point of path $path, $mode" $path \
            "$guess\n[join $control \n]"
        lappend names $name $path $mode
        lappend decks $name
    }
    set status [run_decks $decks]
    foreach {name path mode} $names {
        check_log $name [dict get $status $name] [expr {$path eq "a" ? $mode : ""}]
        if {[catch {
            set channel [open $name.raw r]
            set point [loop::nodesets [read $channel]]
            close $channel
        } message]} {
            fail "[file join $folder $name.raw]: $message"
        }
        set points($path,$mode) $point
    }
}
find_points 0
find_points 1

# sweeps from those points, none of which may need a transient
set names {}
foreach {path mode settings} $modes {
    set name sweep_${path}_$mode
    set control [list .control "set wr_singlescale" "set wr_vecnames" "let vsupply = @vdd\[dc\]" \
        {*}$settings {*}[sweeps $path $mode $copies($path)] .endc]
    write_deck $name "clasp-delta stability, sweeps of path $path, $mode" $path \
        "$points($path,$mode)\n[join $control \n]"
    lappend names $name
}
set status [run_decks $names]
foreach name $names {
    check_log $name [dict get $status $name] {}
}

if {[catch {exec tclsh [file join $root measure report.tcl] stability $folder} figures]} {
    fail $figures
}
puts $figures
