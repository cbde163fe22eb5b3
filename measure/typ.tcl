# The bitstream mean against the input, from one modulator run folder
source [file join [file dirname [info script]] modulator.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: typ.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
if {[catch {modulator::mean [waveform::read [file join $folder modulator.txt]] -rc [modulator::read_rc $folder]} result]} {
    puts stderr "typ.tcl: $result"
    exit 1
}
puts [format "input %+.5f FS, bitstream mean %+.5f FS (bits alone %+.5f), error %+.3f %% FS" \
    [dict get $result input] [dict get $result mean] [dict get $result bit_mean] \
    [expr {100.0 * [dict get $result error]}]]
