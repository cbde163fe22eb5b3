# SNDR of the real-number model at the bench's corner, run by signoff as a
# command: the trim search on int1, the block simulations at the chosen code,
# then the model with a -6 dBFS tone near 20 kHz on five bins, each with a
# seed of its own. The spectrum of bin 51 goes to $SIGNOFF_DIR/spectrum.csv.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root measure sndr.tcl]

proc fail {message} {
    puts stderr "model_sndr.tcl: $message"
    exit 1
}

set missing [lmap name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {expr {[info exists env($name)] ? [continue] : $name}}]
if {$missing ne {}} {
    fail "not set: $missing"
}
set folder $env(SIGNOFF_DIR)

set channel [open $env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
foreach cell {int1 int2} {
    set source "not stated"
    regexp -line "^\\* $cell, (.*)\$" $netlist -> source
    puts "$cell netlist: $source"
}

# Each tone sits on an FFT bin of 2^15 (bin 51 is 19.92 kHz), so that the
# window holds all of its power in the signal bins. One realisation moves by
# about 0.85 dB rms from bin to bin, so sndr_db is taken from the noise power
# averaged over the runs.
set samples 32768
set settle 512
set tone_bins {49 50 51 52 53}

# trim search on int1 alone, in a folder of its own
set trim_folder [file join $folder trim]
file mkdir $trim_folder
set env(SIGNOFF_DIR) $trim_folder
set status [catch {exec python3 [file join $root trim trim.py] search 2>@ stderr} output]
set env(SIGNOFF_DIR) $folder
if {$status || ![regexp -line {^code = (\d+)$} $output -> code]} {
    fail "trim search failed: $output"
}
puts "code = $code"

set runs {}
set results {}
set seconds 0.0
if {[catch {
    set blocks [model::blocks $code [file join $folder blocks]]
    # the five runs share nothing, so they run side by side
    set seed 0
    set launched {}
    foreach bin $tone_bins {
        incr seed
        set settings [dict create vin_amplitude 0.5 vin_frequency [expr {$bin * 12.8e6 / $samples}] \
            cycles [expr {$settle + $samples}] steps 128 seed $seed]
        lappend launched $bin $seed [model::launch [file join $folder blocks blocks.txt] [file join $folder model bin$bin] $settings 100.0]
    }
    foreach {bin seed run} $launched {
        lassign [model::collect $run] bits run_seconds
        set result [sndr::analyse [sndr::read_samples $bits $settle $samples]]
        if {abs([dict get $result tone_hz] * $samples / 12.8e6 - $bin) > 0.01} {
            error "the tone of bin $bin was found at [dict get $result tone_hz] Hz"
        }
        if {$bin == 51} {
            sndr::write_spectrum [file join $folder spectrum.csv] $result
        }
        lappend runs $bin $seed $result
        lappend results $result
        set seconds [expr {$seconds + $run_seconds}]
    }
    set average [sndr::average $results]
} message]} {
    fail $message
}
dict for {name value} $blocks {
    if {$name ne "code"} {
        puts [format "%s = %.6g" $name $value]
    }
}
puts [format "model_s = %.3g" $seconds]
foreach {bin seed result} $runs {
    puts [format "sndr_bin%d_seed%d_db = %.4f" $bin $seed [dict get $result sndr_db]]
    if {$bin == 51} {
        set signal_dbfs [dict get $result signal_dbfs]
    }
}
puts [format "signal_dbfs = %.4f" $signal_dbfs]
puts "sndr_runs = [llength $results]"
puts [format "sndr_db = %.4f" $average]
