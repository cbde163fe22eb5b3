package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure sndr.tcl]

set scratch [makeDirectory sndr_scratch]
set pi [expr {acos(-1)}]

proc tone {n bin amplitude {phase 0.3}} {
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        lappend samples [expr {$amplitude * sin(2 * $::pi * $bin * $i / $n + $phase)}]
    }
    return $samples
}

proc add {args} {
    set total [lindex $args 0]
    foreach samples [lrange $args 1 end] {
        set total [lmap a $total b $samples {expr {$a + $b}}]
    }
    return $total
}

# Box-Muller on a fixed seed
proc gaussian {n sigma seed} {
    expr {srand($seed)}
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set radius [expr {sqrt(-2 * log(1 - rand()))}]
        lappend samples [expr {$sigma * $radius * cos(2 * $::pi * rand())}]
    }
    return $samples
}

proc write_samples {name samples} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    foreach sample $samples {
        puts $channel "$sample 0.0"
    }
    close $channel
    return $path
}

# Over the whole band of 2^14 samples the white noise's estimate has a
# spread of about 0.05 dB. Noise bins: 8192 less DC (4) and the tone (7).
test sndr-tone-in-noise {-6 dBFS tone in white noise reads its SNDR within 0.2 dB} -body {
    set n 16384
    set sigma 0.002
    set samples [add [tone $n 301 0.5] [gaussian $n $sigma 11]]
    set result [sndr::analyse $samples -rate 1.0 -band 0.5]
    set expected [expr {10 * log10(0.125 / ($sigma * $sigma * (8193 - 4 - 7) / 8192.0))}]
    list [expr {abs([dict get $result sndr_db] - $expected) < 0.2}] [format %.2f $expected] \
        [format %.2f [dict get $result signal_dbfs]]
} -result {1 44.95 -6.02}

test sndr-harmonics {two harmonics in the band give their exact power ratio} -body {
    set n 4096
    set samples [add [tone $n 13 0.5] [tone $n 26 0.001 1.1] [tone $n 39 0.002 0.4]]
    set result [sndr::analyse $samples -rate 4096e3 -band 100e3]
    list [format %.3f [dict get $result sndr_db]] [format %.6g [dict get $result tone_hz]]
} -result {46.990 13000}

# a Blackman window puts a bin-centred tone into its bin and two on each
# side, at 0.25/0.42 and 0.04/0.42 of its amplitude
test sndr-window {the spectrum of a bin-centred tone has the Blackman shape} -body {
    set n 4096
    set result [sndr::analyse [tone $n 40 1.0] -rate 4096e3 -band 100e3]
    set spectrum [dict get $result spectrum]
    lmap bin {38 39 40 41 42 43} {format %.2f [lindex $spectrum [expr {2 * $bin + 1}]]}
} -match regexp -result {^-20\.42 -4\.51 0\.00 -4\.51 -20\.42 -[0-9]{3}\.[0-9]{2}$}

test sndr-larger-tone-wins {the larger of two tones is the signal, whichever comes first} -body {
    set n 4096
    set first [sndr::analyse [add [tone $n 20 0.5] [tone $n 60 0.005]] -rate 4096e3 -band 100e3]
    set second [sndr::analyse [add [tone $n 20 0.005] [tone $n 60 0.5]] -rate 4096e3 -band 100e3]
    list [format %.6g [dict get $first tone_hz]] [format %.2f [dict get $first sndr_db]] \
        [format %.6g [dict get $second tone_hz]] [format %.2f [dict get $second sndr_db]]
} -result {20000 40.00 60000 40.00}

test sndr-fft {the library transforms 2^N samples as a DFT would} -body {
    set n 1024
    set samples [add [tone $n 5 1.0] [gaussian $n 0.1 3]]
    set transform [math::fourier::dft $samples]
    set worst 0.0
    foreach bin {0 5 17 511} {
        set re 0.0
        set im 0.0
        set i 0
        foreach sample $samples {
            set re [expr {$re + $sample * cos(2 * $::pi * $bin * $i / $n)}]
            set im [expr {$im - $sample * sin(2 * $::pi * $bin * $i / $n)}]
            incr i
        }
        lassign [lindex $transform $bin] fft_re fft_im
        set worst [expr {max($worst, abs($fft_re - $re), abs($fft_im - $im))}]
    }
    expr {$worst < 1e-9}
} -result 1

test sndr-length {a length that is no power of two is refused, so the FFT path always runs} -body {
    sndr::analyse [tone 3000 13 0.5]
} -returnCodes error -match glob -result {SNDR needs a power of two*}

test sndr-missing-file {a missing bitstream fails} -body {
    sndr::read_samples [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*is missing}

test sndr-garbled-file {a garbled line fails} -body {
    set path [write_samples garbled.txt [tone 1024 13 0.5]]
    set channel [open $path a]
    puts $channel "1 0.2"
    puts $channel "x 0.3"
    close $channel
    sndr::read_samples $path
} -returnCodes error -match glob -result {*line 1026 holds 'x 0.3', not a sample}

test sndr-short-file {a file shorter than the window fails} -body {
    sndr::read_samples [write_samples short.txt [tone 1024 13 0.5]] 128 1024
} -returnCodes error -match glob -result {*holds 1024 samples, fewer than 128 + 1024}

test sndr-command-line {the command prints the SNDR and writes the spectrum} -body {
    set path [write_samples command.txt [add [tone 4096 13 0.5] [tone 4096 26 0.001 1.1] [tone 4096 39 0.002 0.4]]]
    set csv [file join $scratch spectrum.csv]
    set output [exec tclsh [file join $root measure sndr.tcl] $path -rate 4096e3 -spectrum $csv]
    set channel [open $csv]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex [split $output \n] 0] [lindex $lines 0] [llength $lines] [lindex $lines 14]
} -result {{sndr_db = 46.9897} frequency_hz,power_dbfs 2050 13000,-6.0206}

# Bins hold power against a full-scale peak, so a tone of amplitude a sums to
# a^2 times the Blackman window's noise bandwidth of 1.7268 bins.
test sndr-powers {the signal and noise powers behind the SNDR are returned} -body {
    set n 4096
    set result [sndr::analyse [add [tone $n 13 0.5] [tone $n 26 0.001 1.1] [tone $n 39 0.002 0.4]] \
        -rate 4096e3 -band 100e3]
    list [format %.4f [expr {[dict get $result signal_power] / 0.25}]] \
        [format %.4f [expr {[dict get $result noise_power] / 5e-6}]]
} -result {1.7268 1.7268}

# One run with four times the noise of the other: the mean noise is 2.5 times
# the smaller, 3.98 dB below the better run, where the mean of the two SNDRs
# in dB would read 3.01 dB below it.
test sndr-average {the average is taken on noise power, in either order} -body {
    set good [dict create signal_power 0.125 noise_power 1e-8]
    set poor [dict create signal_power 0.125 noise_power 4e-8]
    list [format %.3f [sndr::average [list $good $poor]]] [format %.3f [sndr::average [list $poor $good]]] \
        [format %.3f [sndr::average [list $good]]]
} -result {66.990 66.990 70.969}

test sndr-average-of-tones {the average of analysed runs equals the SNDR of their summed powers} -body {
    set n 4096
    set first [sndr::analyse [add [tone $n 13 0.5] [tone $n 26 0.001 1.1]] -rate 4096e3 -band 100e3]
    set second [sndr::analyse [add [tone $n 14 0.5] [tone $n 39 0.003 0.4]] -rate 4096e3 -band 100e3]
    format %.3f [sndr::average [list $first $second]]
} -result 46.990

test sndr-average-empty {no runs fail} -body {
    sndr::average {}
} -returnCodes error -result {no runs to average}

test sndr-average-missing {a run without its noise power fails} -body {
    sndr::average [list [dict create signal_power 0.125 noise_power 1e-8] [dict create signal_power 0.125]]
} -returnCodes error -result {run 2 has no positive noise_power}

test sndr-average-garbled {a run whose power is no positive number fails} -body {
    set results {}
    foreach value {x1e-8 0.0 -1e-8} {
        lappend results [catch {sndr::average [list [dict create signal_power 0.125 noise_power $value]]} message] $message
    }
    set results
} -result {1 {run 1 has no positive noise_power} 1 {run 1 has no positive noise_power} 1 {run 1 has no positive noise_power}}

# The ideal loop of the plan: very high gain and GBW, no noise or offset,
# c1 = c2 = 1, b = 2, k0 = 0.875. Its SQNR spreads by 0.85 dB rms over tone
# bins 45 to 57, so this holds the model to its figure at bin 51, 70.68 dB.
test sndr-ideal-model {the ideal model reads about 70.9 dB for a -6 dBFS tone at 19.92 kHz} -body {
    set folder [file join $scratch ideal]
    file mkdir $folder
    exec iverilog -g2012 -o [file join $folder model.vvp] [file join $root model clasp_delta.sv]
    exec vvp -n [file join $folder model.vvp] +params=[file join $root tests cases ideal_blocks.txt] \
        +out=[file join $folder bits.txt] +steps=64 +cycles=[expr {32768 + 128}] \
        +vin_amplitude=0.5 +vin_frequency=19921.875
    set result [sndr::analyse [sndr::read_samples [file join $folder bits.txt] 128 32768]]
    list [expr {abs([dict get $result sndr_db] - 70.9) < 0.3}] [format %.1f [dict get $result signal_dbfs]]
} -result {1 -6.0}

cleanupTests
