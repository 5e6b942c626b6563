package provide trim 1.0
package require spicerun
package require measure

namespace eval trim {
    variable centre 2.45e9
}

proc trim::s21_db {block} {
    return [measure::db {*}[lindex $block 0 2]]
}

# binary search of the gain code for each phase code, on S21 at the band centre
proc trim::search {phases} {
    variable centre
    set points {}
    foreach phase $phases {
        lappend points [list $phase 0] [list $phase 31]
    }
    set probed [dict create]
    foreach point $points block [spicerun::sp_sweep bounds $points [list $centre]] {
        dict set probed $point [s21_db $block]
    }
    set lows {}
    set highs {}
    foreach phase $phases {
        lappend lows [dict get $probed [list $phase 0]]
        lappend highs [dict get $probed [list $phase 31]]
    }
    set target [measure::target $lows $highs]
    set overlap [measure::overlap $lows $highs]

    # smallest code that reaches the target, since S21 rises with the code
    foreach phase $phases {
        dict set window $phase {0 31}
    }
    for {set step 0} {$step < 5} {incr step} {
        set points {}
        dict for {phase range} $window {
            lassign $range low high
            if {$low < $high} {
                set middle [expr {($low + $high) / 2}]
                if {![dict exists $probed [list $phase $middle]]} {
                    lappend points [list $phase $middle]
                }
            }
        }
        if {[llength $points]} {
            foreach point $points block [spicerun::sp_sweep search$step $points [list $centre]] {
                dict set probed $point [s21_db $block]
            }
        }
        dict for {phase range} $window {
            lassign $range low high
            if {$low < $high} {
                set middle [expr {($low + $high) / 2}]
                if {[dict get $probed [list $phase $middle]] >= $target} {
                    dict set window $phase [list $low $middle]
                } else {
                    dict set window $phase [list [expr {$middle + 1}] $high]
                }
            }
        }
    }

    # the nearer of the two codes around the target
    set points {}
    dict for {phase range} $window {
        set code [lindex $range 0]
        foreach candidate [list [expr {$code - 1}] $code] {
            if {$candidate >= 0 && ![dict exists $probed [list $phase $candidate]]} {
                lappend points [list $phase $candidate]
            }
        }
    }
    if {[llength $points]} {
        foreach point $points block [spicerun::sp_sweep neighbours $points [list $centre]] {
            dict set probed $point [s21_db $block]
        }
    }
    set codes {}
    foreach phase $phases {
        set code [lindex [dict get $window $phase] 0]
        set found [dict create $code [dict get $probed [list $phase $code]]]
        if {$code > 0} {
            dict set found [expr {$code - 1}] [dict get $probed [list $phase [expr {$code - 1}]]]
        }
        lappend codes [measure::nearest $found $target]
    }
    return [dict create target $target overlap $overlap codes $codes]
}
