package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
set cases [file join $here cases]

# numbers within a part in a million, element by element
proc near {expected actual} {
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

proc cosine {amplitude phase_deg freq cycles} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set t 0.0
    expr {srand(11)}
    while {$t <= $cycles / $freq} {
        lappend times $t
        lappend values [expr {$amplitude * cos(2 * $pi * $freq * $t + $phase_deg * $pi / 180)}]
        set t [expr {$t + (0.3 + rand()) / $freq / 100}]
    }
    return [list $times $values]
}

# read_columns

test read_columns-1 "wrdata file" -body {
    concat {*}[measure::read_columns [file join $cases columns_wrdata.txt] 2]
} -match near -result {0 0 0.25 -2.5e-4 0.5 -5e-4 0.75 -7.5e-4 1 -1e-3}

test read_columns-2 "wrdata rows" -body {
    llength [measure::read_columns [file join $cases columns_wrdata.txt] 2]
} -result 5

test read_columns-3 "print file, index column counted" -body {
    lindex [measure::read_columns [file join $cases columns_print.txt] 3] end
} -match near -result {4 1 -1e-3}

test read_columns-4 "missing file" -body {
    measure::read_columns [file join $cases no_such_file.txt] 2
} -returnCodes error -match glob -result "*no file*"

test read_columns-5 "garbled line" -body {
    measure::read_columns [file join $cases columns_garbled.txt] 2
} -returnCodes error -match glob -result "*line 3 is not a number*"

test read_columns-6 "short line" -body {
    measure::read_columns [file join $cases columns_short.txt] 2
} -returnCodes error -match glob -result "*line 2 has 1 columns, 2 expected*"

test read_columns-7 "wrong column count" -body {
    measure::read_columns [file join $cases columns_wrdata.txt] 3
} -returnCodes error -match glob -result "*line 1 has 2 columns, 3 expected*"

test read_columns-8 "NaN" -body {
    measure::read_columns [file join $cases columns_nan.txt] 2
} -returnCodes error -match glob -result "*line 2 is not a number (nan)*"

test read_columns-9 "no rows" -body {
    measure::read_columns [file join $cases columns_empty.txt] 2
} -returnCodes error -match glob -result "*holds no rows*"

test read_columns-10 "last line cut off" -body {
    measure::read_columns [file join $cases columns_cut.txt] 2
} -returnCodes error -match glob -result "*line 3 is not a number*"

test read_columns-11 "column count not a number" -body {
    measure::read_columns [file join $cases columns_wrdata.txt] two
} -returnCodes error -match glob -result "*positive integer*"

# unwrap

test unwrap-1 "rising through 180" -body {
    measure::unwrap {170 -170 -150}
} -match near -result {170 190 210}

test unwrap-2 "falling through -180" -body {
    measure::unwrap {-170 170 150}
} -match near -result {-170 -190 -210}

test unwrap-3 "steps under 180 kept" -body {
    measure::unwrap {0 90 179 268 357}
} -match near -result {0 90 179 268 357}

test unwrap-4 "two turns" -body {
    measure::unwrap {0 120 -120 0 120 -120 0}
} -match near -result {0 120 240 360 480 600 720}

test unwrap-5 "NaN" -body {
    measure::unwrap {0 NaN 10}
} -returnCodes error -match glob -result "*item 1 is not a number*"

test unwrap-6 "empty" -body {
    measure::unwrap {}
} -returnCodes error -match glob -result "*0 values*"

# phase_deg and db

test phase_deg-1 "four quadrants" -body {
    list [measure::phase_deg 1 1] [measure::phase_deg -1 1] [measure::phase_deg -1 -1] [measure::phase_deg 1 -1]
} -match near -result {45 135 -135 -45}

test phase_deg-2 "negative real axis" -body {
    measure::phase_deg -2 0
} -match near -result 180

test phase_deg-3 "zero" -body {
    measure::phase_deg 0 0
} -returnCodes error -match glob -result "*no phase*"

test phase_deg-4 "not a number" -body {
    measure::phase_deg 1 j
} -returnCodes error -match glob -result "*im is not a number*"

test db-1 "voltage ratio, not power" -body {
    list [measure::db 0.5 0] [measure::db 0 10] [measure::db 3 -4]
} -match near -result {-6.0205999 20 13.9794001}

test db-2 "zero" -body {
    measure::db 0 0
} -returnCodes error -match glob -result "*no level*"

test db-3 "infinite" -body {
    measure::db 1e400 0
} -returnCodes error -match glob -result "*out of range*"

# demod

test demod-1 "+30 degrees on uneven steps" -body {
    lassign [cosine 0.7 30 2.45e9 12] times values
    lassign [measure::demod $times $values 2.45e9 [expr {0.37 / 2.45e9}] 10] amplitude phase
    format "%.3f %.2f" $amplitude $phase
} -result "0.700 30.00"

test demod-2 "-30 degrees" -body {
    lassign [cosine 0.7 -30 2.45e9 12] times values
    lassign [measure::demod $times $values 2.45e9 [expr {1.0 / 2.45e9}] 10] amplitude phase
    format "%.3f %.2f" $amplitude $phase
} -result "0.700 -30.00"

test demod-3 "-150 degrees, a different amplitude" -body {
    lassign [cosine 2.0 -150 1e6 4] times values
    lassign [measure::demod $times $values 1e6 0 3] amplitude phase
    format "%.3f %.2f" $amplitude $phase
} -result "2.000 -150.00"

test demod-4 "window past the samples" -body {
    lassign [cosine 0.7 30 2.45e9 12] times values
    measure::demod $times $values 2.45e9 [expr {3.0 / 2.45e9}] 10
} -returnCodes error -match glob -result "*outside the samples*"

test demod-5 "window before the samples" -body {
    lassign [cosine 0.7 30 2.45e9 12] times values
    measure::demod $times $values 2.45e9 [expr {-1.0 / 2.45e9}] 2
} -returnCodes error -match glob -result "*outside the samples*"

test demod-6 "whole cycles only" -body {
    lassign [cosine 0.7 30 2.45e9 12] times values
    measure::demod $times $values 2.45e9 0 2.5
} -returnCodes error -match glob -result "*cycles must be a positive integer*"

test demod-7 "unequal lengths" -body {
    measure::demod {0 1 2 3} {0 1 2} 1 0 1
} -returnCodes error -match glob -result "*4 times but 3 values*"

test demod-8 "NaN sample" -body {
    measure::demod {0 1 2 3} {0 nan 2 3} 1 0 1
} -returnCodes error -match glob -result "*values item 1 is not a number*"

test demod-9 "times out of order" -body {
    measure::demod {0 2 1 3} {0 1 2 3} 1 0 1
} -returnCodes error -match glob -result "*do not increase*"

# dnl

test code_currents-1 "currents in code order" -body {
    measure::code_currents [file join $cases currents_good.txt] 3
} -match near -result {1.0e-3 2.5e-3 3.0e-3}

test code_currents-2 "codes out of order" -body {
    measure::code_currents [file join $cases currents_swapped.txt] 3
} -returnCodes error -match glob -result {*row 2 is for gain code 2*, 1 expected}

test code_currents-3 "fewer codes than asked" -body {
    measure::code_currents [file join $cases currents_good.txt] 32
} -returnCodes error -match glob -result {*holds 3 gain codes, 32 expected}

test code_currents-4 "missing file" -body {
    measure::code_currents [file join $cases no_such_file.txt] 3
} -returnCodes error -match glob -result {*no_such_file.txt*}

test dnl-1 "ideal ramp" -body {
    set result [measure::dnl {0 1 2 3 4}]
    list {*}[dict get $result dnl] [dict get $result dnl_max] [dict get $result monotonic]
} -match near -result {0 0 0 0 0 1}

test dnl-2 "widest step first" -body {
    set result [measure::dnl {0 2.5 3 3.5 4}]
    list {*}[dict get $result dnl] [dict get $result dnl_max] [dict get $result monotonic]
} -match near -result {1.5 -0.5 -0.5 -0.5 1.5 1}

test dnl-3 "widest step last" -body {
    set result [measure::dnl {0 0.5 1 1.5 4}]
    list {*}[dict get $result dnl] [dict get $result dnl_max] [dict get $result monotonic]
} -match near -result {-0.5 -0.5 -0.5 1.5 1.5 1}

test dnl-4 "backward step first" -body {
    set result [measure::dnl {0 -0.2 1.2 2.6 4}]
    list [dict get $result dnl_max] [dict get $result monotonic]
} -match near -result {1.2 0}

test dnl-5 "backward step last" -body {
    set result [measure::dnl {0 1.4 2.8 4.2 4}]
    list [dict get $result dnl_max] [dict get $result monotonic]
} -match near -result {1.2 0}

test dnl-6 "falling transfer" -body {
    set result [measure::dnl {4e-3 3e-3 2e-3 1e-3 0}]
    list [dict get $result dnl_max] [dict get $result monotonic]
} -match near -result {0 1}

test dnl-7 "bit 3 of four units: -4.44 LSB at 7 to 8, +4.74 at 15 to 16" -body {
    set currents [lmap row [measure::read_columns [file join $cases dnl_bit3 stage_current.txt] 2] {lindex $row 1}]
    set result [measure::dnl $currents]
    list [lindex [dict get $result dnl] 7] [lindex [dict get $result dnl] 15] [dict get $result dnl_max] [dict get $result monotonic]
} -match near -result {-4.4444444 4.7407407 4.7407407 0}

test dnl-8 "two codes" -body {
    measure::dnl {0 1}
} -returnCodes error -match glob -result "*at least 3*"

test dnl-9 "flat transfer" -body {
    measure::dnl {1 2 1}
} -returnCodes error -match glob -result "*no LSB*"

test dnl-10 "NaN" -body {
    measure::dnl {0 1 nan 3}
} -returnCodes error -match glob -result "*not a number*"

# mu

test mu-1 "matched 6 dB attenuator" -body {
    measure::mu {0 0} {0.5 0} {0.5 0} {0 0}
} -match near -result {4 4}

test mu-2 "input mismatched, mu and mu' differ" -body {
    measure::mu {0.5 0} {0.5 0} {0.5 0} {0 0}
} -match near -result {2 1.3333333}

test mu-3 "output mismatched" -body {
    measure::mu {0 0} {0.5 0} {0.5 0} {0.5 0}
} -match near -result {1.3333333 2}

test mu-4 "imaginary reflections need the conjugate" -body {
    measure::mu {0 0.5} {0.5 0} {0.5 0} {0 0.5}
} -match near -result {1.5 1.5}

test mu-5 "not a pair" -body {
    measure::mu {0 0 0} {0.5 0} {0.5 0} {0 0}
} -returnCodes error -match glob -result "*s11 must be a {re im} pair*"

test mu-6 "NaN" -body {
    measure::mu {0 0} {0.5 0} {nan 0} {0 0}
} -returnCodes error -match glob -result "*s21 re is not a number*"

test mu-7 "no transmission, no reflection" -body {
    measure::mu {0 0} {0 0} {0.5 0} {0 0}
} -returnCodes error -match glob -result "*undefined*"

# calibrate

test calibrate-1 "0 dB inside the range" -body {
    set result [measure::calibrate {0 {-3 -1 0.4 2} 1 {-4 -2 -0.3 0.2}}]
    list [dict get $result target] {*}[dict get $result codes]
} -match near -result {0 2 3}

test calibrate-2 "same, phase codes given in the other order" -body {
    set result [measure::calibrate {1 {-3 -1 0.4 2} 0 {-4 -2 -0.3 0.2}}]
    list [dict get $result target] {*}[dict get $result codes]
} -match near -result {0 3 2}

test calibrate-3 "clamped up to the weakest code-0 gain, tie to the lower code" -body {
    set result [measure::calibrate {0 {1 2 3} 1 {1.5 2.5 3.5}}]
    list [dict get $result target] {*}[dict get $result codes]
} -match near -result {1.5 0 0}

test calibrate-4 "clamped down to the lowest top gain, tie to the lower code" -body {
    set result [measure::calibrate {0 {-5 -4 -3} 1 {-6 -5 -3.5}}]
    list [dict get $result target] {*}[dict get $result codes]
} -match near -result {-3.5 1 2}

test calibrate-5 "bounds found whichever phase code holds them" -body {
    set result [measure::calibrate {0 {-6 -5 -3.5} 1 {-5 -4 -3}}]
    list [dict get $result low] [dict get $result high]
} -match near -result {-5 -3.5}

test calibrate-6 "no common range, target at the midpoint" -body {
    set result [measure::calibrate {0 {1 2} 1 {-3 -2}}]
    list [dict get $result target] {*}[dict get $result codes]
} -match near -result {-0.5 0 1}

test calibrate-7 "phase code missing" -body {
    measure::calibrate {0 {1 2} 2 {1 2}}
} -returnCodes error -match glob -result "*must run from 0 to 1*"

test calibrate-8 "unequal gain codes" -body {
    measure::calibrate {0 {1 2 3} 1 {1 2}}
} -returnCodes error -match glob -result "*phase code 1 has 2 gain codes*"

test calibrate-9 "NaN" -body {
    measure::calibrate {0 {1 2 3} 1 {1 NaN 3}}
} -returnCodes error -match glob -result "*not a number*"

test calibrate-10 "empty" -body {
    measure::calibrate {}
} -returnCodes error -match glob -result "*non-empty*"

# target, nearest, highest and lowest

test target-1 "0 dB inside the range, either order" -body {
    list [measure::target {-3 -4} {2 0.2}] [measure::target {-4 -3} {0.2 2}]
} -match near -result {0 0}

test target-2 "clamped to the weakest low and the lowest high" -body {
    list [measure::target {1.5 1} {3 3.5}] [measure::target {-6 -5} {-3.5 -3}]
} -match near -result {1.5 -3.5}

test target-3 "unequal lists" -body {
    measure::target {1 2} {3}
} -returnCodes error -match glob -result "*2 lows and 1 highs*"

test overlap-1 "lowest top gain less highest bottom gain" -body {
    measure::overlap {-3.2 -1.7 -2.5} {4.1 2.9 5.0}
} -match near -result 4.6

test overlap-2 "no overlap, bounds first and last in either order" -body {
    list [measure::overlap {5.78 5.1} {5.29 6.0}] [measure::overlap {5.1 5.78} {6.0 5.29}]
} -match near -result {-0.49 -0.49}

test overlap-3 "garbled value" -body {
    measure::overlap {1.0 -2.x} {3.0 4.0}
} -returnCodes error -match glob -result "*lows item 1 is not a number*"

test overlap-4 "no values" -body {
    measure::overlap {} {}
} -returnCodes error -match glob -result "*lows has 0 values*"

test overlap-5 "unequal lists" -body {
    measure::overlap {1 2} {3}
} -returnCodes error -match glob -result "*2 lows and 1 highs*"

test nearest-1 "nearer code wins, whatever the order given" -body {
    list [measure::nearest {4 -0.5 5 0.1} 0] [measure::nearest {5 0.1 4 -0.5} 0] [measure::nearest {4 -0.1 5 0.5} 0]
} -result {5 5 4}

test nearest-2 "tie to the lower code" -body {
    measure::nearest {7 0.25 6 -0.25} 0
} -result 6

test nearest-3 "garbled value" -body {
    measure::nearest {4 x} 0
} -returnCodes error -match glob -result "*not a number*"

test highest-1 "both orders" -body {
    list [measure::highest {-9 -3 -7}] [measure::highest {-3 -7 -9}] [measure::lowest {-9 -3 -7}] [measure::lowest {-3 -7 -9}]
} -match near -result {-3 -3 -9 -9}

test highest-2 "empty" -body {
    measure::highest {}
} -returnCodes error -match glob -result "*0 values*"

# spread, worst and monotonic

test spread-1 "both orders" -body {
    list [measure::spread {1 -2 3}] [measure::spread {3 -2 1}] [measure::spread {-2 1 3}]
} -match near -result {5 5 5}

test worst-1 "largest magnitude first and last" -body {
    list [measure::worst {-4 1 3}] [measure::worst {1 3 -4}] [measure::worst {4 -3}] [measure::worst {-3 4}]
} -match near -result {-4 -4 4 4}

test spread-2 "garbled" -body {
    measure::spread {1 x 3}
} -returnCodes error -match glob -result "*not a number*"

test monotonic-1 "rising, flat step allowed" -body {
    list [measure::monotonic {1 2 2 3} 1] [measure::monotonic {1 2 2 3} -1]
} -result {1 0}

test monotonic-2 "falling" -body {
    list [measure::monotonic {3 2 1} -1] [measure::monotonic {3 2 1} 1]
} -result {1 0}

test monotonic-3 "backward step first and last" -body {
    list [measure::monotonic {2 1 3 4} 1] [measure::monotonic {1 2 3 2.9} 1]
} -result {0 0}

test monotonic-4 "bad sign" -body {
    measure::monotonic {1 2} 0
} -returnCodes error -match glob -result "*sign must be 1 or -1*"

# steps, evenness and phase change

test steps-1 "largest step in mid-range, falling phases" -body {
    set result [measure::steps {0 -1 -2 -6 -7 -8}]
    list [dict get $result largest] [dict get $result mean] [dict get $result ratio]
} -match near -result {4 1.6 2.5}

test steps-2 "largest step first and last" -body {
    set first [measure::steps {0 4 5 6 7 8}]
    set last [measure::steps {0 1 2 3 4 8}]
    list [dict get $first largest] [dict get $last largest] [dict get $first mean] [dict get $last mean]
} -match near -result {4 4 1.6 1.6}

test steps-3 "a step back counts against the largest only" -body {
    set result [measure::steps {0 2 1 3}]
    list [dict get $result largest] [dict get $result mean]
} -match near -result {2 1}

test steps-4 "no range" -body {
    measure::steps {1 1 1}
} -returnCodes error -match glob -result "*no range*"

test steps-5 "one code" -body {
    measure::steps {1}
} -returnCodes error -match glob -result "*at least 2 needed*"

test steps-6 "garbled" -body {
    measure::steps {0 1 x 3}
} -returnCodes error -match glob -result "*not a number*"

test evenness-1 "even steps" -body {
    set result [measure::evenness {0 -1 -2 -3}]
    list [dict get $result rms] [dict get $result peak]
} -match near -result {0 0}

test evenness-2 "one code half a step out, either sign" -body {
    set ahead [measure::evenness {0 1.5 2 3}]
    set behind [measure::evenness {0 0.5 2 3}]
    list [dict get $ahead rms] [dict get $ahead peak] [dict get $behind rms] [dict get $behind peak]
} -match near -result {0.25 0.5 0.25 0.5}

test evenness-3 "falling phases" -body {
    set result [measure::evenness {10 8 7 4}]
    list [dict get $result rms] [dict get $result peak]
} -match near -result {0.5 1}

test evenness-4 "NaN" -body {
    measure::evenness {0 NaN 2}
} -returnCodes error -match glob -result "*not a number*"

test phase_change-1 "largest change first and last" -body {
    list [measure::phase_change {10 20 30} {13 21 30}] [measure::phase_change {10 20 30} {10 21 27}]
} -match near -result {3 3}

test phase_change-2 "either sign, either order" -body {
    list [measure::phase_change {10 20} {11 16}] [measure::phase_change {11 16} {10 20}]
} -match near -result {4 4}

test phase_change-3 "wrapped across 180 degrees" -body {
    list [measure::phase_change {179 -179} {-179 179}] [measure::phase_change {0} {350}]
} -match near -result {2 10}

test phase_change-4 "unequal lists" -body {
    measure::phase_change {1 2} {1}
} -returnCodes error -match glob -result "*2 reference phases against 1*"

test phase_change-5 "garbled" -body {
    measure::phase_change {1 2} {1 y}
} -returnCodes error -match glob -result "*not a number*"

# trim_points

test trim_points-1 "lowest and highest gain codes after the fixed codes" -body {
    measure::trim_points {4 3 1 5 9 7 2 4} {0 7 3}
} -result {0 7 3 2 4}

test trim_points-2 "a fixed code passes the choice on, at either end" -body {
    list [measure::trim_points {1 3 4 6 2} {0 4}] [measure::trim_points {5 3 4 2 8} {0 4}]
} -result {{0 4 1 3} {0 4 3 2}}

test trim_points-3 "ties go to the lower phase code at the bottom, the higher at the top" -body {
    measure::trim_points {5 2 2 7 7 5} {0}
} -result {0 1 4}

test trim_points-4 "too few codes left" -body {
    measure::trim_points {1 2 3} {0 2}
} -returnCodes error -match glob -result "*leaves 1 phase codes*"

test trim_points-5 "fixed code outside the table" -body {
    measure::trim_points {1 2 3 4} {0 4}
} -returnCodes error -match glob -result "*'4' is not one of the table's 4 codes*"

test trim_points-6 "garbled gain code" -body {
    measure::trim_points {1 2 x 4} {0}
} -returnCodes error -match glob -result "*not a number*"

test trim_points-7 "fixed code twice" -body {
    measure::trim_points {1 2 3 4 5} {0 0}
} -returnCodes error -match glob -result "*given twice*"

# transducer_db

test transducer_db-1 "half the EMF into a matched load is 0 dB" -body {
    list [measure::transducer_db 3.16e-3 6.32e-3] [measure::transducer_db 63.2e-3 63.2e-3] [measure::transducer_db 15.8e-3 63.2e-3]
} -match near -result {0 6.020599913 -6.020599913}

test transducer_db-2 "no output" -body {
    measure::transducer_db 0 6.32e-3
} -returnCodes error -match glob -result "*must be positive*"

test transducer_db-3 "garbled" -body {
    measure::transducer_db 1e-3 nan
} -returnCodes error -match glob -result "*not a number*"

# phases_against

test phases_against-1 "unwrapped in code order, against the reference code" -body {
    measure::phases_against {0 63 32 10 50} {170 -20 80 130 10} 0
} -match near -result {0 -190 -90 -40 -160}

test phases_against-2 "reference in the middle of the list" -body {
    measure::phases_against {63 0 32} {10 -170 100} 0
} -match near -result {-180 0 -90}

test phases_against-3 "reference code missing" -body {
    measure::phases_against {1 2} {0 10} 0
} -returnCodes error -match glob -result "*reference code 0 is not among*"

test phases_against-4 "code given twice" -body {
    measure::phases_against {0 1 1} {0 10 20} 0
} -returnCodes error -match glob -result "*given twice*"

test phases_against-5 "unequal lists" -body {
    measure::phases_against {0 1 2} {0 10} 0
} -returnCodes error -match glob -result "*differ in length*"

# burst_figures

proc bursts {name} {
    set columns [lrepeat 6 {}]
    foreach row [measure::read_columns [file join $::cases $name] 6] {
        for {set column 0} {$column < 6} {incr column} {
            lset columns $column [concat [lindex $columns $column] [lindex $row $column]]
        }
    }
    lset columns 0 [lmap code [lindex $columns 0] {expr {int($code)}}]
    return [measure::burst_figures {*}$columns]
}

test burst_figures-1 "five points, worst of each figure at a different point" -body {
    set figures [bursts bursts_good.txt]
    lmap key {small_signal_error compression spread phase_error} {dict get $figures $key}
} -match near -result {0.06 0.45 0.8 1.5}

test burst_figures-2 "relative phases, unwrapped across 180 degrees" -body {
    dict get [bursts bursts_good.txt] large_relative
} -match near -result {0 -181.5 -90.5 -41.5 -160.7}

test burst_figures-3 "the same points in the other order" -body {
    set figures [bursts bursts_reversed.txt]
    lmap key {small_signal_error compression spread phase_error} {dict get $figures $key}
} -match near -result {0.06 0.45 0.8 1.5}

test burst_figures-4 "garbled row" -body {
    bursts bursts_garbled.txt
} -returnCodes error -match glob -result "*not a number*"

test burst_figures-5 "a point short" -body {
    measure::burst_figures {0 63 32} {1 2 3} {0 10 20} {1 2 3} {1 2 3} {0 5}
} -returnCodes error -match glob -result "*large_deg holds 2 values for 3 points*"

cleanupTests
