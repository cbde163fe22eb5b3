package require json

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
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
        SEQ_ROOT=$root NUM_CORES=2 >& $work/flow.log} message]} {
    puts stderr [join [lrange [split [read_text $work/flow.log] \n] end-30 end] \n]
    fail "flow failed, see $work/flow.log"
}

set results $work/results/ihp-sg13g2/trim_seq/base
set logs $work/logs/ihp-sg13g2/trim_seq/base

# violations after detailed routing
set route [json::json2dict [read_text $logs/5_2_route.json]]
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![dict exists $route $key] || ![string is integer -strict [dict get $route $key]]} {
        fail "no $key in $logs/5_2_route.json"
    }
}
set violations [dict get $route detailedroute__route__drc_errors]
set antenna [dict get $route detailedroute__antenna__violating__nets]

# slack at each corner, on the extracted final layout
foreach file {6_final.odb 6_final.spef} {
    read_text $results/$file
}
set env(SEQ_RESULTS) $results
set env(SEQ_ROOT) $root
if {[catch {exec openroad -no_init -exit $root/flow/timing.tcl >& $work/timing.log}]} {
    puts stderr [read_text $work/timing.log]
    fail "timing failed, see $work/timing.log"
}
set slack [dict create]
foreach line [split [read_text $work/timing.log] \n] {
    if {[regexp {^slack (slow|fast) (setup|hold) (\S+)$} $line -> corner check value]} {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            fail "unparsed slack in: $line"
        }
        dict set slack $check $corner $value
    }
}
foreach check {setup hold} {
    foreach corner {slow fast} {
        if {![dict exists $slack $check $corner]} {
            fail "no $check slack at the $corner corner in $work/timing.log"
        }
        puts [format "${check}_slack_${corner}_ns = %.4f" [dict get $slack $check $corner]]
    }
    set worst [expr {min([dict get $slack $check slow], [dict get $slack $check fast])}]
    puts [format "${check}_slack_ns = %.4f" $worst]
}
puts "route_violations = $violations"
puts "antenna_nets = $antenna"
