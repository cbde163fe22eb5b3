package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure modulator.tcl]
source [file join $root measure loop.tcl]
source [file join $root tests ideal_loop.tcl]

set scratch [makeDirectory measure_scratch]

# Rin C1 of the ideal loop at nominal, 6.25 clocks
set rc_nominal 488.28125e-9

proc write_table {name header rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " $header"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $path
}

# x1 and x2 at given levels on a clocked grid with a toggling DOUT; the
# levels may add VCM, which is 0.6 V otherwise
proc synthetic {name cycles levels {dout_from 0} {dout_stuck -1}} {
    set period 78.125e-9
    set rows {}
    for {set i 0} {$i <= $cycles * 16} {incr i} {
        set t [expr {$i * $period / 16}]
        set phase [expr {$i % 16}]
        set cycle [expr {$i / 16}]
        set clk [expr {$phase >= 8 ? 1.2 : 0.0}]
        if {$dout_stuck >= 0 && $cycle >= $dout_stuck} {
            set dout 0.0
        } else {
            set dout [expr {$cycle % 2 ? 1.2 : 0.0}]
        }
        lassign [concat [apply $levels $cycle] 0.6] x1p x1n x2p x2n vcm
        lappend rows "$t $clk $dout 1.2 $x1p $x1n $x2p $x2n $vcm"
    }
    return [waveform::read [write_table $name "time clk dout vdd x1p x1n x2p x2n vcm" $rows]]
}

test mean-ideal-positive {ideal loop at +3 mV reads +3.000 mV} -body {
    ideal_loop [file join $scratch plus.txt] 0.003
    set result [modulator::mean [waveform::read [file join $scratch plus.txt]] -rc $rc_nominal]
    format %.3f [expr {1000 * [dict get $result mean]}]
} -result 3.000

test mean-ideal-negative {ideal loop at -3 mV reads -3.000 mV} -body {
    ideal_loop [file join $scratch minus.txt] -0.003
    set result [modulator::mean [waveform::read [file join $scratch minus.txt]] -rc $rc_nominal]
    format %.3f [expr {1000 * [dict get $result mean]}]
} -result -3.000

test mean-correction-carries {the x1 correction is the whole answer at 3 mV, so its factor and sign count} -body {
    set result [modulator::mean [waveform::read [file join $scratch plus.txt]] -rc $rc_nominal]
    list [dict get $result bit_mean] [format %.3f [expr {abs(1000 * [dict get $result error])}]]
} -result {0.0 0.000}

test mean-x1-sign {x1 read with the outputs exchanged gives the wrong sign} -body {
    set wave [waveform::read [file join $scratch plus.txt]]
    set p [dict get $wave x1p]
    dict set wave x1p [dict get $wave x1n]
    dict set wave x1n $p
    format %.3f [expr {1000 * [dict get [modulator::mean $wave -rc $rc_nominal] mean]}]
} -result -3.000

test mean-quarter {ideal loop at +0.25 FS reads 0.25 with no error} -body {
    ideal_loop [file join $scratch quarter.txt] 0.25
    set result [modulator::mean [waveform::read [file join $scratch quarter.txt]] -rc $rc_nominal]
    format %.5f [dict get $result error]
} -result 0.00000

test mean-rc-code {at a code 5.6 % above nominal only that code's RC reads 3 mV} -body {
    set rc [expr {1.056 * $rc_nominal}]
    ideal_loop [file join $scratch code.txt] 0.003 -rc $rc
    set wave [waveform::read [file join $scratch code.txt]]
    lmap value [list $rc $rc_nominal] {
        format %.3f [expr {1000 * [dict get [modulator::mean $wave -rc $value] mean]}]
    }
} -result {3.000 2.841}

test mean-no-rc {a mean without the code's RC fails} -body {
    modulator::mean [waveform::read [file join $scratch plus.txt]]
} -returnCodes error -match glob -result {no -rc*}

test mean-garbled-rc {an RC that is no time constant fails} -body {
    list [catch {modulator::mean [waveform::read [file join $scratch plus.txt]] -rc 488n} one] $one \
        [catch {modulator::mean [waveform::read [file join $scratch plus.txt]] -rc -1e-7} two] $two
} -result {1 {-rc 488n is not a time constant in seconds} 1 {-rc -1e-7 is not a time constant in seconds}}

test read-rc {the RC that a bench wrote, a missing file and a garbled one} -body {
    set folder [file join $scratch rc]
    file mkdir $folder
    set missing [catch {modulator::read_rc $folder} message]
    set channel [open [file join $folder rc.txt] w]
    puts $channel "rc_s = 5.156e-07"
    close $channel
    set value [modulator::read_rc $folder]
    set channel [open [file join $folder rc.txt] w]
    puts $channel "rc_s = 5.1x"
    close $channel
    set garbled [catch {modulator::read_rc $folder} second]
    list $missing [string match {*rc.txt is missing*} $message] $value $garbled [string match {*holds no rc_s} $second]
} -result {1 1 5.156e-07 1 1}

test mean-short-run {a run with too few decisions fails} -body {
    ideal_loop [file join $scratch short.txt] 0.003 -cycles 300
    modulator::mean [waveform::read [file join $scratch short.txt]] -rc $rc_nominal
} -returnCodes error -match glob -result {*fewer than 385*}

test waveform-missing {a missing waveform file fails} -body {
    waveform::read [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*missing*}

test waveform-garbled {a value that is no number fails} -body {
    waveform::read [write_table garbled.txt "time clk" {"0 0" "1e-9 nan?" "2e-9 1"}]
} -returnCodes error -match glob -result {*not a number*}

test waveform-short-line {a line with a value missing fails} -body {
    waveform::read [write_table cut.txt "time clk dout" {"0 0 0" "1e-9 1" "2e-9 1 1"}]
} -returnCodes error -match glob -result {*expected 3*}

test waveform-no-header {a table without its names fails} -body {
    waveform::read [write_table bare.txt "0 0" {"1e-9 1" "2e-9 1"}]
} -returnCodes error -match glob -result {*no header*}

test waveform-missing-column {a missing vector fails} -body {
    set wave [waveform::read [write_table few.txt "time clk" {"0 0" "1e-9 1" "2e-9 1"}]]
    modulator::mean $wave -rc $rc_nominal
} -returnCodes error -match glob -result {*no vector*}

test rail-top {x1p close to VDD sets the margin} -body {
    set wave [synthetic top.txt 8 {{cycle} {list 1.1 0.5 0.6 0.6}}]
    format %.3f [modulator::rail_margin $wave 0 5e-7]
} -result 0.100

test rail-bottom {x2n close to VSS sets the margin} -body {
    set wave [synthetic bottom.txt 8 {{cycle} {list 0.8 0.5 0.6 0.07}}]
    format %.3f [modulator::rail_margin $wave 0 5e-7]
} -result 0.070

test rail-both-orders {the smaller of two margins wins in either order} -body {
    set a [synthetic ab.txt 8 {{cycle} {list 1.0 0.5 0.6 0.3}}]
    set b [synthetic ba.txt 8 {{cycle} {list 0.3 0.5 0.6 1.0}}]
    list [format %.3f [modulator::rail_margin $a 0 5e-7]] [format %.3f [modulator::rail_margin $b 0 5e-7]]
} -result {0.200 0.200}

test power-known {1.2 V delivering 0.5 mA and 0.2 V sinking 10 uA} -body {
    set rows {}
    foreach t {0 1e-6 2e-6} {
        lappend rows "$t 1.2 -5e-4 0.2 1e-5"
    }
    set wave [waveform::read [write_table power.txt "time vdd ivdd vrefn ivrefn" $rows]]
    format %.4e [modulator::power $wave 0 2e-6 {{vdd ivdd} {vrefn ivrefn}}]
} -result 5.9800e-04

test power-average {a current that steps halfway averages to its mean} -body {
    set wave [waveform::read [write_table step.txt "time vdd ivdd" {"0 1.0 -1e-3" "1e-6 1.0 -1e-3" "1.000001e-6 1.0 -3e-3" "2e-6 1.0 -3e-3"}]]
    format %.4e [modulator::power $wave 0 2e-6 {{vdd ivdd}}]
} -result 2.0000e-03

test settle-healthy {in range from cycle 20 with DOUT toggling gives 20} -body {
    set wave [synthetic healthy.txt 80 {{cycle} {
        if {$cycle < 20} {return {0.3 0.3 0.3 0.3}}
        return {0.7 0.5 0.65 0.55}}}]
    modulator::settle_cycles $wave
} -result 20

test settle-stuck-low {outputs stuck at 0 V never settle} -body {
    set wave [synthetic stuck.txt 80 {{cycle} {return {0.0 0.0 0.0 0.0}}}]
    modulator::settle_cycles $wave
} -result 80

test settle-stuck-high {second integrator stuck at VDD never settles} -body {
    set wave [synthetic high.txt 80 {{cycle} {return {0.6 0.6 1.2 1.2}}}]
    modulator::settle_cycles $wave
} -result 80

test settle-dead-dout {in range but DOUT stops toggling counts the whole run} -body {
    set wave [synthetic dead.txt 80 {{cycle} {
        if {$cycle < 10} {return {0.3 0.3 0.3 0.3}}
        return {0.6 0.6 0.6 0.6}}} 0 30]
    modulator::settle_cycles $wave
} -result 80

test settle-differential {a differential beyond 0.45 V counts as out of range} -body {
    set wave [synthetic wide.txt 80 {{cycle} {
        if {$cycle < 30} {return {0.85 0.35 0.6 0.6}}
        return {0.7 0.5 0.6 0.6}}}]
    modulator::settle_cycles $wave
} -result 30

test settle-live-vcm {outputs that follow a slow VCM settle when they do, not when VCM does} -body {
    set wave [synthetic follow.txt 80 {{cycle} {
        set vcm [expr {min(0.6, 0.015 * $cycle)}]
        if {$cycle < 5} {return [list [expr {$vcm + 0.3}] [expr {$vcm - 0.3}] $vcm $vcm $vcm]}
        return [list [expr {$vcm + 0.1}] [expr {$vcm - 0.1}] [expr {$vcm + 0.05}] [expr {$vcm - 0.05}] $vcm]}}]
    modulator::settle_cycles $wave
} -result 5

test settle-cm-below-vcm {output common mode 150 mV below VCM never settles} -body {
    set wave [synthetic below.txt 80 {{cycle} {return {0.55 0.35 0.5 0.4 0.6}}}]
    modulator::settle_cycles $wave
} -result 80

test settle-cm-above-vcm {output common mode at 0.6 V against a VCM of 0.4 V never settles} -body {
    set wave [synthetic above.txt 80 {{cycle} {return {0.7 0.5 0.65 0.55 0.4}}}]
    modulator::settle_cycles $wave
} -result 80

test settle-no-vcm {a start-up table without VCM fails} -body {
    set rows {}
    for {set i 0} {$i <= 80 * 16} {incr i} {
        set t [expr {$i * 78.125e-9 / 16}]
        lappend rows "$t [expr {$i % 16 >= 8 ? 1.2 : 0.0}] 0 1.2 0.6 0.6 0.6 0.6"
    }
    modulator::settle_cycles [waveform::read [write_table novcm.txt "time clk dout vdd x1p x1n x2p x2n" $rows]]
} -returnCodes error -match glob -result {*no vector 'vcm'*}

# references that settle exponentially from 0 V with their own time constants
proc references {name cycles tau_p tau_n} {
    set period 78.125e-9
    set rows {}
    for {set i 0} {$i <= $cycles * 16} {incr i} {
        set t [expr {$i * $period / 16}]
        set clk [expr {$i % 16 >= 8 ? 1.2 : 0.0}]
        set vrefp [expr {1.0 * (1 - exp(-$t / $tau_p))}]
        set vrefn [expr {0.2 * (1 - exp(-$t / $tau_n))}]
        lappend rows "$t $clk 1.2 $vrefp $vrefn [expr {0.5 * ($vrefp + $vrefn)}]"
    }
    return [waveform::read [write_table $name "time clk vdd vrefp vrefn vcm" $rows]]
}

test reference-slow-vrefp {VREFP with 1 us reaches 5 mV after 5.28 us, 68 cycles} -body {
    modulator::reference_cycles [references slow_p.txt 120 1e-6 0.2e-6]
} -result 68

test reference-slow-vrefn {VREFN with 1 us reaches 5 mV after 3.69 us, 48 cycles} -body {
    modulator::reference_cycles [references slow_n.txt 120 0.2e-6 1e-6]
} -result 48

test reference-still-moving {references still settling late in the run fail} -body {
    modulator::reference_cycles [references moving.txt 120 3e-6 0.2e-6]
} -returnCodes error -match glob -result {*still move*}

test reference-missing {a table without VREFN fails} -body {
    set wave [references slow_p.txt 120 1e-6 0.2e-6]
    dict unset wave vrefn
    modulator::reference_cycles $wave
} -returnCodes error -match glob -result {*no vector 'vrefn'*}

# HELD and VDD on a clocked grid, HELD high from cycle rise to cycle fall
proc held_table {name cycles rises falls} {
    set period 78.125e-9
    set rows {}
    for {set i 0} {$i <= $cycles * 16} {incr i} {
        set t [expr {$i * $period / 16}]
        set level 0.0
        foreach rise $rises fall $falls {
            if {$i > $rise * 16 && ($fall eq {} || $i < $fall * 16)} {
                set level 1.2
            }
        }
        lappend rows "$t [expr {$i % 16 >= 8 ? 1.2 : 0.0}] 1.2 $level"
    }
    return [waveform::read [write_table $name "time clk vdd held" $rows]]
}

test hold-window {HELD high from cycle 10 to 40 gives that window} -body {
    lassign [modulator::hold_window [held_table hold.txt 60 10 40]] start end
    list [format %.4f [expr {$start / 78.125e-9}]] [format %.4f [expr {$end / 78.125e-9}]]
} -result {10.0312 39.9688}

test hold-window-none {HELD that never rises fails} -body {
    modulator::hold_window [held_table never.txt 60 {} {}]
} -returnCodes error -match glob -result {*rises 0 times*}

test hold-window-twice {two holds in one run fail} -body {
    modulator::hold_window [held_table twice.txt 60 {10 30} {20 40}]
} -returnCodes error -match glob -result {*rises 2 times*}

test hold-window-open {HELD that does not fall fails} -body {
    modulator::hold_window [held_table open.txt 60 10 {}]
} -returnCodes error -match glob -result {*does not fall*}

test hold-margin-x2 {x2 margin over the hold alone: x2n at 0.12 V through it, 0.02 V well outside} -body {
    set period 78.125e-9
    set rows {}
    for {set i 0} {$i <= 60 * 16} {incr i} {
        set t [expr {$i * $period / 16}]
        set held [expr {$i > 160 && $i < 640 ? 1.2 : 0.0}]
        set x2n [expr {$i > 150 && $i < 650 ? 0.12 : 0.02}]
        lappend rows "$t [expr {$i % 16 >= 8 ? 1.2 : 0.0}] 1.2 $held 0.6 0.6 0.9 $x2n"
    }
    set wave [waveform::read [write_table holdx2.txt "time clk vdd held x1p x1n x2p x2n" $rows]]
    lassign [modulator::hold_window $wave] start end
    format %.3f [modulator::rail_margin $wave [expr {$start + 1e-9}] [expr {$end - 1e-9}] {x2p x2n}]
} -result 0.120

test mean-from {a window placed after a given time starts 32 cycles after it} -body {
    ideal_loop [file join $scratch late.txt] 0.25 -cycles 300
    set wave [waveform::read [file join $scratch late.txt]]
    set result [modulator::mean $wave -from [expr {100 * 78.125e-9}] -settle 32 -count 128 -rc $rc_nominal]
    list [format %.3f [expr {[dict get $result start] / 78.125e-9}]] [format %.5f [dict get $result mean]] \
        [format %.3f [expr {([dict get $result end] - [dict get $result start]) / 78.125e-9}]]
} -result {133.117 0.25000 128.000}

test mean-from-late {a window that runs past the end fails} -body {
    set wave [waveform::read [file join $scratch late.txt]]
    modulator::mean $wave -from [expr {200 * 78.125e-9}] -settle 32 -count 128 -rc $rc_nominal
} -returnCodes error -match glob -result {*fewer than 161*}

proc two_pole {name gain p1 p2} {
    set rows {}
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 20.0)}]
        # t = gain / ((1 + j f/p1)(1 + j f/p2))
        set a [expr {$f / $p1}]
        set b [expr {$f / $p2}]
        set re_den [expr {1 - $a * $b}]
        set im_den [expr {$a + $b}]
        set den [expr {$re_den ** 2 + $im_den ** 2}]
        lappend rows [format "%.9e %.9e %.9e" $f [expr {$gain * $re_den / $den}] [expr {-$gain * $im_den / $den}]]
    }
    return [write_table $name "frequency real(t) imag(t)" $rows]
}

test margin-two-pole {two poles, 1000 at 1 kHz and 1 MHz: 51.9 deg at 786 kHz} -body {
    set result [loop::margin {*}[loop::read [two_pole pole.txt 1000 1e3 1e6]]]
    list [format %.1f [dict get $result margin]] [format %.0f [expr {[dict get $result unity] / 1e3}]] \
        [format %.1f [dict get $result gain_db]]
} -result {51.9 786 57.0}

test margin-two-pole-far {second pole at 4 MHz gives 76.4 deg} -body {
    set result [loop::margin {*}[loop::read [two_pole far.txt 1000 1e3 4e6]]]
    format %.1f [dict get $result margin]
} -result 76.4

test margin-positive-feedback {an inverted loop is refused} -body {
    lassign [loop::read [two_pole pole.txt 1000 1e3 1e6]] f re im
    loop::margin $f [lmap x $re {expr {-$x}}] [lmap x $im {expr {-$x}}]
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-no-crossing {a loop that never falls through 1 fails} -body {
    loop::margin {1e3 1e4 1e5} {10 9 8} {0 -1 -2}
} -returnCodes error -match glob -result {*never falls*}

test margin-garbled {a garbled loop file fails} -body {
    loop::read [write_table badloop.txt "frequency real(t) imag(t)" {"1e3 10 0" "1e4 x 0"}]
} -returnCodes error -match glob -result {*not a number*}

test margin-band-pass {an integrator-like loop rising from below 1 takes the margin at its top crossing} -body {
    set rows {}
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 20.0)}]
        # t = j f/fz * gain / ((1 + j f/p1)(1 + j f/p2)), fz = 100 kHz, p1 = 1 kHz
        set a [expr {$f / 1e3}]
        set b [expr {$f / 1e6}]
        set z [expr {$f / 1e5}]
        set re_den [expr {1 - $a * $b}]
        set im_den [expr {$a + $b}]
        set den [expr {$re_den ** 2 + $im_den ** 2}]
        set re [expr {1000 * $re_den / $den}]
        set im [expr {-1000 * $im_den / $den}]
        lappend rows [format "%.9e %.9e %.9e" $f [expr {-$z * $im}] [expr {$z * $re}]]
    }
    set result [loop::margin {*}[loop::read [write_table band.txt "frequency real(t) imag(t)" $rows]]]
    format %.1f [dict get $result margin]
} -result 95.7

# path a's log of its operating point in a mode, with lines between the echo lines
proc guess_log {folder mode args} {
    write_table [file join $folder guess_a_$mode.log] "Note: Dynamic gmin stepping completed" \
        [list "$mode guess begins" {*}$args "$mode guess ends"]
}

# a stability run folder with every case at 76.4 deg, one case at 51.9 deg
proc stability_folder {name worse} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set cases {}
    foreach case {opamp1_run opamp1_integrate opamp1_hold opamp1_reset cmfb1_run cmfb1_integrate
            cmfb1_hold cmfb1_reset opamp2 cmfb2} {
        foreach code {0 31} {
            set file [file join $name loop_${case}_code$code.txt]
            if {"${case}_code$code" eq $worse} {
                two_pole $file 1000 1e3 1e6
            } else {
                two_pole $file 1000 1e3 4e6
            }
        }
    }
    foreach mode {run integrate hold reset} {
        guess_log $name $mode
    }
    foreach log {guess_b_run sweep_a_run sweep_a_integrate sweep_a_hold sweep_a_reset sweep_b_run} {
        write_table [file join $name $log.log] "Note: Dynamic gmin stepping completed" {}
    }
    return $folder
}

proc stability_figures {folder} {
    set output [exec tclsh [file join $::root measure report.tcl] stability $folder]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^pm_(opamp1|opamp2|cmfb1|cmfb2)_deg = (\S+)$} $line -> name value]} {
            lappend figures $name [format %.1f $value]
        }
    }
    return $figures
}

test stability-worst-first {op-amp 1 at code 0 in RESET sets pm_opamp1 alone} -body {
    stability_figures [stability_folder first opamp1_reset_code0]
} -result {opamp1 51.9 cmfb1 76.4 opamp2 76.4 cmfb2 76.4}

test stability-worst-last {op-amp 1 at code 31 in run mode sets pm_opamp1 alone} -body {
    stability_figures [stability_folder last opamp1_run_code31]
} -result {opamp1 51.9 cmfb1 76.4 opamp2 76.4 cmfb2 76.4}

test stability-worst-cmfb1 {the common-mode loop in HOLD sets pm_cmfb1} -body {
    stability_figures [stability_folder hold cmfb1_hold_code31]
} -result {opamp1 76.4 cmfb1 51.9 opamp2 76.4 cmfb2 76.4}

test stability-case-figure {every case is printed} -body {
    set output [exec tclsh [file join $::root measure report.tcl] stability [stability_folder each cmfb2_code0]]
    regexp -line {^pm_cmfb2_code0_deg = (\S+)$} $output -> value
    format %.1f $value
} -result 51.9

test stability-missing {a missing case table fails the report} -body {
    set folder [stability_folder missing none]
    file delete [file join $folder loop_opamp1_hold_code31.txt]
    exec tclsh [file join $::root measure report.tcl] stability $folder
} -returnCodes error -match glob -result {*loop_opamp1_hold_code31.txt is missing*}

test stability-transient-op {an operating point found by a transient fails the report} -body {
    set folder [stability_folder transient none]
    write_table [file join transient sweep_b_run.log] "Warning: source stepping failed" {{Note: Transient op started}}
    exec tclsh [file join $::root measure report.tcl] stability $folder
} -returnCodes error -match glob -result {*only by a transient*sweep_b_run.log*}

test stability-guess-b-transient {path b's operating point may not come from a transient} -body {
    set folder [stability_folder guessb none]
    write_table [file join guessb guess_b_run.log] "Warning: source stepping failed" {{Note: Transient op started}}
    exec tclsh [file join $::root measure report.tcl] stability $folder
} -returnCodes error -match glob -result {*only by a transient*guess_b_run.log*}

test stability-guess-transient {a transient for the HOLD guess is accepted} -body {
    set folder [stability_folder guess none]
    guess_log guess hold {Note: Transient op started} {Note: Transient op finished successfully}
    stability_figures $folder
} -result {opamp1 76.4 cmfb1 76.4 opamp2 76.4 cmfb2 76.4}

test stability-guess-outside {a transient after the echo lines of the RESET guess fails the report} -body {
    set folder [stability_folder outside none]
    write_table [file join outside guess_a_reset.log] "Note: Dynamic gmin stepping completed" \
        {{reset guess begins} {reset guess ends} {Note: Transient op started}}
    exec tclsh [file join $::root measure report.tcl] stability $folder
} -returnCodes error -match glob -result {*only by a transient*guess_a_reset.log*}

test stability-sweep-transient {a transient in the RESET sweeps fails the report} -body {
    set folder [stability_folder sweep none]
    write_table [file join sweep sweep_a_reset.log] "Note: Dynamic gmin stepping completed" \
        {{Note: Transient op started}}
    exec tclsh [file join $::root measure report.tcl] stability $folder
} -returnCodes error -match glob -result {*only by a transient*sweep_a_reset.log*}

test stability-no-guess {a RESET guess log without its echo lines fails the report} -body {
    set folder [stability_folder noguess none]
    write_table [file join noguess guess_a_reset.log] "Note: Dynamic gmin stepping completed" {}
    exec tclsh [file join $::root measure report.tcl] stability $folder
} -returnCodes error -match glob -result {*the reset guess*}

test stability-no-log {a run folder without one of ngspice's logs fails the report} -body {
    set folder [stability_folder nolog none]
    file delete [file join $folder sweep_a_hold.log]
    exec tclsh [file join $::root measure report.tcl] stability $folder
} -returnCodes error -match glob -result {*sweep_a_hold.log is missing*}

# an operating point as ngspice writes it with filetype=ascii
proc raw_point {count rows values} {
    set text "Title: point\nPlotname: Operating Point\nFlags: real\nNo. Variables: $count\nNo. Points: 1\nVariables:\n"
    foreach row $rows {
        append text "\t[join $row \t]\n"
    }
    append text "Values:\n 0"
    foreach value $values {
        append text "\t$value\n"
    }
    return $text
}

test nodesets-voltages {every node voltage becomes a nodeset, currents and model nodes do not} -body {
    loop::nodesets [raw_point 4 {{0 v(vdd) voltage} {1 i(v.xa0.v1a) current} {2 v(n.xa0.xm1.nsg13_lv_nmos#gp) voltage} {3 v(xa0.x1p) voltage}} \
        {1.2 -3.5e-06 0.7 5.981e-01}]
} -result ".nodeset v(vdd)=1.2\n.nodeset v(xa0.x1p)=5.981e-01"

test nodesets-count {a raw file with fewer values than variables fails} -body {
    loop::nodesets [raw_point 3 {{0 v(vdd) voltage} {1 v(a) voltage} {2 v(b) voltage}} {1.2 0.6}]
} -returnCodes error -match glob -result {*2 values for 3 variables*}

test nodesets-garbled {a value that is not a number fails} -body {
    loop::nodesets [raw_point 2 {{0 v(vdd) voltage} {1 v(a) voltage}} {1.2 nan}]
} -returnCodes error -match glob -result {*v(a) has the value nan*}

test nodesets-not-op {a raw file of another analysis fails} -body {
    loop::nodesets [string map {{Operating Point} {AC Analysis}} [raw_point 1 {{0 v(vdd) voltage}} {1.2}]]
} -returnCodes error -match glob -result {*no operating point*}

test nodesets-empty {a raw file without its values fails} -body {
    loop::nodesets "Title: point\nPlotname: Operating Point\nNo. Variables: 1\nVariables:\n\t0\tv(vdd)\tvoltage\n"
} -returnCodes error -match glob -result {*no variable or value section*}

cleanupTests
