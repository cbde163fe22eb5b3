package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow seq_flow.tcl]

set timing "OpenROAD 26Q2
slack slow setup 60.8226
slack slow hold 0.5206
slack fast setup 61.6798
slack fast hold 0.0981
"

test slack-worst-by-check {setup is worst at slow and hold at fast} -body {
    set slack [seq_flow::slacks $timing]
    list [seq_flow::worst $slack setup] [seq_flow::worst $slack hold]
} -result {60.8226 0.0981}

test slack-worst-either-order {the worst is found whichever corner holds it} -body {
    set swapped [string map {{slow setup 60.8226} {slow setup 61.6798} {fast setup 61.6798} {fast setup 60.8226}
                             {slow hold 0.5206} {slow hold -0.0981} {fast hold 0.0981} {fast hold 0.5206}} $timing]
    set slack [seq_flow::slacks $swapped]
    list [seq_flow::worst $slack setup] [dict get $slack setup fast] [seq_flow::worst $slack hold]
} -result {60.8226 60.8226 -0.0981}

test slack-report {each corner is printed under its own name, then the worst} -body {
    seq_flow::report [seq_flow::slacks $timing] {route_violations 0 antenna_nets 0}
} -result {{setup_slack_slow_ns = 60.8226} {setup_slack_fast_ns = 61.6798} {setup_slack_ns = 60.8226} {hold_slack_slow_ns = 0.5206} {hold_slack_fast_ns = 0.0981} {hold_slack_ns = 0.0981} {route_violations = 0} {antenna_nets = 0}}

test slack-missing-corner {a corner without its hold slack fails} -body {
    seq_flow::slacks [string map {"slack fast hold 0.0981\n" ""} $timing]
} -returnCodes error -result {no hold slack at the fast corner}

test slack-unconstrained {an infinite slack, as OpenSTA gives with no path, fails} -body {
    seq_flow::slacks [string map {{slow setup 60.8226} {slow setup 1e+30}} $timing]
} -returnCodes error -match glob -result {unparsed slack*}

test slack-garbled {a slack that is no number fails} -body {
    seq_flow::slacks [string map {{fast hold 0.0981} {fast hold INF}} $timing]
} -returnCodes error -match glob -result {unparsed slack*}

test slack-empty {an empty timing log fails} -body {
    seq_flow::slacks ""
} -returnCodes error -result {no setup slack at the slow corner}

test slack-twice {a corner printed twice fails} -body {
    seq_flow::slacks "$timing\nslack slow hold 0.4\n"
} -returnCodes error -result {hold slack at the slow corner printed twice}

test slack-unknown-corner {a corner that the flow does not time fails} -body {
    seq_flow::slacks "$timing\nslack typ setup 61.0\n"
} -returnCodes error -match glob -result {unexpected line*}

test route-counts {violations and antenna nets are read from the routing metrics} -body {
    seq_flow::violations {{"detailedroute__route__wirelength": 2411, "detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}}
} -result {route_violations 3 antenna_nets 1}

test route-missing {metrics without the violation count fail} -body {
    seq_flow::violations {{"detailedroute__route__wirelength": 2411, "detailedroute__antenna__violating__nets": 0}}
} -returnCodes error -result {no count detailedroute__route__drc_errors in the routing metrics}

test route-garbled {metrics cut short fail} -body {
    set metrics {{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}}
    seq_flow::violations [string range $metrics 0 end-20]
} -returnCodes error -match glob -result {unparsed routing metrics*}

test report-missing {a report file that is not there fails} -body {
    seq_flow::read_text [file join $root build no_such_report.json]
} -returnCodes error -match glob -result {missing report*}

cleanupTests
