namespace eval logic_results {}

proc logic_results::finish_line {line} {
    return [regexp {^\S+:\d+: \$finish called at \d+ \(\d*[munpf]?s\)$} $line]
}

# mismatch count of the self-checking bench, from its whole output
proc logic_results::bench {text} {
    set summary ""
    set listed 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match "MISMATCH *" $line]} {
            incr listed
        } elseif {[regexp {^gain_lut_tb checks (\d+) failures (\d+)$} $line -> checks failures]} {
            if {$summary ne ""} {
                error "bench output line $number repeats the summary"
            }
            set summary $line
        } elseif {[finish_line $line] && $summary ne ""} {
            set finished 1
        } else {
            error "bench output line $number not understood: $line"
        }
    }
    if {$summary eq ""} {
        error "the bench ended before its summary"
    }
    if {![info exists finished]} {
        error "the bench did not reach \$finish"
    }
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
    set summary ""
    set listed 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match "UNKNOWN *" $line]} {
            incr listed
        } elseif {[regexp {^gain_lut_reset_tb bits (\d+) before_reset (\d+) unknowns (\d+)$} $line -> bits before unknowns]} {
            if {$summary ne ""} {
                error "reset test output line $number repeats the summary"
            }
            set summary $line
        } elseif {[finish_line $line] && $summary ne ""} {
            set finished 1
        } else {
            error "reset test output line $number not understood: $line"
        }
    }
    if {$summary eq ""} {
        error "the reset test ended before its summary"
    }
    if {![info exists finished]} {
        error "the reset test did not reach \$finish"
    }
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
