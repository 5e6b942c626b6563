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

cleanupTests
