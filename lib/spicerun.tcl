package provide spicerun 1.0

namespace eval spicerun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable ledger {}
}

# signoff's settings for one corner
proc spicerun::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "spicerun: $key is not set; run this bench through signoff"
    }
    return $::env($key)
}

# the deck's own lines come after the models, the cells and the top level
proc spicerun::deck {name title body} {
    variable root
    set folder [setting dir]
    set path [file join $folder $name.sp]
    set text "$title\n"
    append text ".include \"[setting header]\"\n"
    append text ".include \"[setting netlist]\"\n"
    append text ".include \"[file join $root cells phase_shifter.spice]\"\n"
    append text $body
    append text "\n.end\n"
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# ngspice in batch mode; any error line voids the run
proc spicerun::run {path} {
    return [lindex [run_decks [list $path]] 0]
}

# Several decks at once, one ngspice process each, so that a long sweep can
# be cut into parts that run side by side. Returns each deck's log text.
proc spicerun::run_decks {paths} {
    set here [pwd]
    set runs {}
    foreach path $paths {
        set log [file rootname $path].log
        cd [file dirname $path]
        set status [catch {open |[list ngspice -b $path >& $log] w} channel]
        cd $here
        if {$status} {
            foreach {started other} $runs {
                catch {close $started}
            }
            error "spicerun: ngspice did not start for $path: $channel"
        }
        lappend runs $channel $path
    }
    set texts {}
    set failures {}
    foreach {channel path} $runs {
        set status [catch {close $channel} message]
        if {[catch {Check $path $status $message} text]} {
            lappend failures $text
        } else {
            lappend texts $text
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $texts
}

proc spicerun::Check {path status message} {
    set log [file rootname $path].log
    if {![file isfile $log]} {
        error "spicerun: ngspice left no log for [file tail $path]: $message"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {$status && ![string match "*child process exited abnormally*" $message] && [string first "CHILDSTATUS" $::errorCode] < 0} {
        error "spicerun: ngspice did not run [file tail $path]: $message"
    }
    # Tcl's regular expressions take \y for a word boundary, \b is a backspace.
    # A dynamic gmin stepping that fails hands over to true gmin stepping and
    # then source stepping, each of which ends in a converged operating point
    # or in the transient operating point that voids the run.
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\y.*$}
        {(?mi)simulation\(s\) aborted.*$}
        {(?mi)Timestep too small.*$}
        {(?m)^Undefined parameter.*$}
        {(?mi)could not find a valid modelname.*$}
        {(?mi)no such vector.*$}
        {(?mi)Transient op.*$}
        {(?mi)source stepping failed.*$}
    } {
        if {[regexp -- $pattern $text line]} {
            error "spicerun: ngspice failed on [file tail $path] ($line); see $log"
        }
    }
    if {$status} {
        error "spicerun: ngspice exited abnormally on [file tail $path]; see $log"
    }
    return $text
}

# one figure a line, as signoff reads them
proc spicerun::figure {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "spicerun: figure $name is not a number ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}

# The whole circuit between two 50 ohm ports, codes on driven pins, or the
# instance lines given between ports of the impedances given
proc spicerun::fixture {{instance {}} {z1 50} {z2 50}} {
    if {$instance eq ""} {
        set instance "xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter"
    }
    set lines "$instance\n"
    append lines "vdd vdd 0 \{vdd\}\n"
    append lines "vrf1 rfin 0 dc 0 ac 1 portnum 1 z0 $z1\n"
    append lines "vrf2 rfout 0 dc 0 ac 0 portnum 2 z0 $z2\n"
    append lines [code_pins]
    return $lines
}

# phase and gain code pins, each driven through 100 ohm from a source that
# set_codes alters
proc spicerun::code_pins {} {
    set lines ""
    foreach {prefix count} {p 6 gc 5} {
        for {set bit 0} {$bit < $count} {incr bit} {
            append lines "v$prefix$bit d$prefix$bit 0 dc 0\n"
            append lines "r$prefix$bit d$prefix$bit $prefix$bit 100\n"
        }
    }
    return $lines
}

# control lines that set both codes on the fixture's pins, at logic levels
# of the corner's supply or of the one given
proc spicerun::set_codes {phase gain {supply {}}} {
    if {$supply eq ""} {
        set vdd [setting vdd]
    } else {
        set vdd [measure::Number spicerun::set_codes supply $supply]
    }
    set lines ""
    foreach {prefix count code} [list p 6 $phase gc 5 $gain] {
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $count)} {
            error "spicerun: code $code is out of range for $prefix"
        }
        for {set bit 0} {$bit < $count} {incr bit} {
            append lines "alter v$prefix$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]\n"
        }
    }
    return $lines
}

# position of a code in Gray order
proc spicerun::gray_rank {code} {
    set rank 0
    while {$code} {
        set rank [expr {$rank ^ $code}]
        set code [expr {$code >> 1}]
    }
    return $rank
}

# Points in Gray order of the phase code, and of the gain code reversed on
# every other phase code, change one code bit at a time where they can, so
# that each operating point starts near the last one.
proc spicerun::run_order {points} {
    set keyed {}
    set index 0
    foreach point $points {
        lassign $point phase gain
        set outer [gray_rank $phase]
        set inner [gray_rank $gain]
        if {$outer % 2} {
            set inner [expr {-$inner}]
        }
        lappend keyed [list $outer $inner $index]
        incr index
    }
    set order {}
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {
        lappend order [lindex $entry 2]
    }
    return $order
}

# S-parameters at each {phase gain} point: a list, per point, of rows {f s11 s21 s12 s22}, each s a {re im} pair
proc spicerun::sp_sweep {name points frequencies} {
    return [lindex [sp_sweeps [list [list $name $points $frequencies]]] 0]
}

# Several sweeps {name points frequencies ?conditions? ?fixture?}, each its
# own deck, run side by side. Conditions may give a supply, which then feeds
# the circuit and its code pins in place of the corner's, and a temperature.
# A fixture in place of the whole circuit's keeps its code sources and ports.
proc spicerun::sp_sweeps {jobs} {
    variable ledger
    set decks {}
    foreach job $jobs {
        lassign $job name points frequencies conditions lines
        if {$lines eq ""} {
            set lines [fixture]
        }
        if {[catch {dict size $conditions}]} {
            error "spicerun::sp_sweeps: conditions of $name must be a dict, got {$conditions}"
        }
        set supply ""
        set control ".control\nset appendwrite\n"
        dict for {key value} $conditions {
            switch -- $key {
                supply {
                    set supply [measure::Number spicerun::sp_sweeps supply $value]
                    append control "alter vdd dc = $supply\n"
                }
                temp {
                    append control "option temp = [measure::Number spicerun::sp_sweeps temperature $value]\n"
                }
                default {
                    error "spicerun::sp_sweeps: unknown condition $key"
                }
            }
        }
        set data [file join [setting dir] $name.data]
        file delete $data
        set order [run_order $points]
        foreach index $order {
            append control [set_codes {*}[lindex $points $index] $supply]
            append control "sp lin [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies end]\n"
            append control "wrdata $data s_1_1 s_2_1 s_1_2 s_2_2\n"
            append control "destroy all\n"
        }
        append control ".endc\n"
        lappend decks [deck $name "$name sweep" "$lines$control"]
    }
    run_decks $decks
    set results {}
    foreach job $jobs deck $decks {
        lassign $job name points frequencies
        lappend results [Sweep_result $name $points $frequencies]
        lappend ledger [file rootname $deck].log [llength $points]
    }
    return $results
}

# Operating points of one ngspice log that fell back to gmin stepping. Each
# starts with one dynamic (or spice3) gmin stepping, and the true gmin and
# source stepping that may follow belong to the same point. The notes come
# unbuffered on stderr, so one can land inside a line of the buffered
# stdout, and the count is not anchored to line starts.
proc spicerun::gmin_stepped {log} {
    if {[catch {open $log} in]} {
        error "spicerun: cannot read the log $log: $in"
    }
    set text [read $in]
    close $in
    if {![regexp {Circuit: } $text]} {
        error "spicerun: $log is not an ngspice log"
    }
    return [regexp -all {Starting (dynamic|spice3) gmin stepping} $text]
}

# every operating point of the sweeps run so far, one for each point, and
# those of them that needed gmin stepping
proc spicerun::operating_points {} {
    variable ledger
    if {![llength $ledger]} {
        error "spicerun: no sweep has run"
    }
    set points 0
    set stepped 0
    foreach {log count} $ledger {
        set found [gmin_stepped $log]
        if {$found > $count} {
            error "spicerun: [file tail $log] holds $found gmin steppings for $count operating points"
        }
        incr points $count
        incr stepped $found
    }
    return [dict create points $points gmin_stepped $stepped]
}

proc spicerun::Sweep_result {name points frequencies} {
    set count [llength $frequencies]
    set data [file join [setting dir] $name.data]
    set order [run_order $points]
    set rows [measure::read_columns $data 12]
    if {[llength $rows] != [llength $points] * $count} {
        error "spicerun: $name.data holds [llength $rows] rows, not [expr {[llength $points] * $count}]"
    }
    set result [lrepeat [llength $points] {}]
    set row_index 0
    foreach index $order {
        set block {}
        foreach frequency $frequencies {
            set row [lindex $rows $row_index]
            incr row_index
            if {abs([lindex $row 0] - $frequency) > 1e-6 * $frequency} {
                error "spicerun: $name.data row $row_index is at [lindex $row 0] Hz, not $frequency"
            }
            lappend block [list $frequency [lrange $row 1 2] [lrange $row 4 5] [lrange $row 7 8] [lrange $row 10 11]]
        }
        lset result $index $block
    }
    return $result
}
