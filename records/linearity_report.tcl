set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh records/linearity_report.tcl RECORDS_FOLDER OUTPUT_RST"
    exit 2
}
lassign $argv folder output
set corners {tt slow_cold fast_hot}

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc first_line {path} {
    if {![file isfile $path]} {
        return ""
    }
    return [string trim [lindex [split [slurp $path] \n] 0]]
}

proc exit_status {path} {
    if {![file isfile $path]} {
        return "not run"
    }
    if {![regexp {exit (\d+)\s*$} [slurp $path] -> code]} {
        return "no exit status"
    }
    return [expr {$code == 0 ? "ran" : "exit $code"}]
}

# one Tcl dict a line, as the bench writes them
proc read_summary {path} {
    set runs {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {dict size $line}]} {
            error "$path line $number is not a record"
        }
        foreach key {run phase gain status} {
            if {![dict exists $line $key]} {
                error "$path line $number has no $key"
            }
        }
        lappend runs $line
    }
    return $runs
}

proc value {run key digits} {
    if {![dict exists $run $key]} {
        return -
    }
    set number [dict get $run $key]
    if {![string is double -strict $number]} {
        return $number
    }
    return [format %.${digits}f $number]
}

# rows of numbers under one header line
proc read_csv {path count} {
    set lines [split [string trim [slurp $path]] \n]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != $count} {
            error "$path line $number has [llength $fields] fields, $count expected"
        }
        lappend rows [lmap field $fields {measure::Number read_csv "$path line $number" $field}]
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

proc rst_table {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach field $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {![llength $row]} {
            lappend lines $rule
            continue
        }
        set fields {}
        foreach field $row width $widths {
            lappend fields [format "%-*s" $width $field]
        }
        lappend lines [string trimright [join $fields "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc heading {text mark} {
    puts $::out $text
    puts $::out [string repeat $mark [string length $text]]
    puts $::out ""
}

proc paragraph {text} {
    set line ""
    foreach word [split [string trim [regsub -all {\s+} $text " "]] " "] {
        if {[string length "$line $word"] > 76 && $line ne ""} {
            puts $::out $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    puts $::out $line
    puts $::out ""
}

# runs of each corner
set failures 0
set records [dict create]
foreach corner $corners {
    set here [file join $folder $corner]
    set status [exit_status [file join $here linearity.txt]]
    set runs {}
    set note ""
    if {$status eq "not run"} {
        dict set records $corner [dict create status $status runs {} note ""]
        continue
    }
    if {[file isfile [file join $here summary.txt]]} {
        if {[catch {read_summary [file join $here summary.txt]} runs]} {
            set note $runs
            set runs {}
            incr failures
        }
    } else {
        set note "no summary; the bench stopped before its runs (see linearity.txt)"
        incr failures
    }
    set failed 0
    foreach run $runs {
        if {[dict get $run status] ne "ran"} {
            incr failed
        }
    }
    incr failures $failed
    if {$status ne "ran" && $note eq "" && !$failed} {
        set note "the bench ended with $status after all of its runs"
        incr failures
    }
    set time ""
    if {[file isfile [file join $here time.txt]]} {
        set time [slurp [file join $here time.txt]]
    }
    dict set records $corner [dict create status $status runs $runs note $note time $time]
}

set commit [first_line [file join $folder commit.txt]]
if {$commit eq ""} {
    set commit "an unknown commit"
} elseif {[string match "*dirty*" [slurp [file join $folder commit.txt]]]} {
    append commit " with uncommitted changes"
}
set command [first_line [file join $folder command.txt]]
if {$command eq ""} {
    set command "make linearity-records"
}

set out [open $output w]

heading "Linearity records" =
paragraph "Generated by records/linearity_report.tcl from the runs of\
    ``make linearity-records``, which are not part of CI. Do not edit by\
    hand. The runs were made at commit $commit by ``$command``."
paragraph "Each corner simulates the whole circuit as in the sign-off run\
    (da_core from its extraction, the ladders and the phase DAC as\
    schematics) between a 50 ohm source and a 50 ohm load. The bench first\
    trims the gain codes of its phase codes on the transistors, then runs\
    two transients at each phase code, at the trimmed gain code, with a\
    tmax of 5 ps. The compression transient steps the available power of\
    a 2.45 GHz tone through -40, -30, -26, -23, -20, -17, -14, -11, -8 and\
    -5 dBm. Each step settles for 1.5 ns (2 ns at the first) and is read\
    over its last three carrier cycles. The gain at -40 dBm is the\
    small-signal reference, and the input 1 dB compression point and the\
    phase change up to it (AM-PM) are interpolated between the steps\
    against the input power in mW. The drift is the largest change of the\
    output between the last three cycles of a step and the three before.\
    The two-tone transient drives 2.40 and 2.50 GHz at -45 and then -40 dBm\
    a tone, settles for 3 ns and 2.5 ns, and reads the tones and the\
    third-order products at 2.30 and 2.60 GHz over a whole 10 ns period at\
    each level. IIP3 is the input level plus half the distance from the\
    tone to its product, the lower of the two sides, at -45 dBm. The slopes\
    from -45 to -40 dBm show whether the products rise 3 dB per dB there;\
    where they do not, the IIP3 beside them does not hold."

heading "Runs" -
set rows {}
foreach corner $corners {
    set record [dict get $records $corner]
    if {[dict get $record status] eq "not run"} {
        lappend rows [list $corner - - - "not run" - -]
        continue
    }
    if {[dict get $record note] ne ""} {
        lappend rows [list $corner bench - - "failed, bench [dict get $record status]" - [dict get $record note]]
    }
    foreach run [dict get $record runs] {
        set reason [expr {[dict exists $run reason] ? [dict get $run reason] : ""}]
        lappend rows [list $corner [dict get $run run] [dict get $run phase] [dict get $run gain] \
            [dict get $run status] [value $run cpu_s 0] $reason]
    }
}
paragraph "Every run of every corner, with the analysis time that ngspice reports for\
    it. A failed run keeps its log in build/linearity/CORNER."
puts $out [rst_table {corner run "phase code" "gain code" status "ngspice analysis (s)" reason} $rows]
puts $out ""

set rows {}
foreach corner $corners {
    set record [dict get $records $corner]
    if {[dict get $record status] eq "not run"} {
        continue
    }
    set user -
    set system -
    set wall -
    regexp {user ([0-9.]+) system ([0-9.]+) wall ([0-9.]+)} [dict get $record time] -> user system wall
    lappend rows [list $corner [dict get $record status] $user $system $wall]
}
if {[llength $rows]} {
    paragraph "Each corner's bench as a whole, trim included, from the time of\
        its signoff sim, with at most four ngspice processes side by side."
    puts $out [rst_table {corner "bench exit" "user (s)" "system (s)" "wall (s)"} $rows]
    puts $out ""
}

heading "Compression and intercept" -
set rows {}
foreach corner $corners {
    set points [dict create]
    foreach run [dict get $records $corner runs] {
        if {[dict get $run run] eq "case"} {
            continue
        }
        dict set points [dict get $run phase] gain [dict get $run gain]
        dict set points [dict get $run phase] [dict get $run run] $run
    }
    dict for {phase point} $points {
        set row [list $corner $phase [dict get $point gain]]
        if {[dict exists $point compression]} {
            set run [dict get $point compression]
            lappend row [value $run gain_db 2] [value $run input_dbm 1] [value $run output_dbm 1] \
                [value $run am_pm_deg 2] [value $run drift_db 3]
        } else {
            lappend row - - - - -
        }
        if {[dict exists $point two_tone]} {
            set run [dict get $point two_tone]
            lappend row [value $run iip3_dbm 1] [value $run oip3_dbm 1] [value $run product_slope 2] \
                [value $run fundamental_slope 2]
        } else {
            lappend row - - - -
        }
        lappend rows $row
    }
}
if {[llength $rows]} {
    paragraph "Levels are available input power and output power into 50 ohm.\
        A dash is a run that failed or was not made."
    puts $out [rst_table {corner "phase code" "gain code" "gain at -40 dBm (dB)" "input P1dB (dBm)" "output P1dB (dBm)" \
        "AM-PM (deg)" "drift (dB)" "IIP3 (dBm)" "OIP3 (dBm)" "product slope" "tone slope"} $rows]
    puts $out ""
} else {
    paragraph "No compression or two-tone run has been recorded."
}

# compression against level, one column a phase code
foreach corner $corners {
    set columns {}
    set table [dict create]
    foreach run [dict get $records $corner runs] {
        set phase [dict get $run phase]
        set path [file join $folder $corner compression_$phase.csv]
        if {[dict get $run run] ne "compression" || ![file isfile $path]} {
            continue
        }
        if {[catch {read_csv $path 5} rows]} {
            puts stderr "linearity records: $rows"
            incr failures
            continue
        }
        lappend columns $phase
        set reference [lindex $rows 0 2]
        foreach row $rows {
            dict set table [lindex $row 0] $phase [format %.2f [expr {$reference - [lindex $row 2]}]]
        }
    }
    if {![llength $columns]} {
        continue
    }
    heading "Compression sweep at $corner" ~
    paragraph "Gain below its value at -40 dBm, in dB, at each step of the\
        compression transient."
    set rows {}
    foreach level [lsort -real [dict keys $table]] {
        set row [list [format %g $level]]
        foreach phase $columns {
            if {[dict exists $table $level $phase]} {
                lappend row [dict get $table $level $phase]
            } else {
                lappend row -
            }
        }
        lappend rows $row
    }
    puts $out [rst_table [concat [list "input (dBm)"] [lmap phase $columns {string cat "code " $phase}]] $rows]
    puts $out ""
}

heading "Fixed case" -
paragraph "slow_cold, phase code 41, gain code 9, a -20 dBm tone at 2.45 GHz\
    from 50 ohm into 50 ohm, a 12 ns transient with a tmax of 2 ps and a\
    reltol of 1e-4. The output level is read over the last ten carrier\
    cycles when the run reaches 12 ns."
set found 0
foreach run [dict get $records slow_cold runs] {
    if {[dict get $run run] ne "case"} {
        continue
    }
    set found 1
    set reason [expr {[dict exists $run reason] ? [dict get $run reason] : ""}]
    set rows [list [list [dict get $run status] [expr {[value $run reached 0] eq "1" ? "yes" : "no"}] \
        [value $run stop_ns 3] [value $run output_dbm 2] [value $run cpu_s 0]]]
    puts $out [rst_table {status "reached 12 ns" "last time point (ns)" "output (dBm)" "ngspice analysis (s)"} $rows]
    puts $out ""
    if {$reason ne ""} {
        paragraph "The run stopped with: ``[string map {`` `} $reason]``"
    }
}
if {!$found && [dict get $records slow_cold status] ne "not run"} {
    incr failures
}
if {!$found} {
    paragraph "The fixed case has not been recorded (slow_cold not run or the\
        bench stopped before it)."
}
close $out

if {$failures} {
    puts stderr "linearity records: failed or missing runs: $failures; see $output"
    exit 1
}
