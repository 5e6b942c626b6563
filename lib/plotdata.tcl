package provide plotdata 1.0
package require measure
package require spicerun

namespace eval plotdata {}

proc plotdata::Read {file} {
    if {![file isfile $file]} {
        error "plotdata: no file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# A table of calibrate's, one row a phase code from 0 up, every field a
# number: rows of numbers with the phase code as an integer
proc plotdata::Table {file header} {
    set lines [split [string trim [Read $file]] \n]
    if {[string trim [lindex $lines 0]] ne $header} {
        error "plotdata: $file does not begin with the line $header"
    }
    set width [llength [split $header ,]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != $width} {
            error "plotdata: $file line $number has [llength $fields] fields, $width expected"
        }
        set row {}
        foreach field $fields {
            lappend row [measure::Number plotdata "$file line $number" $field]
        }
        set expected [expr {$number - 2}]
        if {[lindex $row 0] != $expected} {
            error "plotdata: $file line $number is for phase code [format %g [lindex $row 0]], $expected expected"
        }
        lset row 0 [expr {int([lindex $row 0])}]
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "plotdata: $file holds [llength $rows] phase codes, at least 2 needed"
    }
    return $rows
}

# calibrate's table.csv: rows {phase_code gain_code phase_deg s21_db}
proc plotdata::calibration {file} {
    set rows [Table $file "phase_code,gain_code,phase_deg,s21_db"]
    return [lmap row $rows {lset row 1 [expr {int([lindex $row 1])}]}]
}

# calibrate's bounds.csv: rows {phase_code s21_db at gain code 0, at 31}
proc plotdata::bounds {file} {
    return [Table $file "phase_code,s21_gain0_db,s21_gain31_db"]
}

# equal sweeps of wrdata s_1_1 s_2_1 s_1_2 s_2_2: per sweep, rows {f s11_db s21_db s22_db}
proc plotdata::sweeps {file count} {
    set rows [measure::read_columns $file 12]
    if {[llength $rows] % $count} {
        error "plotdata: $file holds [llength $rows] rows, not $count equal sweeps"
    }
    set length [expr {[llength $rows] / $count}]
    set result {}
    for {set sweep 0} {$sweep < $count} {incr sweep} {
        set block {}
        for {set point 0} {$point < $length} {incr point} {
            set row [lindex $rows [expr {$sweep * $length + $point}]]
            set frequency [lindex $row 0]
            set first [lindex $rows $point 0]
            if {abs($frequency - $first) > 1e-6 * abs($first)} {
                error "plotdata: $file sweep [expr {$sweep + 1}] is at [format %g $frequency] Hz where the first is at [format %g $first] Hz"
            }
            lappend block [list $frequency [measure::db {*}[lrange $row 1 2]] \
                [measure::db {*}[lrange $row 4 5]] [measure::db {*}[lrange $row 10 11]]]
        }
        lappend result $block
    }
    return $result
}

# {phase gain} of each sp analysis in the stability deck, from the alter
# lines above it
proc plotdata::sweep_codes {deck} {
    set levels [dict create]
    set pairs {}
    foreach line [split [Read $deck] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^alter\s+v([pg])([0-9])\s+dc\s*=\s*(\S+)$} $line -> kind bit value]} {
            dict set levels $kind$bit [expr {$value ne "0" && $value ne "0.0"}]
        } elseif {[regexp -nocase {^sp\s} $line]} {
            set pair {}
            foreach {kind count} {p 6 g 5} {
                set code 0
                for {set bit 0} {$bit < $count} {incr bit} {
                    if {![dict exists $levels $kind$bit]} {
                        error "plotdata: $deck sets no level on v$kind$bit before an sp line"
                    }
                    incr code [expr {[dict get $levels $kind$bit] << $bit}]
                }
                lappend pair $code
            }
            lappend pairs $pair
        }
    }
    if {![llength $pairs]} {
        error "plotdata: $deck has no sp line"
    }
    return $pairs
}

# dnl's stage_current.txt: rows {gain_code dnl_lsb} for codes 1 to 31
proc plotdata::dnl {file} {
    if {[catch {measure::code_currents $file 32} currents]} {
        error "plotdata: $currents"
    }
    set result {}
    set code 1
    foreach value [dict get [measure::dnl $currents] dnl] {
        lappend result [list $code $value]
        incr code
    }
    return $result
}

# points {t v ...} of the pwl source named in a deck
proc plotdata::pwl {text name} {
    if {![regexp -line -nocase "^$name\\s+\\S+\\s+\\S+\\s+pwl\\((\[^)\]*)\\)" $text -> body]} {
        error "plotdata: no pwl source $name in the deck"
    }
    set points [measure::Numbers plotdata "pwl of $name" [string map {, " "} $body] 2]
    if {[llength $points] % 2} {
        error "plotdata: pwl of $name has an odd count of values"
    }
    return $points
}

proc plotdata::pwl_at {points t} {
    set level [lindex $points 1]
    foreach {time value} $points {
        if {$time > $t} {
            break
        }
        set level $value
    }
    return $level
}

# dwells of the tran bench read from its deck: the carrier, and each dwell's
# end and phase code
proc plotdata::dwells {deck} {
    set text [Read $deck]
    if {![regexp -line {^bsrc\s.*sin\(\s*6\.28[0-9]*\s*\*\s*(\S+)\s*\*\s*time\s*\)} $text -> carrier]} {
        error "plotdata: no carrier source bsrc in $deck"
    }
    set carrier [measure::Number plotdata "carrier of $deck" $carrier]

    # the carrier burst closes each dwell
    set ends {}
    set previous {}
    foreach {time value} [pwl $text venv] {
        if {$value == 0 && $previous ne "" && [lindex $previous 1] > 0} {
            lappend ends [lindex $previous 0]
        }
        set previous [list $time $value]
    }
    if {![llength $ends]} {
        error "plotdata: the envelope in $deck never closes a burst"
    }

    set bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend bits [pwl $text vp$bit]
    }
    set result {}
    set start 0.0
    foreach end $ends {
        set code 0
        set bit 0
        foreach points $bits {
            if {[pwl_at $points [expr {$end - 1e-9}]] > 0} {
                incr code [expr {1 << $bit}]
            }
            incr bit
        }
        lappend result [list $start $end $code]
        set start $end
    }
    return [list $carrier $result]
}

# Output phase at the end of each dwell, measured as the tran bench does over
# the last whole carrier cycles, relative to the first dwell. With the dwells'
# phase codes given, the phases are unwrapped in order of phase code, as the
# bench does, because the steps between dwells can pass 180 degrees.
proc plotdata::dwell_phases {times output carrier ends cycles {codes {}}} {
    if {[llength $codes] && [llength $codes] != [llength $ends]} {
        error "plotdata: [llength $codes] phase codes for [llength $ends] dwells"
    }
    set phases {}
    foreach end $ends {
        set start [expr {$end - $cycles / $carrier - 1e-9}]
        lassign [measure::demod $times $output $carrier $start $cycles] amplitude degrees
        if {$amplitude <= 0.0} {
            error "plotdata: no carrier in the dwell that ends at $end s"
        }
        lappend phases $degrees
    }
    if {![llength $codes]} {
        set phases [measure::unwrap $phases]
    } else {
        set order [lsort -integer -indices $codes]
        set unwrapped [measure::unwrap [lmap index $order {lindex $phases $index}]]
        foreach index $order degrees $unwrapped {
            lset phases $index $degrees
        }
    }
    set first [lindex $phases 0]
    return [lmap phase $phases {expr {$phase - $first}}]
}

# tran bench: vtune at least a spacing apart, and the phase at each dwell end
proc plotdata::tran {data deck spacing cycles} {
    lassign [dwells $deck] carrier dwells
    set rows [measure::read_columns $data 16]
    set times {}
    set output {}
    set trace {}
    set kept -Inf
    foreach row $rows {
        set time [lindex $row 0]
        set vtune [lindex $row 3]
        lappend times $time
        lappend output [lindex $row 1]
        if {$time - $kept >= $spacing} {
            lappend trace [list $time $vtune]
            set kept $time
        }
    }
    set ends [lmap dwell $dwells {lindex $dwell 1}]
    if {[lindex $times end] < [lindex $ends end] - 1e-12} {
        error "plotdata: $data stops at [lindex $times end] s, before the last dwell ends"
    }
    set codes [lmap dwell $dwells {lindex $dwell 2}]
    set phases [dwell_phases $times $output $carrier $ends $cycles $codes]
    set result {}
    foreach dwell $dwells phase $phases {
        lappend result [concat $dwell [list $phase]]
    }
    return [dict create trace $trace dwells $result]
}

# rows of numbers as a gnuplot data file
proc plotdata::write {file rows} {
    set channel [open $file w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
}
