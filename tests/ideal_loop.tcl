# Ideal normalised loop of the plan (pulse-invariant NTF (1 - z^-1)^2 with a
# half-period excess loop delay), written as the modulator benches write
# their waveforms: x1 in volts at 0.16 V a unit, inverting, Rin C1 = 6.25 T.
# Option -rc sets another Rin C1, as at a code away from nominal, which
# scales x1 in volts.

proc ideal_loop {path u args} {
    set options [dict merge {-cycles 386 -steps 64 -vdd 1.2 -k0 0.875 -period 78.125e-9 -rc {}} $args]
    dict with options {}
    set period ${-period}
    set dt [expr {$period / ${-steps}}]
    set half [expr {${-steps} / 2}]
    set x1 0.0
    set x2 0.0
    set v -1
    set decision -1
    set volts_per_unit 0.16
    if {${-rc} ne {}} {
        set volts_per_unit [expr {$period / ${-rc}}]
    }

    set channel [open $path w]
    puts $channel " time clk dout vdd x1p x1n up un"
    for {set i 0} {$i <= ${-cycles} * ${-steps}} {incr i} {
        set phase [expr {$i % ${-steps}}]
        # rising edge at half a period: decide; falling edge: DAC follows
        if {$phase == $half} {
            set decision [expr {$x2 - ${-k0} * $v >= 0 ? 1 : -1}]
        } elseif {$phase == 0 && $i > 0} {
            set v $decision
        }
        set t [expr {$i * $dt}]
        set clk [expr {$phase >= $half ? ${-vdd} : 0.0}]
        set dout [expr {$v > 0 ? ${-vdd} : 0.0}]
        set x1_volts [expr {-$volts_per_unit * $x1}]
        puts $channel [format "%.9e %.6f %.6f %.6f %.9e %.9e %.9e %.9e" $t $clk $dout ${-vdd} \
            [expr {0.6 + 0.5 * $x1_volts}] [expr {0.6 - 0.5 * $x1_volts}] \
            [expr {0.6 + 0.5 * $u}] [expr {0.6 - 0.5 * $u}]]

        # exact step with the DAC level held
        set step [expr {double($dt) / $period}]
        set x2 [expr {$x2 + $x1 * $step + 0.5 * ($u - $v) * $step * $step - 2.0 * $v * $step}]
        set x1 [expr {$x1 + ($u - $v) * $step}]
    }
    close $channel
}
