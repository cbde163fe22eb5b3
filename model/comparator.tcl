# The quantizer's summing network and the comparator threshold found by
# stepping x2, as model/blocks.tcl measures them. A network is a dict of
# r_sum_ohm, r_eld_high_ohm, r_eld_low_ohm, vcm, vrefp and vrefn.
namespace eval comparator {}

# summing node differential for x2 and the ELD bit (+1 or -1), with each
# side's leg at its reference through its own switch; a high bit sends side a
# to VREFN
proc comparator::summing {network x2 bit} {
    dict with network {}
    if {$bit > 0} {
        lassign [list $vrefn $r_eld_low_ohm $vrefp $r_eld_high_ohm] eld_a r_a eld_b r_b
    } else {
        lassign [list $vrefp $r_eld_high_ohm $vrefn $r_eld_low_ohm] eld_a r_a eld_b r_b
    }
    set a [expr {(($vcm + 0.5 * $x2) * $r_a + $eld_a * $r_sum_ohm) / ($r_sum_ohm + $r_a)}]
    set b [expr {(($vcm - 0.5 * $x2) * $r_b + $eld_b * $r_sum_ohm) / ($r_sum_ohm + $r_b)}]
    return [expr {$a - $b}]
}

# x2 at which the summing node is zero after the bit
proc comparator::threshold {network bit} {
    set at_zero [summing $network 0.0 $bit]
    return [expr {-$at_zero / ([summing $network 1.0 $bit] - $at_zero)}]
}

# x2 at which the decision after the bit flips, from one sweep of x2 levels
# and the decisions on them; decision k is compared with decision k - 1.
# After a high bit a decision is high only above the threshold, and a low
# decision is always followed by a high one, so the steps below the threshold
# read low at least every other clock. The crossing lies between the highest
# step that failed and the lowest that passed. A low bit mirrors all of this.
proc comparator::crossing {levels bits bit} {
    set failed -Inf
    set passed Inf
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $bits [expr {$k - 1}]] != $bit} {
            continue
        }
        set tested [expr {$bit * [lindex $levels $k]}]
        if {[lindex $bits $k] == $bit} {
            set passed [expr {min($passed, $tested)}]
        } else {
            set failed [expr {max($failed, $tested)}]
        }
    }
    if {$failed == -Inf || $passed == Inf || $failed > $passed} {
        error "no single threshold after a [expr {$bit > 0 ? {high} : {low}}] bit within\
            [format %.4g [lindex $levels 1]] V to [format %.4g [lindex $levels end]] V (decisions $bits)"
    }
    return [expr {0.5 * ($failed + $passed) * $bit}]
}

# Time from the clock edge at which the comparator reads x2, from the
# threshold with x2 held (static) and with x2 moving at slope (V/s) through
# the edge (moving). In the loop x2 falls after a high bit and rises after a
# low one, so the slope's sign is that of -bit. Negative times lie before the
# edge.
proc comparator::decision_time {static moving bit slope} {
    if {![string is double -strict $slope] || $slope <= 0} {
        error "the ramp's slope is $slope, not a positive rate"
    }
    return [expr {($static - $moving) / (-$bit * $slope)}]
}
