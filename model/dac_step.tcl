# The DAC legs' own delay, as model/blocks.tcl measures it: an integrator in
# its hold has its DAC turned over by ideal gate steps, and the ramp of its
# output is compared with that of the model's integrator with the same
# figures. What is left is the delay of the switches and of the resistors
# with their wiring, which the model adds to the driver delay.
namespace eval dac_step {}

# Time after t_step at which the straight line fitted to the samples from t0
# to t1 returns to the level at t_step
proc dac_step::intercept {times values t_step t0 t1} {
    set level {}
    set window_times {}
    set window_values {}
    foreach t $times value $values {
        if {![string is double -strict $t] || ![string is double -strict $value]} {
            error "a step sample is no number: '$t' '$value'"
        }
        if {$t <= $t_step} {
            set level $value
        }
        if {$t >= $t0 && $t <= $t1} {
            lappend window_times $t
            lappend window_values $value
        }
    }
    if {$level eq {}} {
        error "no sample at or before the step at [format %.4g $t_step] s"
    }
    set count [llength $window_times]
    if {$count < 3} {
        error "[llength $times] samples hold $count from [format %.4g $t0] s to [format %.4g $t1] s"
    }

    # least squares about the window's means
    set mean_t [expr {[tcl::mathop::+ {*}$window_times] / $count}]
    set mean_v [expr {[tcl::mathop::+ {*}$window_values] / $count}]
    set tt 0.0
    set tv 0.0
    foreach t $window_times value $window_values {
        set tt [expr {$tt + ($t - $mean_t) ** 2}]
        set tv [expr {$tv + ($t - $mean_t) * ($value - $mean_v)}]
    }
    set slope [expr {$tv / $tt}]
    if {abs($slope) * ($t1 - $t0) < 1e-6} {
        error "the output does not ramp from [format %.4g $t0] s to [format %.4g $t1] s"
    }
    return [expr {$mean_t + ($level - $mean_v) / $slope - $t_step}]
}

# Output of the model's integrator index (1 or 2) with the figures of
# model/blocks.tcl, at rest at x0 until the input current changes by
# delta_i at t_step, stepped as in model/clasp_delta.sv. Returns the times
# and the outputs.
proc dac_step::response {figures index x0 delta_i t_step t_end {h 5e-12}} {
    foreach {name key} [list r_in r_in${index}_ohm r_dac_high r_dac${index}_high_ohm r_dac_low r_dac${index}_low_ohm \
            c c${index}_f a a${index}_db gbw gbw${index}_hz vos vos${index}_v] {
        if {![dict exists $figures $key]} {
            error "no $key for the step of int$index"
        }
        set value($name) [dict get $figures $key]
    }
    set pi 3.141592653589793
    set gain [expr {pow(10.0, $value(a) / 20.0)}]
    set tau [expr {$gain / (2.0 * $pi * $value(gbw))}]
    set capacitance $value(c)
    set vos $value(vos)
    set conductance [expr {1.0 / $value(r_in) + 0.5 * (1.0 / $value(r_dac_high) + 1.0 / $value(r_dac_low))}]
    set scale [expr {1.0 + $h * $conductance / $capacitance + $h * $gain / ($tau + $h)}]

    set x $x0
    set g [expr {$vos - $x0 / $gain}]
    set rest [expr {$conductance * $g}]
    set times {}
    set outputs {}
    set steps [expr {int(round($t_end / $h))}]
    for {set k 1} {$k <= $steps} {incr k} {
        set t [expr {$k * $h}]
        set current [expr {$t > $t_step ? $rest + $delta_i : $rest}]
        set g [expr {($g - $x + $h * $current / $capacitance + ($tau * $x + $h * $gain * $vos) / ($tau + $h)) / $scale}]
        set x [expr {($tau * $x - $h * $gain * ($g - $vos)) / ($tau + $h)}]
        lappend times $t
        lappend outputs $x
    }
    return [list $times $outputs]
}

# differential DAC current change when side A goes from VREFP to VREFN and
# side B the other way
proc dac_step::current {figures index vrefp vrefn} {
    set vcm [expr {0.5 * ($vrefp + $vrefn)}]
    set high [dict get $figures r_dac${index}_high_ohm]
    set low [dict get $figures r_dac${index}_low_ohm]
    return [expr {-2.0 * (($vrefp - $vcm) / $high - ($vrefn - $vcm) / $low)}]
}
