package provide trim 1.0
package require spicerun
package require measure
package require cascade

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

# Every phase code at its trimmed gain code, as {phase gain} points, chosen
# from the cascade of the ladders' and the amplifier's two-ports at the band
# centre, where every code pair is known and no search is needed. Returns
# the blocks too, so that the caller can check the cascade.
proc trim::table {} {
    variable centre
    set blocks [cascade::blocks [list $centre] [spicerun::sp_sweeps [cascade::jobs [list $centre] {} trim]]]
    return [dict merge [choose $blocks] [dict create blocks $blocks]]
}

# the table from cascade blocks at the band centre alone
proc trim::choose {blocks} {
    if {[llength [dict get $blocks frequencies]] != 1} {
        error "trim::choose: the blocks hold [llength [dict get $blocks frequencies]] frequencies, not the band centre alone"
    }
    set phases [llength [dict get $blocks inputs]]
    set gains [llength [dict get $blocks stages]]
    set s21_table [dict create]
    set lows {}
    set highs {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        set row {}
        for {set gain 0} {$gain < $gains} {incr gain} {
            lappend row [s21_db [cascade::point $blocks $phase $gain]]
        }
        dict set s21_table $phase $row
        lappend lows [lindex $row 0]
        lappend highs [lindex $row end]
    }
    set calibration [measure::calibrate $s21_table]
    set points {}
    set phase 0
    foreach code [dict get $calibration codes] {
        lappend points [list $phase $code]
        incr phase
    }
    return [dict create target [dict get $calibration target] overlap [measure::overlap $lows $highs] \
        codes [dict get $calibration codes] points $points lows $lows highs $highs]
}

# A calibrated table replayed under other conditions, against the phases of
# the table where it was trimmed: the lowest S21 and its spread over the
# codes, and the largest phase change at any code, taken absolute and
# against code 0. Each block holds one row at the band centre.
proc trim::replay {reference_deg blocks} {
    set phases {}
    set gains {}
    foreach block $blocks {
        if {[llength $block] != 1} {
            error "trim::replay: a replayed point holds [llength $block] frequencies, not 1"
        }
        lappend phases [measure::phase_deg {*}[lindex $block 0 2]]
        lappend gains [measure::db {*}[lindex $block 0 2]]
    }
    set phases [measure::unwrap $phases]
    set relative {}
    foreach degrees $phases {
        lappend relative [expr {$degrees - [lindex $phases 0]}]
    }
    set reference {}
    foreach degrees $reference_deg {
        lappend reference [expr {$degrees - [lindex $reference_deg 0]}]
    }
    return [dict create s21_min [measure::lowest $gains] s21_max [measure::highest $gains] \
        spread [measure::spread $gains] change [measure::phase_change $reference_deg $phases] \
        relative_change [measure::phase_change $reference $relative]]
}
