package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require trim

# a stand-in for the simulator: S21 = -6 + 0.25 g - 0.03 p dB, phase 0
set probes 0
set garble 0
proc spicerun::sp_sweep {name points frequencies} {
    global probes garble
    set blocks {}
    foreach point $points {
        lassign $point phase gain
        incr probes
        set magnitude [expr {10 ** ((-6 + 0.25 * $gain - 0.03 * $phase) / 20.0)}]
        if {$garble} {
            set magnitude NaN
        }
        lappend blocks [list [list [lindex $frequencies 0] {0 0} [list $magnitude 0] {0 0} {0 0}]]
    }
    return $blocks
}

test search-1 "target clamped to the lowest top gain, nearest code each" -body {
    set probes 0
    set result [trim::search {0 10 63}]
    list [format %.3f [dict get $result target]] [dict get $result codes]
} -result {-0.140 {23 25 31}}

test search-2 "phase codes in the other order" -body {
    dict get [trim::search {63 10 0}] codes
} -result {31 25 23}

test search-3 "a binary search, not a sweep of every gain code" -body {
    set probes 0
    trim::search {0 10 63}
    expr {$probes <= 3 * (2 + 5 + 2)}
} -result 1

test search-4 "0 dB inside every code's range" -body {
    dict get [trim::search {0}] codes
} -result 24

test search-6 "overlap from the bounds, either order of phase codes" -body {
    list [format %.3f [dict get [trim::search {0 10 63}] overlap]] [format %.3f [dict get [trim::search {63 10 0}] overlap]]
} -result {5.860 5.860}

test search-5 "garbled simulator output" -body {
    set garble 1
    trim::search {0 10}
} -cleanup {
    set garble 0
} -returnCodes error -match glob -result "*not a number*"

# cascade blocks of matched two-ports: ladders of the losses given, in dB
# each, and an amplifier of the gains given
proc matched {db phase_deg z1 z2} {
    set pi [expr {acos(-1.0)}]
    set magnitude [expr {10 ** ($db / 20.0)}]
    set s21 [list [expr {$magnitude * cos($phase_deg * $pi / 180)}] [expr {-$magnitude * sin($phase_deg * $pi / 180)}]]
    return [cascade::abcd [list {0 0} $s21 $s21 {0 0}] $z1 $z2]
}
proc blocks {losses gains} {
    set inputs {}
    set outputs {}
    set phase 0
    foreach loss $losses {
        lappend inputs [list [matched $loss [expr {10 * $phase}] 50 100]]
        lappend outputs [list [matched $loss [expr {10 * $phase}] 100 50]]
        incr phase
    }
    set stages [lmap gain $gains {list [matched $gain 0 100 100]}]
    return [dict create frequencies {2.45e9} inputs $inputs outputs $outputs stages $stages]
}

test choose-1 "nearest gain code to a target of 0 dB" -body {
    set result [trim::choose [blocks {-1 -2 -1.4} {0 2 4 6}]]
    list [format %.3f [dict get $result target]] [format %.3f [dict get $result overlap]] \
        [dict get $result codes] [dict get $result points] [lmap value [dict get $result lows] {format %.3f $value}]
} -result {0.000 4.000 {1 2 1} {{0 1} {1 2} {2 1}} {-2.000 -4.000 -2.800}}

test choose-2 "the strongest ladder sets the target when 0 dB is out of reach" -body {
    set result [trim::choose [blocks {1 -2 -1.4} {0 2 4 6}]]
    list [format %.3f [dict get $result target]] [dict get $result codes]
} -result {2.000 {0 3 2}}

test choose-3 "blocks at two frequencies" -body {
    set two [dict replace [blocks {-1 -2} {0 2}] frequencies {2.40e9 2.50e9}]
    trim::choose $two
} -returnCodes error -match glob -result "*2 frequencies, not the band centre alone*"

# one row at the band centre with S21 of the phase and gain given
proc centre_block {phase_deg gain_db} {
    set pi [expr {acos(-1.0)}]
    set magnitude [expr {10 ** ($gain_db / 20.0)}]
    set s21 [list [expr {$magnitude * cos($phase_deg * $pi / 180)}] [expr {$magnitude * sin($phase_deg * $pi / 180)}]]
    return [list [list 2.45e9 {0 0} $s21 {0 0} {0 0}]]
}

proc replayed {phases gains} {
    lmap phase $phases gain $gains {centre_block $phase $gain}
}

test replay-1 "lowest S21, spread and phase changes" -body {
    set result [trim::replay {0 -10 -20} [replayed {1 -12 -20} {0 -1 0.5}]]
    lmap key {s21_min s21_max spread change relative_change} {format %.4f [dict get $result $key]}
} -result {-1.0000 0.5000 1.5000 2.0000 3.0000}

test replay-2 "largest change at the first code and at the last" -body {
    set first [trim::replay {0 -10 -20} [replayed {-4 -11 -20} {0 0 0}]]
    set last [trim::replay {0 -10 -20} [replayed {0 -11 -24} {0 0 0}]]
    lmap result [list $first $last] {format "%.4f %.4f" [dict get $result change] [dict get $result relative_change]}
} -result {{4.0000 4.0000} {4.0000 4.0000}}

test replay-3 "a common shift moves the absolute phase only" -body {
    set result [trim::replay {170 160 150} [replayed {-175 175 165} {0 0 0}]]
    format "%.4f %.4f" [dict get $result change] [dict get $result relative_change]
} -result {15.0000 0.0000}

test replay-4 "a point with two frequencies fails" -body {
    set block [concat [centre_block 0 0] [centre_block 0 0]]
    trim::replay {0} [list $block]
} -returnCodes error -match glob -result "*holds 2 frequencies, not 1*"

test replay-5 "codes missing from the replay fail" -body {
    trim::replay {0 -10 -20} [replayed {0 -10} {0 0}]
} -returnCodes error -match glob -result "*3 reference phases against 2*"

cleanupTests
