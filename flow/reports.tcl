package require json

namespace eval flow_reports {}

proc flow_reports::read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc flow_reports::metric {path key} {
    set text [read_file $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "$path is not JSON: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "$path has no metric $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "$path metric $key is not a number: $value"
    }
    return $value
}

# violations listed by the detailed router, one "violation type:" line each
proc flow_reports::drc_count {path} {
    set text [string trim [read_file $path]]
    if {$text ne "" && ![regexp {^violation type:} $text]} {
        error "$path does not begin with a violation: [lindex [split $text \n] 0]"
    }
    return [regexp -all -line {^\s*violation type:} $text]
}

# worst slack of each corner and check in the report written by corners.tcl
proc flow_reports::corner_slacks {path} {
    set text [read_file $path]
    set slacks [dict create]
    set key ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^corner\s+(\S+)\s+(setup|hold)$} $line -> corner check]} {
            set key [list $corner $check]
            if {[dict exists $slacks $corner $check]} {
                error "$path line $number repeats $corner $check"
            }
            dict set slacks $corner $check {}
            continue
        }
        if {$key ne "" && [regexp {^\S+\s+(\S+)$} $line -> slack] && [string is double -strict $slack]} {
            dict set slacks {*}$key [linsert [dict get $slacks {*}$key] end $slack]
            continue
        }
        error "$path line $number not understood: $line"
    }

    set worst [dict create]
    foreach corner {slow fast} {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check] || [llength [dict get $slacks $corner $check]] == 0} {
                error "$path has no $check slack at the $corner corner"
            }
            dict set worst $corner $check [tcl::mathfunc::min {*}[dict get $slacks $corner $check]]
        }
    }
    return $worst
}

# figures of the flow bench from one run's reports and logs
proc flow_reports::figures {reports logs} {
    set route_json [file join $logs 5_2_route.json]
    set finish_json [file join $logs 6_report.json]

    set drc [metric $route_json detailedroute__route__drc_errors]
    set listed [drc_count [file join $reports 5_route_drc.rpt]]
    if {$listed != $drc} {
        error "the router's report lists $listed violations and its metric $drc"
    }
    set antenna [metric $route_json detailedroute__antenna__violating__nets]

    set slacks [corner_slacks [file join $reports 6_corners.rpt]]
    foreach check {setup hold} {
        set worst($check) [format %.4f [expr {min([dict get $slacks slow $check], [dict get $slacks fast $check])}]]
        set flow_worst [metric $finish_json finish__timing__${check}__ws]
        # the corner report prints four decimals
        if {abs($worst($check) - $flow_worst) > 1e-3} {
            error "worst $check slack $worst($check) ns over the corners differs from the flow's $flow_worst ns"
        }
    }

    return [dict create \
        violations [expr {int($drc + $antenna)}] \
        setup_slack_ns $worst(setup) \
        hold_slack_ns $worst(hold)]
}
