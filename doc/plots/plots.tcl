# Draws the datasheet's plots with gnuplot from the run folders of a signoff
# run, for example build/signoff/clasp_delta/spec after `signoff run`:
#   tclsh doc/plots/plots.tcl ?-out folder? runs ?spectrum|trim_rc|modulator|loop ...?
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set plots {spectrum trim_rc modulator loop}
set out [file join $root doc plots]
set work [file join $root build plots]

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

if {[lindex $argv 0] eq "-out"} {
    set out [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {![llength $argv]} {
    fail "usage: tclsh doc/plots/plots.tcl ?-out folder? runs ?[join $plots |] ...?"
}
set runs [lindex $argv 0]
set chosen [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : $plots}]
foreach plot $chosen {
    if {$plot ni $plots} {
        fail "no plot $plot; there are: $plots"
    }
}
if {![file isdirectory $runs]} {
    fail "$runs is not a run folder"
}
file mkdir $out $work

proc need {args} {
    set path [file join $::runs {*}$args]
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    return $path
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << "set terminal pngcairo size 720,420 font ',10'\n$script" 2>@1} message]} {
        fail "gnuplot: $message"
    }
}

# column numbers of a wrdata table with vector names, checked against its first data line
proc columns {path names} {
    set channel [open $path r]
    gets $channel header
    gets $channel first
    close $channel
    set found [regexp -all -inline {\S+} $header]
    if {[llength [regexp -all -inline {\S+} $first]] != [llength $found]} {
        fail "$path: the first data line does not match its header"
    }
    lmap name $names {
        set index [lsearch -exact $found $name]
        if {$index < 0} {
            fail "$path has no column $name"
        }
        expr {$index + 1}
    }
}

# spectrum of the model at tt
proc spectrum {} {
    set png [file join $::out model_spectrum_tt.png]
    set path [need model_sndr tt spectrum.csv]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "frequency_hz,power_dbfs"} {
        fail "$path: line 1 is not the header frequency_hz,power_dbfs"
    }
    set data [file join $::work model_spectrum_tt.txt]
    set channel [open $data w]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [split $line ,] frequency power
        if {[llength [split $line ,]] != 2 || ![string is double -strict $frequency] || ![string is double -strict $power]} {
            fail "$path: line $number is garbled: $line"
        }
        # the DC bin has no place on a log axis
        if {$frequency > 0} {
            puts $channel "$frequency $power"
        }
    }
    close $channel
    if {$number < 3} {
        fail "$path holds no spectrum"
    }
    gnuplot "
set output '$png'
set logscale x
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'power (dBFS)'
set grid
set arrow from 100e3, graph 0 to 100e3, graph 1 nohead dashtype 2
plot '$data' using 1:2 with lines notitle
"
    return $png
}

# RC against code at each corner, from the trim bench's AC analyses
proc trim_rc {} {
    set png [file join $::out trim_rc.png]
    set data [file join $::work trim_rc.txt]
    set channel [open $data w]
    foreach corner {ss_cold tt ff_hot} {
        set log [need trim $corner ac.log]
        set source [open $log r]
        set text [read $source]
        close $source
        puts $channel "# $corner"
        for {set code 0} {$code < 32} {incr code} {
            if {![regexp -line "^rc_code$code\\s*=\\s*(\\S+)" $text -> rc] || ![string is double -strict $rc]} {
                fail "$log has no rc_code$code"
            }
            puts $channel "$code [expr {$rc * 1e9}]"
        }
        puts $channel "\n"
    }
    close $channel
    gnuplot "
set output '$png'
set xlabel 'code'
set xrange \[0:31\]
set ylabel 'Rin C1 (ns)'
set key top left
set grid
set arrow from 0,488.28 to 31,488.28 nohead dashtype 2
plot '$data' index 0 using 1:2 with linespoints title 'ss\\_cold', \\
     '' index 1 using 1:2 with linespoints title 'tt', \\
     '' index 2 using 1:2 with linespoints title 'ff\\_hot'
"
    return $png
}

# states and bitstream at +0.25 FS, 25 cycles after settling
proc modulator {} {
    set png [file join $::out modulator_tt.png]
    set table [need mod_dc tt modulator modulator.txt]
    lassign [columns $table {time x1p x1n x2p x2n dout}] t x1p x1n x2p x2n dout
    gnuplot "
set output '$png'
set xlabel 'time (us)'
set ylabel 'differential state (V)'
set y2label 'DOUT (V)'
set y2tics
set ytics nomirror
set key outside top center horizontal
set xrange \[6:8\]
plot '$table' every ::1 using (\$$t*1e6):(\$$x1p-\$$x1n) with lines title 'x1', \\
     '' every ::1 using (\$$t*1e6):(\$$x2p-\$$x2n) with lines title 'x2', \\
     '' every ::1 using (\$$t*1e6):$dout axes x1y2 with lines title 'DOUT'
"
    return $png
}

# loop gain of op-amp 1 in run mode at both ends of the code range
proc loop {} {
    set png [file join $::out loop_opamp1_tt.png]
    set plot {}
    foreach code {0 31} color {1 2} {
        set table [need stability tt loop_opamp1_run_code$code.txt]
        lassign [columns $table {frequency real(t) imag(t)}] f re im
        lappend plot "'$table' every ::1 using $f:(20*log10(sqrt(\$$re**2+\$$im**2))) with lines linecolor $color title '|t|, code $code'" \
            "'$table' every ::1 using $f:(atan2(\$$im,\$$re)*180/pi) axes x1y2 with lines linecolor $color dashtype 2 title 'phase, code $code'"
    }
    gnuplot "
set output '$png'
set logscale x
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set xrange \[1e3:1e10\]
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set y2tics
set ytics nomirror
set grid
plot [join $plot {, }]
"
    return $png
}

foreach plot $chosen {
    puts "wrote [$plot]"
}
