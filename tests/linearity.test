package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require linearity
set cases [file join $here cases]

proc within {tolerance} {
    return [list apply [list {expected actual} "
        if {!\[string is double -strict \$actual\]} { return 0 }
        expr {abs(\$actual - \$expected) <= $tolerance}
    "]]
}
customMatch 0.01 [within 0.01]
customMatch 0.05 [within 0.05]
customMatch 0.1 [within 0.1]

# The cubic y = a x - b x^3 driven at amplitude X gives a fundamental of
# a X - 3/4 b X^3, so its 1 dB point is at X^2 = 4a / 3b (1 - 10^(-1/20)).
# With two tones of X each, the products at 2 f1 - f2 and 2 f2 - f1 are
# 3/4 b X^3 and the intercept is at X^2 = 4a / 3b. Here a = 2 and b puts
# the 1 dB point at 31.6 mV, -20 dBm across 50 ohm, so the intercept lies
# 9.64 dB higher, at -10.36 dBm.
set gain 2.0
set cubic [expr {4.0 * $gain / 3.0 * (1 - pow(10, -0.05)) / 1e-3}]
set pi [expr {acos(-1.0)}]

proc cubic_output {frequencies level duration {step 2.5e-12}} {
    global gain cubic pi
    set amplitude [expr {sqrt(2 * 50 * 1e-3 * pow(10, $level / 10.0))}]
    set times {}
    set values {}
    set count [expr {int(ceil($duration / $step)) + 1}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set x 0.0
        foreach frequency $frequencies {
            set x [expr {$x + $amplitude * cos(2 * $pi * $frequency * $t)}]
        }
        lappend times $t
        lappend values [expr {$gain * $x - $cubic * $x * $x * $x}]
    }
    return [list $times $values]
}

proc sweep {levels} {
    set outputs {}
    foreach level $levels {
        lassign [cubic_output {2.45e9} $level [expr {4 / 2.45e9}]] times values
        lassign [lindex [linearity::tones $times $values {2.45e9} 0 [expr {4 / 2.45e9}]] 0] amplitude
        lappend outputs [linearity::dbm $amplitude]
    }
    return $outputs
}

proc two_tone_at {level} {
    lassign [cubic_output {2.40e9 2.50e9} $level 10e-9] times values
    set amplitudes [lmap tone [linearity::tones $times $values {2.30e9 2.40e9 2.50e9 2.60e9} 0 10e-9] {lindex $tone 0}]
    return [linearity::two_tone $level $amplitudes]
}

set levels {-40 -31 -27 -24 -21.5 -19 -16.5 -14}
set outputs [sweep $levels]

# levels and sources

test dbm-1 "0.1 V peak across 50 ohm is -10 dBm" -body {
    linearity::dbm 0.1
} -match 0.01 -result -10.0

test dbm-2 "no level for a zero amplitude" -body {
    linearity::dbm 0
} -returnCodes error -match glob -result "*must be positive*"

test dbm-3 "garbled amplitude" -body {
    linearity::dbm 1O.0
} -returnCodes error -match glob -result "*not a number*"

test source-1 "-20 dBm available from 50 ohm is 63.2 mV of EMF" -body {
    expr {1e3 * [linearity::source_amplitude -20]}
} -match 0.1 -result 63.2

test source-2 "half the EMF reaches a matched port" -body {
    linearity::dbm [expr {[linearity::source_amplitude -7.5] / 2}]
} -match 0.01 -result -7.5

# traces and tones

test trace-1 "a 2.45 GHz tone read from a wrdata file" -body {
    lassign [linearity::trace [file join $cases linearity_tone.txt]] times values
    lassign [lindex [linearity::tones $times $values {2.45e9} [expr {1 / 2.45e9}] [expr {3 / 2.45e9}]] 0] amplitude degrees
    list [format %.3f [linearity::dbm $amplitude]] [format %.1f $degrees]
} -result {-10.000 30.0}

test trace-2 "garbled line" -body {
    linearity::trace [file join $cases linearity_tone_garbled.txt]
} -returnCodes error -match glob -result "*line 21 is not a number*"

test trace-3 "file cut off in its last line" -body {
    linearity::trace [file join $cases linearity_tone_cut.txt]
} -returnCodes error -match glob -result "*line 42 has 1 columns, 2 expected*"

test trace-4 "missing file" -body {
    linearity::trace [file join $cases no_such_trace.txt]
} -returnCodes error -match glob -result "*no file*"

test tones-1 "a trace too short for the window" -body {
    lassign [linearity::trace [file join $cases linearity_tone.txt]] times values
    linearity::tones $times $values {2.30e9 2.40e9 2.50e9 2.60e9} 0 10e-9
} -returnCodes error -match glob -result "*outside the samples*"

test tones-2 "a window that holds part of a cycle" -body {
    lassign [linearity::trace [file join $cases linearity_tone.txt]] times values
    linearity::tones $times $values {2.45e9} 0 1e-9
} -returnCodes error -match glob -result "*not a whole number*"

test tones-3 "each tone of a pair, with no leak from the other" -body {
    lassign [cubic_output {2.40e9 2.50e9} -80 10e-9] times values
    lmap tone [linearity::tones $times $values {2.40e9 2.50e9 2.30e9} 0 10e-9] {
        format %.5f [expr {1e3 * [lindex $tone 0]}]
    }
} -result {0.06325 0.06325 0.00000}

# compression

test compression-1 "1 dB point of the cubic" -body {
    dict get [linearity::compression $levels $outputs] input_dbm
} -match 0.05 -result -20.0

test compression-2 "small-signal gain of the cubic, 6.02 dB" -body {
    dict get [linearity::compression $levels $outputs] gain_db
} -match 0.01 -result 6.02

test compression-3 "levels in falling order" -body {
    dict get [linearity::compression [lreverse $levels] [lreverse $outputs]] input_dbm
} -match 0.05 -result -20.0

test compression-4 "output at the 1 dB point" -body {
    dict get [linearity::compression $levels $outputs] output_dbm
} -match 0.05 -result -14.98

test compression-5 "a sweep that never compresses by 1 dB" -body {
    linearity::compression [lrange $levels 0 3] [lrange $outputs 0 3]
} -returnCodes error -match glob -result "*no 1 dB compression point*"

test compression-6 "two levels are not a sweep" -body {
    linearity::compression {-40 -20} {-34 -15}
} -returnCodes error -match glob -result "*at least 3 needed*"

test compression-7 "an output missing" -body {
    linearity::compression $levels [lrange $outputs 0 end-1]
} -returnCodes error -match glob -result "*8 input levels but 7 outputs*"

test compression-8 "an output too many" -body {
    linearity::compression [lrange $levels 0 end-1] $outputs
} -returnCodes error -match glob -result "*7 input levels but 8 outputs*"

test compression-9 "garbled output" -body {
    linearity::compression {-40 -30 -20} {-34 -24 nan}
} -returnCodes error -match glob -result "*not a number*"

test compression-10 "one level twice" -body {
    linearity::compression {-40 -30 -30 -20} {-34 -24 -24 -15}
} -returnCodes error -match glob -result "*appears twice*"

# AM-PM

# a phase of 10 deg plus 100 deg/mW of input power
set phase_levels {-40 -30 -20 -10}
set phases [lmap level $phase_levels {expr {10 + 100 * pow(10, $level / 10.0)}}]

test am_pm-1 "phase change at a level between two steps" -body {
    linearity::am_pm $phase_levels $phases -25
} -match 0.01 -result [expr {100 * (pow(10, -2.5) - 1e-4)}]

test am_pm-2 "levels in falling order" -body {
    linearity::am_pm [lreverse $phase_levels] [lreverse $phases] -25
} -match 0.01 -result [expr {100 * (pow(10, -2.5) - 1e-4)}]

test am_pm-3 "a falling phase keeps its sign" -body {
    linearity::am_pm {-40 -30 -20} {-5 -6 -9} -20
} -match 0.01 -result -4.0

test am_pm-7 "no change at the lowest level" -body {
    linearity::am_pm $phase_levels $phases -40
} -match 0.01 -result 0.0

test am_pm-4 "a phase across -180 deg is unwrapped" -body {
    linearity::am_pm {-40 -30 -20} {178 179 -178} -20
} -match 0.01 -result 4.0

test am_pm-5 "a level outside the sweep" -body {
    linearity::am_pm {-40 -30 -20} {10 11 12} -15
} -returnCodes error -match glob -result "*outside the sweep*"

test am_pm-6 "garbled phase" -body {
    linearity::am_pm {-40 -30 -20} {10 x 12} -25
} -returnCodes error -match glob -result "*not a number*"

# two tones

test two_tone-1 "intercept of the cubic at -40 dBm a tone" -body {
    dict get [two_tone_at -40] iip3_dbm
} -match 0.05 -result -10.36

test two_tone-2 "products 59.3 dB under the tones at -40 dBm" -body {
    set result [two_tone_at -40]
    expr {[dict get $result fundamental_dbm] - [dict get $result product_dbm]}
} -match 0.1 -result 59.3

test two_tone-3 "output intercept is the input one plus the gain" -body {
    set result [two_tone_at -40]
    expr {[dict get $result oip3_dbm] - [dict get $result iip3_dbm]}
} -match 0.05 -result 6.02

test two_tone-4 "the higher product sets the intercept, upper side" -body {
    set result [linearity::two_tone -35 {1e-5 1e-2 1e-2 2e-5}]
    list [dict get $result side] [format %.2f [dict get $result iip3_dbm]]
} -result {upper -8.01}

test two_tone-5 "the higher product sets the intercept, lower side" -body {
    set result [linearity::two_tone -35 {2e-5 1e-2 1e-2 1e-5}]
    list [dict get $result side] [format %.2f [dict get $result iip3_dbm]]
} -result {lower -8.01}

test two_tone-6 "the weaker tone sets the intercept" -body {
    set result [linearity::two_tone -35 {1e-5 0.5e-2 1e-2 1e-5}]
    list [dict get $result side] [format %.2f [dict get $result iip3_dbm]]
} -result {lower -8.01}

test two_tone-7 "three amplitudes" -body {
    linearity::two_tone -35 {1e-5 1e-2 1e-2}
} -returnCodes error -match glob -result "*amplitudes has 3 values, at least 4 needed*"

test two_tone-8 "a zero product" -body {
    linearity::two_tone -35 {0 1e-2 1e-2 1e-5}
} -returnCodes error -match glob -result "*must be positive*"

test two_tone-10 "five amplitudes" -body {
    linearity::two_tone -35 {1e-5 1e-2 1e-2 1e-5 1e-5}
} -returnCodes error -match glob -result "*5 amplitudes, 4 expected*"

test two_tone-9 "garbled level" -body {
    linearity::two_tone -3S {1e-5 1e-2 1e-2 1e-5}
} -returnCodes error -match glob -result "*input level is not a number*"

# intercept from two levels

test intercept-1 "products rise 3 dB per dB on the cubic" -body {
    dict get [linearity::intercept [two_tone_at -50] [two_tone_at -45]] product_slope
} -match 0.01 -result 3.0

test intercept-2 "tones rise 1 dB per dB" -body {
    dict get [linearity::intercept [two_tone_at -50] [two_tone_at -45]] fundamental_slope
} -match 0.01 -result 1.0

test intercept-3 "the lower level gives the intercept, in either order" -body {
    set low [two_tone_at -40]
    set high [two_tone_at -30]
    list [format %.3f [dict get [linearity::intercept $low $high] iip3_dbm]] \
        [format %.3f [dict get [linearity::intercept $high $low] iip3_dbm]] \
        [format %.3f [dict get $low iip3_dbm]]
} -match glob -result {-10.3* -10.3* -10.3*}

test intercept-4 "the slope farther from 3 is kept, either side" -body {
    set low [linearity::two_tone -35 {1e-5 1e-2 1e-2 1e-5}]
    set high [linearity::two_tone -30 {5.623e-5 1.778e-2 1.778e-2 1e-4}]
    set turned [linearity::two_tone -30 {1e-4 1.778e-2 1.778e-2 5.623e-5}]
    list [format %.2f [dict get [linearity::intercept $low $high] product_slope]] \
        [format %.2f [dict get [linearity::intercept $low $turned] product_slope]]
} -result {4.00 4.00}

test intercept-5 "both results at one level" -body {
    linearity::intercept [two_tone_at -40] [two_tone_at -40]
} -returnCodes error -match glob -result "*both two-tone levels*"

test intercept-6 "a result that is not a two-tone result" -body {
    linearity::intercept {input_dbm -40} [two_tone_at -35]
} -returnCodes error -match glob -result "*lacks sides*"

cleanupTests
