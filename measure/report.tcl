# Figures of a bench run, printed as "name = value" lines. Reads the tables
# that the deck wrote into its run folder ($SIGNOFF_DIR, or the folder given).
source [file join [file dirname [info script]] modulator.tcl]
source [file join [file dirname [info script]] loop.tcl]
source [file join [file dirname [info script]] states.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc run_folder {argv} {
    if {[llength $argv] > 1} {
        return [lindex $argv 1]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "no run folder: give one or set SIGNOFF_DIR"
    }
    return $::env(SIGNOFF_DIR)
}

set supplies {{vdd ivdd} {vrefp ivrefp} {vrefn ivrefn} {vbias ibias}}

proc report_modulator {folder} {
    set wave [waveform::read [file join $folder modulator.txt]]
    set result [modulator::mean $wave -rc [modulator::read_rc $folder]]
    set t0 [dict get $result start]
    set t1 [dict get $result end]
    figure mean_fs [dict get $result mean]
    figure input_fs [dict get $result input]
    figure mean_error_pct_fs [expr {100.0 * [dict get $result error]}]
    figure rail_margin_mv [expr {1000.0 * [modulator::rail_margin $wave $t0 $t1]}]
    dict for {name value} [states::wave $wave] {
        figure $name $value
    }
    set names [dict keys $wave]
    if {"ivdd" in $names} {
        figure power_mw [expr {1000.0 * [modulator::power $wave $t0 $t1 $::supplies]}]
    }
}

proc report_offset {folder} {
    set wave [waveform::read [file join $folder modulator.txt]]
    set result [modulator::mean $wave -rc [modulator::read_rc $folder]]
    # input-referred offset: the mean at zero input, 1 V full scale
    figure offset_mv [expr {1000.0 * ([dict get $result mean] - [dict get $result input])}]
}

proc report_startup {folder} {
    set wave [waveform::read [file join $folder startup.txt]]
    figure settle_cycles [modulator::settle_cycles $wave]
    figure reference_settle_cycles [modulator::reference_cycles $wave]
}

# x1 is read five clocks into HOLD, as the trim procedure reads ATP - ATN
proc report_trim_sequence {folder} {
    set wave [waveform::read [file join $folder trim_sequence.txt]]
    set period [dict get [modulator::edges $wave] period]
    lassign [modulator::hold_window $wave] start end
    figure hold_clocks [expr {($end - $start) / $period}]
    figure held_x1_v [modulator::x1 $wave [expr {$start + 5 * $period}]]
    figure hold_x1_margin_mv [expr {1000.0 * [modulator::rail_margin $wave $start $end {x1p x1n}]}]
    figure hold_x2_margin_mv [expr {1000.0 * [modulator::rail_margin $wave $start $end {x2p x2n}]}]
    set result [modulator::mean $wave -from $end -settle 64 -count 128 -rc [modulator::read_rc $folder]]
    figure return_mean_fs [dict get $result mean]
    figure return_mean_error_pct_fs [expr {100.0 * [dict get $result error]}]
}

# op-amp 1 in every mode and both op-amps at both ends of the code range;
# each locked figure is the worst of its cases
proc report_stability {folder} {
    # An AC sweep about a point that ngspice found only by a transient is not
    # about the DC point: the 1 GH holds have not settled in its few
    # microseconds. Path a's operating points may come from one, between the
    # echo lines of their mode, because the sweeps then find the DC point
    # from them.
    foreach {name guess} {guess_a_run run guess_a_integrate integrate guess_a_hold hold
            guess_a_reset reset guess_b_run {} sweep_a_run {} sweep_a_integrate {}
            sweep_a_hold {} sweep_a_reset {} sweep_b_run {}} {
        set log [file join $folder $name.log]
        if {![file exists $log]} {
            error "$log is missing"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {$guess ne {} && [catch {loop::without_guesses $text [list $guess]} text]} {
            error "$log: $text"
        }
        if {[regexp -nocase {transient op started} $text]} {
            error "ngspice found an operating point only by a transient (see $log), so the loop gains after it are not about the DC point"
        }
    }
    set groups {
        opamp1 {opamp1_run opamp1_integrate opamp1_hold opamp1_reset}
        cmfb1 {cmfb1_run cmfb1_integrate cmfb1_hold cmfb1_reset}
        opamp2 {opamp2}
        cmfb2 {cmfb2}
    }
    foreach {figure_name cases} $groups {
        set worst {}
        foreach case $cases {
            foreach code {0 31} {
                set name ${case}_code$code
                set result [loop::margin {*}[loop::read [file join $folder loop_$name.txt]]]
                set margin [dict get $result margin]
                figure unity_${name}_mhz [expr {[dict get $result unity] / 1e6}]
                figure gain_${name}_db [dict get $result gain_db]
                figure pm_${name}_deg $margin
                if {$worst eq {} || $margin < $worst} {
                    set worst $margin
                }
            }
        }
        figure pm_${figure_name}_deg $worst
    }
}

set kind [lindex $argv 0]
if {$kind ni {modulator offset startup trim_sequence stability}} {
    puts stderr "usage: report.tcl modulator|offset|startup|trim_sequence|stability ?folder?"
    exit 2
}
if {[catch {report_$kind [run_folder $argv]} message]} {
    puts stderr "report.tcl $kind: $message"
    exit 1
}
