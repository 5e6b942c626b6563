package provide linearity 1.0
package require measure

namespace eval linearity {
    variable resistance 50.0
}

# power in dBm of a peak amplitude across the port resistance
proc linearity::dbm {amplitude} {
    variable resistance
    set amplitude [measure::Number linearity::dbm amplitude $amplitude]
    if {$amplitude <= 0} {
        error "linearity::dbm: amplitude must be positive, got $amplitude"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

# peak EMF of a source behind the port resistance with this available power
proc linearity::source_amplitude {dbm} {
    variable resistance
    set dbm [measure::Number linearity::source_amplitude power $dbm]
    return [expr {sqrt(8.0 * $resistance * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# time and value columns of a wrdata file of one vector
proc linearity::trace {path} {
    set times {}
    set values {}
    foreach row [measure::read_columns $path 2] {
        lappend times [lindex $row 0]
        lappend values [lindex $row 1]
    }
    return [list $times $values]
}

# {amplitude phase_deg} of each frequency over one window, which must hold
# whole cycles of every frequency so that the tones do not leak into each other
proc linearity::tones {times values frequencies start duration} {
    set caller linearity::tones
    set frequencies [measure::Numbers $caller frequencies $frequencies]
    set duration [measure::Number $caller duration $duration]
    if {$duration <= 0} {
        error "$caller: duration must be positive, got $duration"
    }
    set result {}
    foreach frequency $frequencies {
        set cycles [expr {$frequency * $duration}]
        set whole [expr {round($cycles)}]
        if {$whole < 1 || abs($cycles - $whole) > 1e-6 * $cycles} {
            error "$caller: [format %.6g $duration] s holds [format %.6g $cycles] cycles of [format %.6g $frequency] Hz, not a whole number"
        }
        lappend result [measure::demod $times $values $frequency $start $whole]
    }
    return $result
}

proc linearity::Sorted {caller inputs others} {
    set inputs [measure::Numbers $caller "input levels" $inputs 3]
    set pairs {}
    foreach input $inputs other $others {
        if {$other eq ""} {
            error "$caller: [llength $inputs] input levels but [llength $others] outputs"
        }
        lappend pairs [list $input [measure::Number $caller "output at $input dBm" $other]]
    }
    if {[llength $others] != [llength $inputs]} {
        error "$caller: [llength $inputs] input levels but [llength $others] outputs"
    }
    set pairs [lsort -real -index 0 $pairs]
    set previous {}
    foreach pair $pairs {
        if {$previous ne "" && [lindex $pair 0] == $previous} {
            error "$caller: input level $previous appears twice"
        }
        set previous [lindex $pair 0]
    }
    return $pairs
}

# Input 1 dB compression point from a sweep of available input power against
# output power, both in dBm, in any order. The gain at the lowest level is
# the small-signal reference. Between the last level above the point and the
# first below it, the gain in dB is interpolated against the input power in
# mW, in which a third-order compression grows almost linearly; in dBm the
# same 3 dB steps read the point 0.15 dB low.
proc linearity::compression {inputs outputs} {
    set caller linearity::compression
    set pairs [Sorted $caller $inputs $outputs]
    set reference [expr {[lindex $pairs 0 1] - [lindex $pairs 0 0]}]
    set target [expr {$reference - 1.0}]
    set previous [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        lassign $previous in0 out0
        lassign $pair in1 out1
        set gain0 [expr {$out0 - $in0}]
        set gain1 [expr {$out1 - $in1}]
        if {$gain1 <= $target} {
            set power [Between $in0 $in1 [expr {($target - $gain0) / ($gain1 - $gain0)}]]
            set level [expr {10.0 * log10($power)}]
            return [dict create input_dbm $level output_dbm [expr {$level + $target}] gain_db $reference]
        }
        set previous $pair
    }
    lassign [lindex $pairs end] in1 out1
    error [format "%s: the gain falls by %.2f dB at most, up to %.1f dBm, so there is no 1 dB compression point" \
        $caller [expr {$reference - ($out1 - $in1)}] $in1]
}

# power in mW at a fraction of the way from one level in dBm to another
proc linearity::Between {low high fraction} {
    set low [expr {pow(10.0, $low / 10.0)}]
    set high [expr {pow(10.0, $high / 10.0)}]
    return [expr {$low + $fraction * ($high - $low)}]
}

# phase change of the output from the lowest level to a given input level,
# interpolated against the input power in mW as for the compression; the
# phases are unwrapped in the order of the levels
proc linearity::am_pm {inputs phases_deg level} {
    set caller linearity::am_pm
    set pairs [Sorted $caller $inputs $phases_deg]
    set level [measure::Number $caller level $level]
    set levels {}
    set phases {}
    foreach pair $pairs {
        lappend levels [lindex $pair 0]
        lappend phases [lindex $pair 1]
    }
    set phases [measure::unwrap $phases]
    if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
        error "$caller: level $level dBm lies outside the sweep ([lindex $levels 0] to [lindex $levels end] dBm)"
    }
    set powers [lmap value $levels {expr {pow(10.0, $value / 10.0)}}]
    set power [expr {pow(10.0, $level / 10.0)}]
    return [expr {[measure::Interpolate $powers $phases $power] - [lindex $phases 0]}]
}

# Third-order intercept from one two-tone level: the available power of
# each tone in dBm and the output amplitudes at 2 f1 - f2, f1, f2 and
# 2 f2 - f1. Each side gives P_in + (P_fundamental - P_product) / 2, and the
# lower of the two is kept.
proc linearity::two_tone {input_dbm amplitudes} {
    set caller linearity::two_tone
    set input [measure::Number $caller "input level" $input_dbm]
    set amplitudes [measure::Numbers $caller amplitudes $amplitudes 4]
    if {[llength $amplitudes] != 4} {
        error "$caller: [llength $amplitudes] amplitudes, 4 expected (2 f1 - f2, f1, f2, 2 f2 - f1)"
    }
    set levels [lmap amplitude $amplitudes {dbm $amplitude}]
    set sides {}
    foreach side {lower upper} fundamental [lrange $levels 1 2] product [list [lindex $levels 0] [lindex $levels 3]] {
        set rejection [expr {$fundamental - $product}]
        lappend sides [dict create side $side fundamental_dbm $fundamental product_dbm $product \
            iip3_dbm [expr {$input + $rejection / 2.0}] oip3_dbm [expr {$fundamental + $rejection / 2.0}]]
    }
    lassign $sides worst other
    if {[dict get $other iip3_dbm] < [dict get $worst iip3_dbm]} {
        set worst $other
    }
    return [dict merge $worst [dict create input_dbm $input sides $sides]]
}

# Slopes in dB per dB between two two-tone levels, side by side, and the
# intercept at the lower level. Each kind of slope keeps the side farther
# from its ideal (3 for the products, 1 for the tones).
proc linearity::intercept {first second} {
    set caller linearity::intercept
    foreach result [list $first $second] {
        foreach key {input_dbm sides iip3_dbm oip3_dbm} {
            if {[catch {dict get $result $key}]} {
                error "$caller: a two-tone result lacks $key"
            }
        }
    }
    if {[dict get $first input_dbm] > [dict get $second input_dbm]} {
        lassign [list $first $second] second first
    }
    set step [expr {[dict get $second input_dbm] - [dict get $first input_dbm]}]
    if {$step <= 0} {
        error "$caller: both two-tone levels are at [dict get $first input_dbm] dBm"
    }
    set product_slope {}
    set fundamental_slope {}
    foreach low [dict get $first sides] high [dict get $second sides] {
        set slope [expr {([dict get $high product_dbm] - [dict get $low product_dbm]) / $step}]
        if {$product_slope eq "" || abs($slope - 3.0) > abs($product_slope - 3.0)} {
            set product_slope $slope
        }
        set slope [expr {([dict get $high fundamental_dbm] - [dict get $low fundamental_dbm]) / $step}]
        if {$fundamental_slope eq "" || abs($slope - 1.0) > abs($fundamental_slope - 1.0)} {
            set fundamental_slope $slope
        }
    }
    return [dict create iip3_dbm [dict get $first iip3_dbm] oip3_dbm [dict get $first oip3_dbm] \
        product_slope $product_slope fundamental_slope $fundamental_slope \
        iip3_shift_db [expr {[dict get $second iip3_dbm] - [dict get $first iip3_dbm]}]]
}
