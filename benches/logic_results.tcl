namespace eval logic_results {}

proc logic_results::finish_line {line} {
    return [regexp {^\S+:\d+: \$finish called at \d+ \(\d*[munpf]?s\)$} $line]
}

# Detail lines that start with prefix, one summary line that matches
# pattern, then $finish. Returns the count of detail lines followed by the
# numbers that the summary's pattern captures.
proc logic_results::Scan {what text prefix pattern} {
    set summary {}
    set listed 0
    set number 0
    set finished 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set fields [regexp -inline $pattern $line]
        if {[string match "$prefix *" $line]} {
            incr listed
        } elseif {[llength $fields]} {
            if {[llength $summary]} {
                error "$what output line $number repeats the summary"
            }
            set summary [lrange $fields 1 end]
        } elseif {[finish_line $line] && [llength $summary]} {
            set finished 1
        } else {
            error "$what output line $number not understood: $line"
        }
    }
    if {![llength $summary]} {
        error "the $what ended before its summary"
    }
    if {!$finished} {
        error "the $what did not reach \$finish"
    }
    return [list $listed {*}$summary]
}

# mismatch count of the self-checking bench, from its whole output
proc logic_results::bench {text} {
    lassign [Scan bench $text MISMATCH {^gain_lut_tb checks (\d+) failures (\d+)$}] listed checks failures
    if {$checks == 0} {
        error "the bench made no check"
    }
    if {$listed != $failures} {
        error "the bench lists $listed mismatches and counts $failures"
    }
    return $failures
}

# unknown output bits after reset, from the reset test's whole output
proc logic_results::reset {text} {
    lassign [Scan "reset test" $text UNKNOWN {^gain_lut_reset_tb bits (\d+) before_reset (\d+) unknowns (\d+)$}] listed bits before unknowns
    if {$bits == 0} {
        error "the reset test looked at no output bit"
    }

    # a bench that reads the table as known before any clear is blind to x
    if {$before == 0} {
        error "the reset test saw no unknown bit before the clear"
    }
    if {($listed == 0) != ($unknowns == 0)} {
        error "the reset test lists $listed unknown words and counts $unknowns unknown bits"
    }
    return $unknowns
}
