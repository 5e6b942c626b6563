package provide cascade 1.0
package require measure
package require spicerun

namespace eval cascade {}

# complex arithmetic on {re im} pairs

proc cascade::Add {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    return [list $re $im]
}

proc cascade::Scale {value factor} {
    return [list [expr {[lindex $value 0] * $factor}] [expr {[lindex $value 1] * $factor}]]
}

proc cascade::Impedance {what value} {
    set value [measure::Number cascade::abcd $what $value]
    if {$value <= 0} {
        error "cascade: $what must be positive, got $value"
    }
    return $value
}

# ABCD matrix {A B C D} of a two-port from its S-parameters {S11 S21 S12 S22}
# taken with real reference impedances z1 at port 1 and z2 at port 2
proc cascade::abcd {s z1 z2} {
    set z1 [Impedance "port 1 impedance" $z1]
    set z2 [Impedance "port 2 impedance" $z2]
    if {[catch {llength $s} count] || $count != 4} {
        error "cascade::abcd: S-parameters must be four {re im} pairs"
    }
    lassign [lmap pair $s {measure::Complex cascade::abcd "S-parameter" $pair}] s11 s21 s12 s22
    set one {1.0 0.0}
    set product [measure::Cmul $s12 $s21]
    set plus11 [Add $one $s11]
    set minus11 [measure::Csub $one $s11]
    set plus22 [Add $one $s22]
    set minus22 [measure::Csub $one $s22]
    set twice21 [Scale $s21 2.0]
    set a [Scale [measure::Cdiv [Add [measure::Cmul $plus11 $minus22] $product] $twice21] [expr {sqrt($z1 / $z2)}]]
    set b [Scale [measure::Cdiv [measure::Csub [measure::Cmul $plus11 $plus22] $product] $twice21] [expr {sqrt($z1 * $z2)}]]
    set c [Scale [measure::Cdiv [measure::Csub [measure::Cmul $minus11 $minus22] $product] $twice21] [expr {1.0 / sqrt($z1 * $z2)}]]
    set d [Scale [measure::Cdiv [Add [measure::Cmul $minus11 $plus22] $product] $twice21] [expr {sqrt($z2 / $z1)}]]
    return [list $a $b $c $d]
}

# S-parameters {S11 S21 S12 S22} of an ABCD matrix at reference impedances
# z1 and z2
proc cascade::sparameters {abcd z1 z2} {
    set z1 [Impedance "port 1 impedance" $z1]
    set z2 [Impedance "port 2 impedance" $z2]
    lassign $abcd a b c d
    set az [Scale $a $z2]
    set cz [Scale $c [expr {$z1 * $z2}]]
    set dz [Scale $d $z1]
    set denominator [Add $az $b $cz $dz]
    set root [expr {2.0 * sqrt($z1 * $z2)}]
    set s11 [measure::Cdiv [measure::Csub [Add $az $b] [Add $cz $dz]] $denominator]
    set s22 [measure::Cdiv [Add [Scale $az -1.0] $b [Scale $cz -1.0] $dz] $denominator]
    set determinant [measure::Csub [measure::Cmul $a $d] [measure::Cmul $b $c]]
    set s12 [measure::Cdiv [Scale $determinant $root] $denominator]
    set s21 [measure::Cdiv [list $root 0.0] $denominator]
    return [list $s11 $s21 $s12 $s22]
}

# product of ABCD matrices, first to last
proc cascade::chain {args} {
    set result {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
    foreach matrix $args {
        lassign $result a b c d
        lassign $matrix e f g h
        set result [list \
            [Add [measure::Cmul $a $e] [measure::Cmul $b $g]] \
            [Add [measure::Cmul $a $f] [measure::Cmul $b $h]] \
            [Add [measure::Cmul $c $e] [measure::Cmul $d $g]] \
            [Add [measure::Cmul $c $f] [measure::Cmul $d $h]]]
    }
    return $result
}

# the same two-port driven from its other side
proc cascade::reverse {s} {
    lassign $s s11 s21 s12 s22
    return [list $s22 $s12 $s21 $s11]
}

# Sweeps of one ladder at every phase code (50 and 100 ohm ports, the phase
# DAC and the other ladder in place on vtune) and of the amplifier with its
# lines at every gain code (100 ohm ports), as three jobs for
# spicerun::sp_sweeps. The ladders and the amplifier meet only at their RF
# ports and their DC nodes are decoupled, so their cascade stands for the
# whole circuit.
proc cascade::jobs {frequencies {conditions {}} {name blocks}} {
    set ladders "xdac p0 p1 p2 p3 p4 p5 vtune vwell vdd 0 phase_dac\n"
    append ladders "xlin rfin rfout vtune vwell 0 ladder\n"
    append ladders "xlout lo2 hi2 vtune vwell 0 ladder\n"
    append ladders "rlo2 lo2 0 50\nrhi2 hi2 0 100"
    set ladder_fixture [spicerun::fixture $ladders 50 100]
    set amplifier_fixture [spicerun::fixture "xamp rfin rfout gc0 gc1 gc2 gc3 gc4 vdd 0 da_amplifier" 100 100]

    set jobs {}
    foreach first {0 32} {
        set points {}
        for {set phase $first} {$phase < $first + 32} {incr phase} {
            lappend points [list $phase 0]
        }
        lappend jobs [list ${name}_ladder$first $points $frequencies $conditions $ladder_fixture]
    }
    set points {}
    for {set gain 0} {$gain < 32} {incr gain} {
        lappend points [list 0 $gain]
    }
    lappend jobs [list ${name}_amplifier $points $frequencies $conditions $amplifier_fixture]
    return $jobs
}

# ABCD matrices a code and frequency from the results of those three jobs
proc cascade::blocks {frequencies results} {
    if {[llength $results] != 3} {
        error "cascade::blocks: [llength $results] sweeps, not the two ladder halves and the amplifier"
    }
    lassign $results low_ladders high_ladders amplifiers
    set inputs {}
    set outputs {}
    foreach block [concat $low_ladders $high_ladders] {
        set forward {}
        set backward {}
        foreach row $block {
            set s [lrange $row 1 4]
            lappend forward [abcd $s 50 100]
            lappend backward [abcd [reverse $s] 100 50]
        }
        lappend inputs $forward
        lappend outputs $backward
    }
    set stages {}
    foreach block $amplifiers {
        lappend stages [lmap row $block {abcd [lrange $row 1 4] 100 100}]
    }
    return [dict create frequencies $frequencies inputs $inputs outputs $outputs stages $stages]
}

# rows {f s11 s21 s12 s22} of the cascade at one code pair
proc cascade::point {blocks phase gain} {
    set result {}
    foreach frequency [dict get $blocks frequencies] \
        input [lindex [dict get $blocks inputs] $phase] \
        stage [lindex [dict get $blocks stages] $gain] \
        output [lindex [dict get $blocks outputs] $phase] {
        if {$input eq "" || $stage eq "" || $output eq ""} {
            error "cascade::point: no two-ports for phase code $phase and gain code $gain"
        }
        lappend result [list $frequency {*}[sparameters [chain $input $stage $output] 50 50]]
    }
    return $result
}

# Largest differences between whole-circuit blocks and the cascade at the
# same points: S21 phase in degrees, S21 in dB, S11 and S22 in dB
proc cascade::departure {blocks points wholes} {
    set phase_error 0.0
    set gain_error 0.0
    set return_error 0.0
    foreach point $points whole $wholes {
        foreach row $whole other [point $blocks {*}$point] {
            set phase_error [expr {max($phase_error, [measure::phase_change \
                [measure::phase_deg {*}[lindex $row 2]] [measure::phase_deg {*}[lindex $other 2]]])}]
            set gain_error [expr {max($gain_error, abs([measure::db {*}[lindex $row 2]] - [measure::db {*}[lindex $other 2]]))}]
            foreach index {1 4} {
                set return_error [expr {max($return_error, abs([measure::db {*}[lindex $row $index]] - [measure::db {*}[lindex $other $index]]))}]
            }
        }
    }
    return [dict create phase $phase_error gain $gain_error return $return_error]
}
