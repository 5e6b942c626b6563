package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow reports.tcl]

proc figures {name} {
    global cases
    set folder [file join $cases $name]
    return [flow_reports::figures $folder $folder]
}

test flow_reports-1 "slack of each corner and check" -body {
    flow_reports::corner_slacks [file join $cases flow_good 6_corners.rpt]
} -result {slow {setup 5.6497 hold 0.9874} fast {setup 10.0032 hold 0.3110}}

test flow_reports-2 "clean run: setup worst at slow, hold worst at fast" -body {
    figures flow_good
} -result {violations 0 setup_slack_ns 5.6497 hold_slack_ns 0.3110}

test flow_reports-3 "fast corner first: setup worst at fast, hold worst at slow" -body {
    figures flow_swapped
} -result {violations 0 setup_slack_ns 1.2500 hold_slack_ns -0.2500}

test flow_reports-4 "two shorts and one antenna net" -body {
    dict get [figures flow_violations] violations
} -result 3

test flow_reports-5 "missing corner table" -body {
    figures flow_no_corners
} -returnCodes error -match glob -result {*no hold slack at the fast corner}

test flow_reports-6 "garbled slack" -body {
    figures flow_garbled
} -returnCodes error -match glob -result {*line 23 not understood: clk*0.31.10}

test flow_reports-7 "corner report against the flow's own worst slack" -body {
    figures flow_disagree
} -returnCodes error -match glob -result {worst setup slack 5.6497 ns over the corners differs from the flow's 4.64972 ns}

test flow_reports-8 "metrics cut short" -body {
    figures flow_no_json
} -returnCodes error -match glob -result {*5_2_route.json is not JSON*}

test flow_reports-9 "router report that lists no violation" -body {
    figures flow_bad_drc
} -returnCodes error -match glob -result {*does not begin with a violation*}

test flow_reports-10 "missing run folder" -body {
    figures flow_none
} -returnCodes error -match glob -result {missing report *flow_none*5_2_route.json}

test flow_reports-11 "missing metric" -body {
    flow_reports::metric [file join $cases flow_good 6_report.json] finish__timing__drv__max_slew
} -returnCodes error -match glob -result {*has no metric finish__timing__drv__max_slew}

cleanupTests
