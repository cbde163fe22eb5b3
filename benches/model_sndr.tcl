# SNDR of the real-number model at the bench's corner, run by signoff as a
# command: the trim search on int1, the block simulations at the chosen code,
# then the model with a -6 dBFS tone near 20 kHz. The spectrum goes to
# $SIGNOFF_DIR/spectrum.csv.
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

# The tone sits on FFT bin 51 of 2^15 (19.92 kHz), so that the window
# holds all of its power in the signal bins.
set samples 32768
set settle 512
set tone_hz [expr {51 * 12.8e6 / $samples}]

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

if {[catch {
    set blocks [model::blocks $code [file join $folder blocks]]
    lassign [model::run [file join $folder blocks blocks.txt] [file join $folder model] \
        [dict create vin_amplitude 0.5 vin_frequency $tone_hz cycles [expr {$settle + $samples}] steps 128 seed 1] 100.0] bits seconds
    set result [sndr::analyse [sndr::read_samples $bits $settle $samples]]
    sndr::write_spectrum [file join $folder spectrum.csv] $result
} message]} {
    fail $message
}
dict for {name value} $blocks {
    if {$name ne "code"} {
        puts [format "%s = %.6g" $name $value]
    }
}
puts [format "model_s = %.3g" $seconds]
puts [format "signal_dbfs = %.4f" [dict get $result signal_dbfs]]
puts [format "sndr_db = %.4f" [dict get $result sndr_db]]
