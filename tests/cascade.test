package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cascade

# complex pairs within a part in a million
proc near {expected actual} {
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-6 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch near near

# S-parameters of a series impedance and of a shunt admittance
proc series {z z1 z2} {
    cascade::sparameters [list {1 0} [list $z 0] {0 0} {1 0}] $z1 $z2
}
proc shunt {y z1 z2} {
    cascade::sparameters [list {1 0} {0 0} [list $y 0] {1 0}] $z1 $z2
}

test sparameters-1 "series 50 ohm between 50 ohm ports" -body {
    series 50 50 50
} -match near -result {{0.333333333 0} {0.666666667 0} {0.666666667 0} {0.333333333 0}}

test sparameters-2 "shunt 100 ohm between 50 and 100 ohm ports" -body {
    shunt 0.01 50 100
} -match near -result {{0 0} {0.707106781 0} {0.707106781 0} {-0.5 0}}

test abcd-1 "back to ABCD with unequal ports" -body {
    cascade::abcd [shunt 0.01 50 100] 50 100
} -match near -result {{1 0} {0 0} {0.01 0} {1 0}}

test abcd-2 "thru" -body {
    cascade::abcd {{0 0} {1 0} {1 0} {0 0}} 50 50
} -match near -result {{1 0} {0 0} {0 0} {1 0}}

test chain-1 "two series 25 ohm make 50 ohm, order kept" -body {
    set half [cascade::abcd [series 25 50 50] 50 50]
    cascade::sparameters [cascade::chain $half $half] 50 50
} -match near -result {{0.333333333 0} {0.666666667 0} {0.666666667 0} {0.333333333 0}}

test chain-2 "series then shunt differs from shunt then series" -body {
    set z [cascade::abcd [series 50 50 50] 50 50]
    set y [cascade::abcd [shunt 0.02 50 50] 50 50]
    list [lindex [cascade::sparameters [cascade::chain $z $y] 50 50] 0] \
        [lindex [cascade::sparameters [cascade::chain $y $z] 50 50] 0]
} -match near -result {{0.2 0} {-0.2 0}}

test chain-3 "quarter-wave 70.7 ohm line matches 50 to 100 ohm" -body {
    set line [list {0 0} [list 0 [expr {sqrt(5000.0)}]] [list 0 [expr {1.0 / sqrt(5000.0)}]] {0 0}]
    cascade::sparameters [cascade::chain $line] 50 100
} -match near -result {{0 0} {0 -1} {0 -1} {0 0}}

test reverse-1 "ports swapped" -body {
    cascade::reverse {{1 0} {2 0} {3 0} {4 0}}
} -result {{4 0} {3 0} {2 0} {1 0}}

test abcd-3 "no transmission" -body {
    cascade::abcd {{1 0} {0 0} {0 0} {1 0}} 50 50
} -returnCodes error -match glob -result "*division by zero*"

test abcd-4 "garbled S-parameter" -body {
    cascade::abcd {{1 0} {x 0} {0 0} {1 0}} 50 50
} -returnCodes error -match glob -result "*not a number*"

test abcd-5 "negative impedance" -body {
    cascade::abcd {{0 0} {1 0} {1 0} {0 0}} -50 50
} -returnCodes error -match glob -result "*must be positive*"

test abcd-6 "three S-parameters" -body {
    cascade::abcd {{0 0} {1 0} {1 0}} 50 50
} -returnCodes error -match glob -result "*four*"

cleanupTests
