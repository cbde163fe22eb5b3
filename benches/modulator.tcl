# Whole-modulator benches, run by signoff as commands: $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST hold the corner, the sample and the cells, and
# $SIGNOFF_DIR is the run folder.
#
#   tclsh benches/modulator.tcl dc|offset|startup|startup_quarter|trim|trim_sequence
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "modulator.tcl: $message"
    exit 1
}

# Rin C1 of int1 at the code from an AC of the netlist in use, for the x1
# correction of the mean. Written into the run folder for the report.
proc int1_rc {code folder} {
    global env root
    set channel [open [file join $folder rc.sp] w]
    puts $channel "clasp-delta Rin C1 of int1 at code $code"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".param code=$code"
    puts $channel ".include [file join $root benches int1_rc.inc]"
    puts $channel ".end"
    close $channel
    set status [catch {exec ngspice -b [file join $folder rc.sp] > [file join $folder rc.log] 2>@1}]
    set channel [open [file join $folder rc.log]]
    set log [read $channel]
    close $channel
    if {$status || [regexp -nocase -line {^\s*error|aborted|interrupted|transient op started|unable to open} $log]
            || ![regexp -line {^rc_s\s*=\s*(\S+)} $log -> rc] || ![string is double -strict $rc] || $rc <= 0} {
        fail "Rin C1 at code $code: ngspice failed, see [file join $folder rc.log]"
    }
    set channel [open [file join $folder rc.txt] w]
    puts $channel "rc_s = $rc"
    close $channel
    return $rc
}

# The model's states and transitions beside those of the transistors, which
# the report printed, and the worst relative difference of the five
proc model_states {states bits figures} {
    global root
    source [file join $root measure states.tcl]
    set transistors [dict create]
    foreach name $states::names {
        if {![regexp -line "^$name = (\\S+)\$" $figures -> value]} {
            error "the report printed no $name"
        }
        dict set transistors $name $value
    }
    set model [states::model $states $bits]
    lassign [states::worst $transistors $model] worst difference
    set lines {}
    dict for {name value} $model {
        lappend lines [format "model_%s = %.6g" $name $value]
    }
    lappend lines "state error worst in $worst" [format "state_error_pct = %.6g" $difference]
    return [join $lines \n]
}

set kind [lindex $argv 0]
# dc and offset run at code 15, the code that the trim chooses at tt on the
# extracted int1, since their rows are at tt.
# The others first trim int1 at their corner, as production does, and run at
# the chosen code. trim_sequence runs at the visited code with the widest
# held pair, with the tester's +Vtest at the input, and TRIM_EN high from
# clock 48 to clock 106.
set settings {
    dc              {vin_fs 0.25   run modulator_run.inc     report modulator     trim 0}
    offset          {vin_fs 0.0    run modulator_run.inc     report offset        trim 0}
    startup         {vin_fs 0.0103 run startup_run.inc       report startup       trim 1}
    startup_quarter {vin_fs 0.2508 run startup_run.inc       report startup       trim 1}
    trim            {vin_fs {}     run modulator_run.inc     report modulator     trim 1}
    trim_sequence   {vin_fs 0.09   run trim_sequence_run.inc report trim_sequence trim 1
                     code widest_held_code trim_rise 48 trim_fall 106}
}
if {![dict exists $settings $kind]} {
    fail "usage: modulator.tcl [join [dict keys $settings] |]"
}
set setting [dict get $settings $kind]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set code 15

source [file join $root benches netlist.tcl]
set netlist [open $env(SIGNOFF_NETLIST)]
set cells [read $netlist]
close $netlist
foreach cell {int1 int2} {
    puts "$cell netlist: [netlist::source $cells $cell]"
}
set vin_fs [dict get $setting vin_fs]

# trim search on int1 alone, in a folder of its own
if {[dict get $setting trim]} {
    set trim_folder [file join $folder trim]
    file mkdir $trim_folder
    set env(SIGNOFF_DIR) $trim_folder
    if {[catch {exec python3 [file join $root trim trim.py] search 2>@ stderr} output]} {
        fail "trim search failed: $output"
    }
    set env(SIGNOFF_DIR) $folder
    set code_figure code
    if {[dict exists $setting code]} {
        set code_figure [dict get $setting code]
    }
    if {![regexp -line "^$code_figure = (\\d+)\\s*\$" $output -> code] || $code > 31} {
        fail "trim search printed no $code_figure"
    }
    puts $output
}

# Round inputs lock the loop into a short pattern and understate the swing,
# so the input sits 0.3 % off the row's value.
if {$kind eq "trim"} {
    if {![info exists env(SIGNOFF_VIN_FS)]} {
        fail "SIGNOFF_VIN_FS is not set"
    }
    set vin_fs [expr {$env(SIGNOFF_VIN_FS) * 1.003}]
}

set run_folder [file join $folder modulator]
file mkdir $run_folder

# signoff replaces $ROOT only in its own decks, so the sequencer's wrapper
# is copied here pointing at RTL compiled into this folder
if {[catch {exec python3 [file join $root trim trim.py] sequencer --dir $run_folder 2>@1} message]} {
    fail "sequencer wrapper: $message"
}

if {[dict get $setting report] in {modulator offset trim_sequence}} {
    puts [format "rc_code_ns = %.6g" [expr {[int1_rc $code $run_folder] * 1e9}]]
}

# A run that stops on "timestep too small" is repeated once with Gear
# integration, which converges where the trapezoidal rule of the
# configuration occasionally does not. The figure attempts says so.
set attempts {{} {.option method=gear}}
set attempt 0
cd $run_folder
foreach options $attempts {
    incr attempt
    set channel [open modulator.sp w]
    puts $channel "clasp-delta modulator, $kind, vin_fs $vin_fs, code $code"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    if {$options ne {}} {
        puts $channel $options
    }
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include trim_seq.sp"
    puts $channel ".include [file join $root cells clasp_delta.sp]"
    puts $channel ".param vin_fs=$vin_fs"
    puts $channel ".param code=$code"
    # a request that never comes lies past the end of the run
    foreach edge {trim_rise trim_fall} clocks {1e7 2e7} {
        if {[dict exists $setting $edge]} {
            set clocks [dict get $setting $edge]
        }
        puts $channel ".param $edge=[expr {$clocks * 78.125e-9}]"
    }
    puts $channel ".include [file join $root benches modulator.inc]"
    puts $channel ".include [file join $root benches [dict get $setting run]]"
    puts $channel ".end"
    close $channel

    # ngspice finds the kit's start-up file through SPICE_USERINIT_DIR,
    # which signoff sets for the command
    set status [catch {exec ngspice -b modulator.sp > modulator.log 2>@1}]
    set channel [open modulator.log r]
    set log [read $channel]
    close $channel
    file copy -force modulator.log modulator.$attempt.log
    if {[regexp -nocase {timestep too small} $log] && $attempt < [llength $attempts]} {
        continue
    }
    if {$status || [regexp -nocase -line {^\s*error|simulation interrupted|aborted|timestep too small|unable to open|mismatched} $log]} {
        fail "ngspice failed, see [file join $run_folder modulator.log]"
    }
    break
}

if {[catch {exec tclsh [file join $root measure report.tcl] [dict get $setting report] $run_folder} figures]} {
    fail $figures
}
puts $figures
puts "attempts = $attempt"

# the real-number model at the same corner, code, input and window
if {$kind eq "trim"} {
    source [file join $root model model.tcl]
    if {![regexp -line {^mean_fs = (\S+)$} $figures -> mean]} {
        fail "the report printed no mean_fs"
    }
    if {[catch {
        set blocks [model::blocks $code [file join $folder blocks]]
        lassign [model::run [file join $folder blocks blocks.txt] [file join $folder model] \
            [dict create vin_dc [expr {$vin_fs * $modulator::full_scale}] cycles 386 steps 128 seed 1 \
            states [file join $folder model states.txt]] 100.0] bits seconds rails
        set model_mean [model::mean $bits [model::rc [file join $folder model params.txt]]]
        set state_lines [model_states [file join $folder model states.txt] $bits $figures]
    } message]} {
        fail $message
    }
    puts [format "blocks_cpu_s = %.3g" [dict get $blocks blocks_cpu_s]]
    puts [format "model_mean_fs = %.6g" $model_mean]
    puts [format "model_error_pct_fs = %.6g" [expr {100.0 * ($model_mean - $mean)}]]
    dict for {name count} $rails {
        puts "model_$name = $count"
    }
    puts $state_lines
}
