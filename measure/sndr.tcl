# SNDR of a bitstream: Blackman window, FFT, signal in the bins around the
# tone, noise and distortion in the rest of the band above DC.
#
#   tclsh measure/sndr.tcl BITS ?-rate HZ? ?-band HZ? ?-skip N? ?-count N? ?-spectrum PATH?
#
# BITS holds one sample a line in its first column (the model's output).
package require math::fourier

namespace eval sndr {
    variable signal_bins 3
    variable dc_bins 3
}

proc sndr::blackman {n} {
    set pi [expr {acos(-1)}]
    set window {}
    for {set i 0} {$i < $n} {incr i} {
        lappend window [expr {0.42 - 0.5 * cos(2 * $pi * $i / $n) + 0.08 * cos(4 * $pi * $i / $n)}]
    }
    return $window
}

# Power of each bin from 0 to n/2 of the windowed samples, in dB against a
# full-scale sine (amplitude 1) centred on a bin, and the SNDR in the band.
proc sndr::analyse {samples args} {
    variable signal_bins
    variable dc_bins
    set options [dict merge {-rate 12.8e6 -band 100e3} $args]
    set rate [dict get $options -rate]
    set band [dict get $options -band]

    set n [llength $samples]
    if {$n < 1024 || ($n & ($n - 1)) != 0} {
        error "SNDR needs a power of two of at least 1024 samples, not $n"
    }
    foreach sample $samples {
        if {![string is double -strict $sample]} {
            error "sample '$sample' is not a number"
        }
    }
    set window [blackman $n]
    set windowed [lmap sample $samples weight $window {expr {$sample * $weight}}]
    set transform [math::fourier::dft $windowed]

    # a full-scale sine on a bin gives (n mean(w) / 2)^2
    set gain [expr {[tcl::mathop::+ {*}$window] / 2.0}]
    set powers {}
    foreach bin [lrange $transform 0 [expr {$n / 2}]] {
        lassign $bin re im
        lappend powers [expr {($re * $re + $im * $im) / ($gain * $gain)}]
    }

    set resolution [expr {double($rate) / $n}]
    set last [expr {int(floor($band / $resolution))}]
    if {$last <= $dc_bins + 2 * $signal_bins + 1} {
        error "the band of $band Hz holds only $last bins"
    }
    set peak [expr {$dc_bins + 1}]
    for {set k $peak} {$k <= $last} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $peak]} {
            set peak $k
        }
    }
    set first_signal [expr {max($dc_bins + 1, $peak - $signal_bins)}]
    set last_signal [expr {min($last, $peak + $signal_bins)}]
    set signal 0.0
    set noise 0.0
    for {set k [expr {$dc_bins + 1}]} {$k <= $last} {incr k} {
        if {$k >= $first_signal && $k <= $last_signal} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } else {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {$noise <= 0.0 || $signal <= 0.0} {
        error "the band holds no [expr {$signal <= 0.0 ? {signal} : {noise}}]"
    }
    set spectrum {}
    set k 0
    foreach power $powers {
        lappend spectrum [expr {$k * $resolution}] [expr {$power > 0.0 ? 10 * log10($power) : -400.0}]
        incr k
    }
    # the tone's bins hold its power times the window's noise bandwidth in bins
    set bandwidth [expr {$n * [tcl::mathop::+ {*}[lmap weight $window {expr {$weight * $weight}}]] / pow(2 * $gain, 2)}]
    return [dict create sndr_db [expr {10 * log10($signal / $noise)}] \
        signal_dbfs [expr {10 * log10($signal / $bandwidth)}] tone_hz [expr {$peak * $resolution}] \
        signal_power $signal noise_power $noise spectrum $spectrum]
}

# SNDR of several runs from their mean signal and mean in-band noise power,
# so one lucky or unlucky realisation moves it by its share only
proc sndr::average {results} {
    if {[llength $results] == 0} {
        error "no runs to average"
    }
    set signal 0.0
    set noise 0.0
    set run 0
    foreach result $results {
        incr run
        foreach name {signal_power noise_power} {
            if {[catch {dict get $result $name} value] || ![string is double -strict $value] || $value <= 0.0} {
                error "run $run has no positive $name"
            }
        }
        set signal [expr {$signal + [dict get $result signal_power]}]
        set noise [expr {$noise + [dict get $result noise_power]}]
    }
    return [expr {10 * log10($signal / $noise)}]
}

proc sndr::write_spectrum {path result} {
    set channel [open $path w]
    puts $channel "frequency_hz,power_dbfs"
    foreach {frequency power} [dict get $result spectrum] {
        puts $channel [format "%.6g,%.4f" $frequency $power]
    }
    close $channel
}

# first column of every line; blank lines are an error too
proc sndr::read_samples {path {skip 0} {count {}}} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set samples {}
    set number 0
    foreach line $lines {
        incr number
        set value [lindex [regexp -inline {\S+} $line] 0]
        if {![string is double -strict $value]} {
            error "$path line $number holds '$line', not a sample"
        }
        lappend samples $value
    }
    if {$count eq {}} {
        set count [expr {[llength $samples] - $skip}]
    }
    if {$skip + $count > [llength $samples]} {
        error "$path holds [llength $samples] samples, fewer than $skip + $count"
    }
    return [lrange $samples $skip [expr {$skip + $count - 1}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -rate 12.8e6 -band 100e3 -skip 0 -count {} -spectrum {}]
    if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
        puts stderr "usage: sndr.tcl BITS ?-rate HZ? ?-band HZ? ?-skip N? ?-count N? ?-spectrum PATH?"
        exit 2
    }
    foreach {name value} [lrange $argv 1 end] {
        if {![dict exists $options $name]} {
            puts stderr "sndr.tcl: unknown option $name"
            exit 2
        }
        dict set options $name $value
    }
    if {[catch {
        set samples [sndr::read_samples [lindex $argv 0] [dict get $options -skip] [dict get $options -count]]
        set result [sndr::analyse $samples -rate [dict get $options -rate] -band [dict get $options -band]]
        if {[dict get $options -spectrum] ne {}} {
            sndr::write_spectrum [dict get $options -spectrum] $result
        }
    } message]} {
        puts stderr "sndr.tcl: $message"
        exit 1
    }
    puts [format "sndr_db = %.4f" [dict get $result sndr_db]]
    puts [format "signal_dbfs = %.4f" [dict get $result signal_dbfs]]
    puts [format "tone_hz = %.6g" [dict get $result tone_hz]]
}
