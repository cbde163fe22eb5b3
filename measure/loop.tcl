namespace eval loop {}

# Loop gain t = -v(return)/v(injected) from an AC sweep written by
# wrdata with wr_singlescale and wr_vecnames: frequency, real, imaginary.
proc loop::read {path} {
    if {![file exists $path]} {
        error "loop gain file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "loop gain file $path has fewer than two points"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 3 || [string is double -strict [lindex $header 0]]} {
        error "loop gain file $path: expected a header of frequency, real and imaginary parts"
    }
    set frequency {}
    set real {}
    set imaginary {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "loop gain file $path line $number has [llength $values] values, expected 3"
        }
        foreach value $values {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "loop gain file $path line $number holds '$value', not a number"
            }
        }
        lassign $values f re im
        if {[llength $frequency] && $f <= [lindex $frequency end]} {
            error "loop gain file $path: frequency does not rise at line $number"
        }
        lappend frequency $f
        lappend real $re
        lappend imaginary $im
    }
    return [list $frequency $real $imaginary]
}

# Phase margin in degrees, unity-gain frequency and peak gain in dB. An
# integrator's loop gain rises from below 1 at low frequency (its feedback
# factor has a zero at DC), so the margin is taken at every downward
# crossing of 1 and the least is kept. At its peak, a negative-feedback loop
# has a phase within 90 deg of zero.
proc loop::margin {frequency real imaginary} {
    set pi [expr {acos(-1)}]
    set magnitude {}
    set phase {}
    set previous {}
    set offset 0.0
    foreach re $real im $imaginary {
        lappend magnitude [expr {hypot($re, $im)}]
        set angle [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            while {$angle + $offset - $previous > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$angle + $offset - $previous < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set previous [expr {$angle + $offset}]
        lappend phase $previous
    }

    set peak [lindex [lsort -real -decreasing -indices $magnitude] 0]
    if {[lindex $magnitude $peak] <= 1.0} {
        error "loop gain never exceeds 1"
    }
    set peak_phase [lindex $phase $peak]
    set wrapped [expr {$peak_phase - 360.0 * round($peak_phase / 360.0)}]
    if {abs($wrapped) >= 90.0} {
        error "loop gain phase is [format %.1f $peak_phase] deg at its peak, so the loop is not negative feedback there"
    }

    set result {}
    for {set i 1} {$i < [llength $magnitude]} {incr i} {
        set m0 [lindex $magnitude [expr {$i - 1}]]
        set m1 [lindex $magnitude $i]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set l0 [expr {log10([lindex $frequency [expr {$i - 1}]])}]
            set l1 [expr {log10([lindex $frequency $i])}]
            set share [expr {log10($m0) / (log10($m0) - log10($m1))}]
            set unity [expr {10 ** ($l0 + $share * ($l1 - $l0))}]
            set p0 [expr {[lindex $phase [expr {$i - 1}]] - 360.0 * round($peak_phase / 360.0)}]
            set p1 [expr {[lindex $phase $i] - 360.0 * round($peak_phase / 360.0)}]
            set margin [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
            if {$result eq {} || $margin < [dict get $result margin]} {
                set result [dict create margin $margin unity $unity]
            }
        }
    }
    if {$result eq {}} {
        error "loop gain never falls through 1"
    }
    dict set result gain_db [expr {20.0 * log10([lindex $magnitude $peak])}]
    return $result
}

# An ngspice log without the operating points that only guess for the sweeps
# of a mode, each between "MODE guess begins" and "MODE guess ends". Each
# mode's pair must be there once, in order.
proc loop::without_guesses {text modes} {
    foreach mode $modes {
        set begins [regexp -all -line "^$mode guess begins\$" $text]
        set ends [regexp -all -line "^$mode guess ends\$" $text]
        if {$begins != 1 || $ends != 1
                || ![regsub "(?w)^$mode guess begins\$.*^$mode guess ends\$" $text {} text]} {
            error "the log does not hold the $mode guess between its two echo lines once"
        }
    }
    return $text
}

# One .nodeset line for every node voltage of an operating point that ngspice
# wrote as an ASCII raw file, so that a later deck starts from that point.
# The internal nodes of the compact models ("#" in the name) are left out.
proc loop::nodesets {text} {
    if {![regexp -line {^Plotname:\s*Operating Point\s*$} $text]} {
        error "the raw file holds no operating point"
    }
    set first [string first "\nVariables:\n" $text]
    set second [string first "\nValues:\n" $text]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count] || $first < 0 || $second < $first} {
        error "the raw file has no variable or value section"
    }
    set variables [string range $text [expr {$first + 12}] $second]
    set values [string range $text [expr {$second + 9}] end]
    set values [regexp -all -inline {\S+} $values]
    if {[lindex $values 0] ne "0" || [llength $values] != $count + 1} {
        error "the raw file holds [expr {[llength $values] - 1}] values for $count variables"
    }
    set lines {}
    set index 0
    foreach line [split [string trim $variables] \n] value [lrange $values 1 end] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> number name type] || $number != $index} {
            error "unexpected variable line in the raw file: $line"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$name has the value $value in the raw file"
        }
        if {$type eq "voltage" && [string first # $name] < 0} {
            lappend lines ".nodeset $name=$value"
        }
        incr index
    }
    if {$index != $count} {
        error "the raw file lists $index variables, not $count"
    }
    if {$lines eq {}} {
        error "the raw file holds no node voltage"
    }
    return [join $lines \n]
}
