# Steps that the command benches share to run the real-number model: the
# block simulations at a code, the model itself, and the mean of its bits.
# Each raises an error with a message that a bench can print.
source [file join [file dirname [file dirname [file normalize [info script]]]] measure modulator.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Block simulations at the code, in folder. Returns their figures as a dict
# and leaves them in folder/blocks.txt for the model.
proc model::blocks {code folder} {
    variable root
    file mkdir $folder
    if {[catch {exec tclsh [file join $root model blocks.tcl] $code $folder 2>@1} output]} {
        error "block simulations failed: $output"
    }
    set figures [dict create]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
            lappend lines $line
        }
    }
    if {![dict exists $figures r_in1_ohm] || ![dict exists $figures t_dac2_s] || ![dict exists $figures t_leg2_s]} {
        error "block simulations printed no parameters: $output"
    }
    set channel [open [file join $folder blocks.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $figures
}

# Compiles and runs the model with the parameters in params; settings are
# plusargs without the plus (vin_dc, vin_amplitude, vin_frequency, cycles,
# steps, seed, states), and source_ohm is the input source's resistance a
# side. Returns the path of the bits, the run time in seconds and the clocks
# that each state spent on a rail.
proc model::run {params folder settings {source_ohm 0.0}} {
    return [model::collect [model::launch $params $folder $settings $source_ohm]]
}

# launch and collect split a run, so that a bench can keep several of them
# running on idle cores at once
proc model::launch {params folder settings {source_ohm 0.0}} {
    variable root
    file mkdir $folder
    set image [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $image [file join $root model clasp_delta.sv] 2>@1} output]} {
        error "iverilog failed: $output"
    }

    # the input source resistance adds to Rin
    set bench [file join $folder params.txt]
    set channel [open $params]
    set text [read $channel]
    close $channel
    if {![regexp -line {^r_in1_ohm = (\S+)$} $text -> r_in1]} {
        error "$params has no r_in1_ohm"
    }
    regsub -line {^r_in1_ohm = .*$} $text "r_in1_ohm = [expr {$r_in1 + $source_ohm}]" text
    set channel [open $bench w]
    puts -nonewline $channel $text
    close $channel

    set bits [file join $folder bits.txt]
    set arguments [list +params=$bench +out=$bits]
    dict for {name value} $settings {
        lappend arguments +$name=$value
    }
    set start [clock milliseconds]
    set pipe [open |[list vvp -n $image {*}$arguments 2>@1] r]
    return [list $pipe $bits $start]
}

proc model::collect {launched} {
    lassign $launched pipe bits start
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        error "the model failed: $output $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set counts [dict create]
    foreach name {x1_rail_clocks x2_rail_clocks} {
        if {![regexp -line "^$name = (\\d+)\$" $output -> count]} {
            error "the model printed no $name: $output"
        }
        dict set counts $name $count
    }
    return [list $bits $seconds $counts]
}

# Rin C1 of a parameter file, the model's own time constant for the x1
# correction of its mean
proc model::rc {params} {
    set channel [open $params]
    set text [read $channel]
    close $channel
    foreach name {r_in1_ohm c1_f} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value($name)] || ![string is double -strict $value($name)]} {
            error "$params has no $name"
        }
    }
    return [expr {$value(r_in1_ohm) * $value(c1_f)}]
}

# Mean of the model's bits over the window of measure/modulator.tcl: the 320
# bits after 64 cycles, corrected by the change of x1 between the reads an
# eighth of a clock into the first pulse of the window and the first after it,
# with the model's Rin C1 (rc). Line k of the bits holds decision k and x1 read
# in its pulse.
proc model::mean {bits rc {settle 64} {count 320} {period 78.125e-9}} {
    set channel [open $bits]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < $settle + $count + 1} {
        error "$bits holds [llength $lines] decisions, fewer than [expr {$settle + $count + 1}]"
    }
    set sum 0
    for {set k $settle} {$k < $settle + $count} {incr k} {
        set bit [lindex $lines $k 0]
        if {$bit ni {1 -1}} {
            error "$bits line [expr {$k + 1}] holds '[lindex $lines $k]'"
        }
        incr sum $bit
    }
    set x1_start [lindex $lines $settle 1]
    set x1_end [lindex $lines [expr {$settle + $count}] 1]
    set correction [expr {($x1_start - $x1_end) * $rc / ($count * $period * $modulator::full_scale)}]
    return [expr {double($sum) / $count + $correction}]
}
