package provide measure 1.0

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# input checks

proc measure::Number {caller what value} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
        error "$caller: $what is not a number ([string range $value 0 40])"
    }
    set number [expr {double([string trim $value])}]
    if {abs($number) == Inf} {
        error "$caller: $what is out of range ($value)"
    }
    return $number
}

proc measure::Numbers {caller what values {least 1}} {
    if {[catch {llength $values} count]} {
        error "$caller: $what is not a list"
    }
    if {$count < $least} {
        error "$caller: $what has $count values, at least $least needed"
    }
    set numbers {}
    set index 0
    foreach value $values {
        lappend numbers [Number $caller "$what item $index" $value]
        incr index
    }
    return $numbers
}

proc measure::Complex {caller what pair} {
    if {[catch {llength $pair} count] || $count != 2} {
        error "$caller: $what must be a {re im} pair, got {$pair}"
    }
    return [list [Number $caller "$what re" [lindex $pair 0]] [Number $caller "$what im" [lindex $pair 1]]]
}

# complex arithmetic on {re im} pairs

proc measure::Cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::Cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "measure::Cdiv: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::Csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc measure::Conj {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

proc measure::Cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# ngspice wrdata or print output

proc measure::read_columns {file ncols} {
    set caller measure::read_columns
    if {![string is integer -strict $ncols] || $ncols < 1} {
        error "$caller: column count must be a positive integer, got '$ncols'"
    }
    if {![file isfile $file]} {
        error "$caller: no file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # Text above an Index line is the header of an ngspice print page, and
    # any other line that is not a row of numbers is garbled.
    set rows {}
    set pending {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^-{8,}$} $line]} {
            continue
        }
        if {[regexp {^Index\s} $line]} {
            set pending {}
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[catch {
            set row {}
            foreach field $fields {
                lappend row [Number $caller "$file line $number" $field]
            }
        } message]} {
            lappend pending $number $message
            continue
        }
        if {[llength $pending]} {
            error [lindex $pending 1]
        }
        if {[llength $fields] != $ncols} {
            error "$caller: $file line $number has [llength $fields] columns, $ncols expected"
        }
        lappend rows $row
    }
    if {[llength $pending]} {
        error [lindex $pending 1]
    }
    if {![llength $rows]} {
        error "$caller: $file holds no rows"
    }
    return $rows
}

proc measure::unwrap {phases_deg} {
    set phases [Numbers measure::unwrap phases $phases_deg]
    set previous [lindex $phases 0]
    set result [list $previous]
    set total $previous
    foreach phase [lrange $phases 1 end] {
        set step [expr {$phase - $previous}]
        set step [expr {$step - 360.0 * floor(($step + 180.0) / 360.0)}]
        set total [expr {$total + $step}]
        lappend result $total
        set previous $phase
    }
    return $result
}

proc measure::phase_deg {re im} {
    variable pi
    set re [Number measure::phase_deg re $re]
    set im [Number measure::phase_deg im $im]
    if {$re == 0.0 && $im == 0.0} {
        error "measure::phase_deg: zero has no phase"
    }
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc measure::db {re im} {
    set re [Number measure::db re $re]
    set im [Number measure::db im $im]
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0.0} {
        error "measure::db: zero has no level in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc measure::Interpolate {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc measure::demod {times values freq t_start cycles} {
    variable pi
    set caller measure::demod
    set times [Numbers $caller times $times 2]
    set values [Numbers $caller values $values 2]
    if {[llength $times] != [llength $values]} {
        error "$caller: [llength $times] times but [llength $values] values"
    }
    set freq [Number $caller frequency $freq]
    set t_start [Number $caller "start time" $t_start]
    if {$freq <= 0} {
        error "$caller: frequency must be positive, got $freq"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "$caller: cycles must be a positive integer, got '$cycles'"
    }
    set previous -Inf
    foreach t $times {
        if {$t <= $previous} {
            error "$caller: times do not increase at $t"
        }
        set previous $t
    }

    # window of whole carrier cycles
    set t_stop [expr {$t_start + $cycles / $freq}]
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 / $freq}]
    if {$t_start < $first - $slack || $t_stop > $last + $slack} {
        error "$caller: window $t_start to $t_stop lies outside the samples ($first to $last)"
    }
    set t_start [expr {max($t_start, $first)}]
    set t_stop [expr {min($t_stop, $last)}]

    set grid [list $t_start]
    set samples [list [Interpolate $times $values $t_start]]
    foreach t $times v $values {
        if {$t > $t_start && $t < $t_stop} {
            lappend grid $t
            lappend samples $v
        }
    }
    lappend grid $t_stop
    lappend samples [Interpolate $times $values $t_stop]

    # trapezoidal integration against the carrier
    set omega [expr {2.0 * $pi * $freq}]
    set in_phase 0.0
    set quadrature 0.0
    set t0 [lindex $grid 0]
    set v0 [lindex $samples 0]
    foreach t1 [lrange $grid 1 end] v1 [lrange $samples 1 end] {
        set half [expr {0.5 * ($t1 - $t0)}]
        set in_phase [expr {$in_phase + $half * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set quadrature [expr {$quadrature + $half * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
        set t0 $t1
        set v0 $v1
    }
    set scale [expr {2.0 / ($t_stop - $t_start)}]
    set in_phase [expr {$in_phase * $scale}]
    set quadrature [expr {$quadrature * $scale}]

    # A cos(w t + phi) gives I = A cos(phi) and Q = -A sin(phi)
    set amplitude [expr {hypot($in_phase, $quadrature)}]
    set phase [expr {atan2(-$quadrature, $in_phase) * 180.0 / $pi}]
    return [list $amplitude $phase]
}

proc measure::dnl {currents} {
    set caller measure::dnl
    set currents [Numbers $caller currents $currents 3]
    set steps [expr {[llength $currents] - 1}]
    set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / $steps}]
    if {$lsb == 0.0} {
        error "$caller: first and last codes give the same output, so there is no LSB"
    }
    set dnl {}
    set largest 0.0
    set monotonic 1
    set previous [lindex $currents 0]
    foreach current [lrange $currents 1 end] {
        set value [expr {($current - $previous) / $lsb - 1.0}]
        lappend dnl $value
        set largest [expr {max($largest, abs($value))}]
        if {$value < -1.0} {
            set monotonic 0
        }
        set previous $current
    }
    return [dict create dnl $dnl dnl_max $largest monotonic $monotonic]
}

# Stage currents of gain codes 0 to count - 1 from rows {code current}
# in code order, as the dnl bench writes them.
proc measure::code_currents {file count} {
    set rows [read_columns $file 2]
    if {[llength $rows] != $count} {
        error "$file holds [llength $rows] gain codes, $count expected"
    }
    set currents {}
    set code 0
    foreach row $rows {
        lassign $row given current
        if {abs($given - $code) > 1e-6} {
            error "$file row [expr {$code + 1}] is for gain code $given, $code expected"
        }
        lappend currents $current
        incr code
    }
    return $currents
}

proc measure::mu {s11 s12 s21 s22} {
    set caller measure::mu
    set s11 [Complex $caller s11 $s11]
    set s12 [Complex $caller s12 $s12]
    set s21 [Complex $caller s21 $s21]
    set s22 [Complex $caller s22 $s22]

    set loop [Cmul $s12 $s21]
    set delta [Csub [Cmul $s11 $s22] $loop]
    set input [expr {[Cabs [Csub $s22 [Cmul $delta [Conj $s11]]]] + [Cabs $loop]}]
    set output [expr {[Cabs [Csub $s11 [Cmul $delta [Conj $s22]]]] + [Cabs $loop]}]
    if {$input == 0.0 || $output == 0.0} {
        error "$caller: mu is undefined for these S-parameters (zero denominator)"
    }
    set mu [expr {(1.0 - [Cabs $s11] ** 2) / $input}]
    set mu_prime [expr {(1.0 - [Cabs $s22] ** 2) / $output}]
    return [list $mu $mu_prime]
}

proc measure::calibrate {s21_table} {
    set caller measure::calibrate
    if {[catch {dict size $s21_table} count] || $count == 0} {
        error "$caller: S21 table must be a non-empty dict of phase code to S21 list"
    }
    set codes [lsort -integer [dict keys $s21_table]]
    for {set p 0} {$p < $count} {incr p} {
        if {[lindex $codes $p] != $p} {
            error "$caller: phase codes must run from 0 to [expr {$count - 1}], got [dict keys $s21_table]"
        }
    }
    set rows {}
    for {set p 0} {$p < $count} {incr p} {
        set row [Numbers $caller "S21 of phase code $p" [dict get $s21_table $p]]
        if {$p > 0 && [llength $row] != [llength [lindex $rows 0]]} {
            error "$caller: phase code $p has [llength $row] gain codes, phase code 0 has [llength [lindex $rows 0]]"
        }
        lappend rows $row
    }

    set lows {}
    set highs {}
    foreach row $rows {
        lappend lows [lindex $row 0]
        lappend highs [lindex $row end]
    }
    set target [target $lows $highs]

    set chosen {}
    foreach row $rows {
        set found [dict create]
        set g 0
        foreach value $row {
            dict set found $g $value
            incr g
        }
        lappend chosen [nearest $found $target]
    }
    return [dict create target $target low [highest $lows] high [lowest $highs] codes $chosen]
}

# S21 target from each phase code's S21 at the lowest and the highest gain code
proc measure::target {lows highs} {
    set lows [Numbers measure::target lows $lows]
    set highs [Numbers measure::target highs $highs]
    if {[llength $lows] != [llength $highs]} {
        error "measure::target: [llength $lows] lows and [llength $highs] highs"
    }
    set low [highest $lows]
    set high [lowest $highs]

    # Where no gain is reachable at every phase code, the target is the
    # midpoint of the two bounds, so the shortfall is split evenly between
    # the strongest and the weakest phase code.
    if {$low <= $high} {
        return [expr {min(max(0.0, $low), $high)}]
    }
    return [expr {0.5 * ($low + $high)}]
}

# Room left for the trim: the weakest phase code's S21 at the top gain code
# less the strongest phase code's S21 at gain code 0. Below zero, no single
# S21 is reachable at every phase code.
proc measure::overlap {lows highs} {
    set lows [Numbers measure::overlap lows $lows]
    set highs [Numbers measure::overlap highs $highs]
    if {[llength $lows] != [llength $highs]} {
        error "measure::overlap: [llength $lows] lows and [llength $highs] highs"
    }
    return [expr {[lowest $highs] - [highest $lows]}]
}

# gain code whose S21 lies nearest the target, ties to the lower code
proc measure::nearest {found target} {
    set target [Number measure::nearest target $target]
    if {[catch {dict size $found} count] || $count == 0} {
        error "measure::nearest: no gain codes to choose from"
    }
    set best {}
    set distance Inf
    foreach code [lsort -integer [dict keys $found]] {
        set value [Number measure::nearest "S21 of gain code $code" [dict get $found $code]]
        if {abs($value - $target) < $distance} {
            set best $code
            set distance [expr {abs($value - $target)}]
        }
    }
    return $best
}

proc measure::highest {values} {
    set values [Numbers measure::highest values $values]
    return [tcl::mathfunc::max {*}$values]
}

proc measure::lowest {values} {
    set values [Numbers measure::lowest values $values]
    return [tcl::mathfunc::min {*}$values]
}

proc measure::spread {values} {
    set values [Numbers measure::spread values $values]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc measure::worst {values} {
    set values [Numbers measure::worst values $values]
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::monotonic {values sign} {
    set values [Numbers measure::monotonic values $values 2]
    if {$sign ni {1 -1 +1}} {
        error "measure::monotonic: sign must be 1 or -1, got '$sign'"
    }
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {($value - $previous) * $sign < 0} {
            return 0
        }
        set previous $value
    }
    return 1
}

# Largest and mean step between adjacent codes of a phase list. The mean is
# the range over the number of steps, so a step taken back counts against
# the largest and never raises the mean.
proc measure::steps {phases_deg} {
    set phases [Numbers measure::steps phases $phases_deg 2]
    set largest 0.0
    set previous [lindex $phases 0]
    foreach phase [lrange $phases 1 end] {
        set largest [expr {max($largest, abs($phase - $previous))}]
        set previous $phase
    }
    set mean [expr {abs([lindex $phases end] - [lindex $phases 0]) / ([llength $phases] - 1.0)}]
    if {$mean == 0.0} {
        error "measure::steps: the phases span no range"
    }
    return [dict create largest $largest mean $mean ratio [expr {$largest / $mean}]]
}

# RMS and peak error of a phase list against evenly spaced phases from its
# first to its last value
proc measure::evenness {phases_deg} {
    set phases [Numbers measure::evenness phases $phases_deg 2]
    set first [lindex $phases 0]
    set step [expr {([lindex $phases end] - $first) / ([llength $phases] - 1.0)}]
    set sum 0.0
    set peak 0.0
    set code 0
    foreach phase $phases {
        set error [expr {$phase - ($first + $code * $step)}]
        set sum [expr {$sum + $error * $error}]
        set peak [expr {max($peak, abs($error))}]
        incr code
    }
    return [dict create rms [expr {sqrt($sum / [llength $phases])}] peak $peak]
}

# largest phase difference, wrapped into -180 to +180 degrees, between two
# lists taken code by code
proc measure::phase_change {reference other} {
    set reference [Numbers measure::phase_change reference $reference]
    set other [Numbers measure::phase_change other $other]
    if {[llength $reference] != [llength $other]} {
        error "measure::phase_change: [llength $reference] reference phases against [llength $other]"
    }
    set largest 0.0
    foreach a $reference b $other {
        set difference [expr {$b - $a}]
        set difference [expr {$difference - 360.0 * floor(($difference + 180.0) / 360.0)}]
        set largest [expr {max($largest, abs($difference))}]
    }
    return $largest
}

# Phase codes for a stepped transient: the fixed codes in their order, then
# the phase code with the lowest and the one with the highest gain code of a
# calibrated table. Codes rank by gain code and then by phase code, and a
# code already taken passes the choice on to the next one in that ranking.
proc measure::trim_points {gains fixed} {
    set caller measure::trim_points
    set gains [Numbers $caller "gain codes" $gains 1]
    if {[catch {llength $fixed}]} {
        error "$caller: fixed phase codes are not a list"
    }
    set count [llength $gains]
    set chosen {}
    foreach phase $fixed {
        if {![string is integer -strict $phase] || $phase < 0 || $phase >= $count} {
            error "$caller: fixed phase code '$phase' is not one of the table's $count codes"
        }
        if {$phase in $chosen} {
            error "$caller: fixed phase code $phase is given twice"
        }
        lappend chosen $phase
    }
    set ranked {}
    set phase 0
    foreach gain $gains {
        lappend ranked [list $gain $phase]
        incr phase
    }
    set ranked [lsort -real -index 0 [lsort -integer -index 1 $ranked]]
    set free [lmap entry $ranked {
        if {[lindex $entry 1] in $chosen} continue
        lindex $entry 1
    }]
    if {[llength $free] < 2} {
        error "$caller: the table leaves [llength $free] phase codes besides $fixed, 2 needed"
    }
    return [concat $chosen [lindex $free 0] [lindex $free end]]
}

# transducer gain in dB of an output amplitude into the load, against the
# EMF amplitude of a source of the same impedance
proc measure::transducer_db {output emf} {
    set output [Number measure::transducer_db "output amplitude" $output]
    set emf [Number measure::transducer_db "source EMF" $emf]
    if {$output <= 0.0 || $emf <= 0.0} {
        error "measure::transducer_db: amplitudes must be positive, got $output and $emf"
    }
    return [expr {20.0 * log10(2.0 * $output / $emf)}]
}

# phases unwrapped in ascending order of their codes, returned in the order
# given and taken against the phase of the given code
proc measure::phases_against {codes phases_deg reference} {
    set caller measure::phases_against
    set phases [Numbers $caller phases $phases_deg]
    if {[catch {llength $codes} count] || $count != [llength $phases]} {
        error "$caller: codes and phases differ in length"
    }
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "$caller: code '$code' is not an integer"
        }
    }
    if {[llength [lsort -unique -integer $codes]] != $count} {
        error "$caller: a code is given twice in {$codes}"
    }
    set at [lsearch -exact -integer $codes $reference]
    if {$at < 0} {
        error "$caller: reference code $reference is not among {$codes}"
    }
    set order [lsort -integer -indices $codes]
    set sorted [unwrap [lmap index $order {lindex $phases $index}]]
    set result $phases
    foreach index $order value $sorted {
        lset result $index $value
    }
    set zero [lindex $result $at]
    return [lmap value $result {expr {$value - $zero}}]
}

# Figures of a stepped transient with two bursts a dwell against the AC
# S21 at the same points. Gains in dB, phases in degrees, one each a point.
# The phase of the large burst at the end of each dwell is compared with the
# AC phase, both against phase code 0.
proc measure::burst_figures {codes ac_db ac_deg small_db large_db large_deg} {
    set caller measure::burst_figures
    set count [llength $codes]
    foreach name {ac_db ac_deg small_db large_db large_deg} {
        set $name [Numbers $caller $name [set $name] 2]
        if {[llength [set $name]] != $count} {
            error "$caller: $name holds [llength [set $name]] values for $count points"
        }
    }
    set ac_relative [phases_against $codes $ac_deg 0]
    set large_relative [phases_against $codes $large_deg 0]
    set small_signal {}
    set compression {}
    foreach ac $ac_db small $small_db large $large_db {
        lappend small_signal [expr {abs($small - $ac)}]
        lappend compression [expr {abs($small - $large)}]
    }
    return [dict create \
        small_signal_error [highest $small_signal] \
        compression [highest $compression] \
        spread [spread $large_db] \
        phase_error [phase_change $ac_relative $large_relative] \
        ac_relative $ac_relative large_relative $large_relative]
}
