package require json

namespace eval seq_flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
}

proc seq_flow::read_text {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# "slack CORNER setup|hold VALUE" lines of flow/timing.tcl, each corner and check exactly once
proc seq_flow::slacks {text} {
    variable corners
    set slack [dict create]
    foreach line [split $text \n] {
        if {![regexp {^slack (\S+) (\S+) (.*)$} $line -> corner check value]} {
            continue
        }
        if {$corner ni $corners || $check ni {setup hold}} {
            error "unexpected line: $line"
        }
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "unparsed slack in: $line"
        }
        if {[dict exists $slack $check $corner]} {
            error "$check slack at the $corner corner printed twice"
        }
        dict set slack $check $corner $value
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $slack $check $corner]} {
                error "no $check slack at the $corner corner"
            }
        }
    }
    return $slack
}

proc seq_flow::worst {slack check} {
    return [tcl::mathfunc::min {*}[dict values [dict get $slack $check]]]
}

# detailed routing's own count of violations, and nets that break the antenna rule
proc seq_flow::violations {text} {
    if {[catch {json::json2dict $text} route]} {
        error "unparsed routing metrics: $route"
    }
    set counts [dict create]
    foreach {name key} {route_violations detailedroute__route__drc_errors
                        antenna_nets detailedroute__antenna__violating__nets} {
        if {![dict exists $route $key] || ![string is integer -strict [dict get $route $key]]
                || [dict get $route $key] < 0} {
            error "no count $key in the routing metrics"
        }
        dict set counts $name [dict get $route $key]
    }
    return $counts
}

proc seq_flow::report {slack counts} {
    variable corners
    set lines {}
    foreach check {setup hold} {
        foreach corner $corners {
            lappend lines [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $slack $check $corner]]
        }
        lappend lines [format "%s_slack_ns = %.4f" $check [worst $slack $check]]
    }
    dict for {name value} $counts {
        lappend lines "$name = $value"
    }
    return $lines
}

proc seq_flow::main {} {
    variable root
    global env

    # run folder
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
    } else {
        set work [file join $root build flow]
    }
    if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not hold the OpenROAD flow"
    }
    file delete -force $work
    file mkdir $work
    cd $work

    # stock flow to the final layout
    # A make above this script would pass its jobserver and flags down, so they are dropped.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }
    if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
            SEQ_ROOT=$root NUM_CORES=2 >& $work/flow.log}]} {
        puts stderr [join [lrange [split [read_text $work/flow.log] \n] end-30 end] \n]
        error "flow failed, see $work/flow.log"
    }
    set results $work/results/ihp-sg13g2/trim_seq/base
    set logs $work/logs/ihp-sg13g2/trim_seq/base

    set counts [violations [read_text $logs/5_2_route.json]]

    # slack at each corner, on the extracted final layout
    foreach file {6_final.odb 6_final.spef} {
        if {![file exists $results/$file]} {
            error "missing $results/$file"
        }
    }
    set env(SEQ_RESULTS) $results
    set env(SEQ_ROOT) $root
    if {[catch {exec openroad -no_init -exit $root/flow/timing.tcl >& $work/timing.log}]} {
        puts stderr [read_text $work/timing.log]
        error "timing failed, see $work/timing.log"
    }
    set slack [slacks [read_text $work/timing.log]]

    puts [join [report $slack $counts] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch seq_flow::main message]} {
        puts stderr "seq_flow: $message"
        exit 1
    }
}
