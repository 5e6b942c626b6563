package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require model
set cases [file join $root tests cases]

proc rounded {values {digits 4}} {
    set result {}
    foreach value $values {
        lappend result [format %.${digits}g $value]
    }
    return $result
}

# wrapped phase difference

test wrap-1 "a difference past +180 wraps negative" -body {
    rounded [list [model::wrap_deg 190] [model::wrap_deg 45] [model::wrap_deg -45]]
} -result {-170 45 -45}

test wrap-2 "a difference past -180 wraps positive" -body {
    rounded [list [model::wrap_deg -190] [model::wrap_deg -530]]
} -result {170 -170}

test wrap-3 "a garbled difference fails" -body {
    model::wrap_deg abc
} -returnCodes error -match glob -result {*not a number*}

# comparison of model and transistors

test compare-1 "largest errors, with the phase wrapped across 180 degrees" -body {
    set errors [model::compare {{179 -1.0} {10 0.0} {-20 0.5}} {{-179 -1.3} {13 0.2} {-20 0.5}}]
    rounded [list [dict get $errors phase_error_deg] [dict get $errors gain_error_db]]
} -result {3 0.3}

test compare-2 "the worst point is found in either order" -body {
    set first [model::compare {{0 0} {0 0}} {{4 0.1} {-7 -0.4}}]
    set second [model::compare {{0 0} {0 0}} {{-7 -0.4} {4 0.1}}]
    rounded [list [dict get $first phase_error_deg] [dict get $first gain_error_db] \
        [dict get $second phase_error_deg] [dict get $second gain_error_db]]
} -result {7 0.4 7 0.4}

test compare-3 "model and transistors swapped give the same errors" -body {
    set errors [model::compare {{-7 -0.4} {4 0.1}} {{0 0} {0 0}}]
    rounded [list [dict get $errors phase_error_deg] [dict get $errors gain_error_db]]
} -result {7 0.4}

test compare-4 "a point missing from the model fails" -body {
    model::compare {{0 0} {10 0}} {{0 0}}
} -returnCodes error -match glob -result {*2 reference points against 1 model points*}

test compare-5 "a garbled point fails" -body {
    model::compare {{0 0}} {{nan 0}}
} -returnCodes error -match glob -result {*not a number*}

test compare-6 "no points fails" -body {
    model::compare {} {}
} -returnCodes error -match glob -result {*0 reference points*}

# element values at 2.45 GHz

set omega [expr {2 * acos(-1) * 2.45e9}]

test series-1 "2 ohm in series with 1 pF" -body {
    # Y = 1 / (R + 1 / (j omega C))
    set x [expr {-1.0 / ($omega * 1e-12)}]
    set d [expr {4.0 + $x * $x}]
    set fit [model::series [list [expr {2.0 / $d}] [expr {-$x / $d}]]]
    rounded [list [dict get $fit r] [dict get $fit c]]
} -result {2 1e-12}

test series-2 "an inductive branch fails" -body {
    model::series {0.01 -0.02}
} -returnCodes error -match glob -result {*not capacitive*}

test shunt-1 "1 mS in parallel with 200 fF" -body {
    set fit [model::shunt [list 1e-3 [expr {$omega * 200e-15}]]]
    rounded [list [dict get $fit g] [dict get $fit c]]
} -result {0.001 2e-13}

# stage two-port

proc stage_y {gm tau g_in c_in c_gd c_out g_out} {
    global omega
    return [list \
        [list $g_in [expr {$omega * ($c_in + $c_gd)}]] \
        [list 0.0 [expr {-$omega * $c_gd}]] \
        [list $gm [expr {-$omega * ($gm * $tau + $c_gd)}]] \
        [list $g_out [expr {$omega * ($c_out + $c_gd)}]]]
}

test stage-1 "parameters back from their own two-port" -body {
    set fit [model::stage_fit {*}[stage_y 30e-3 5e-12 1e-3 300e-15 40e-15 200e-15 2e-3]]
    set values {}
    foreach name {gm tau g_in c_in c_gd c_out g_out} {
        lappend values [dict get $fit $name]
    }
    rounded $values
} -result {0.03 5e-12 0.001 3e-13 4e-14 2e-13 0.002}

test stage-2 "an inverted stage fails" -body {
    model::stage_fit {*}[stage_y -30e-3 5e-12 1e-3 300e-15 40e-15 200e-15 2e-3]
} -returnCodes error -match glob -result {*not positive*}

test stage-3 "a garbled entry fails" -body {
    model::stage_fit {1 2} {3} {4 5} {6 7}
} -returnCodes error -match glob -result {*pair*}

# core from its Y-matrix

proc stamp {y index a b value} {
    upvar $y matrix
    set i [dict get $index $a]
    set j [dict get $index $b]
    foreach {row column sign} [list $i $i 1 $j $j 1 $i $j -1 $j $i -1] {
        set old [lindex $matrix $row $column]
        lset matrix $row $column [list [expr {[lindex $old 0] + $sign * [lindex $value 0]}] [expr {[lindex $old 1] + $sign * [lindex $value 1]}]]
    }
}

test core-1 "stages, couplings and shunts back from a stamped Y-matrix" -body {
    set pins $model::core_pins
    set index [dict create]
    set i 0
    foreach pin $pins {
        dict set index $pin $i
        incr i
    }
    set y [lrepeat $i [lrepeat $i {0.0 0.0}]]

    # stage 2 a stronger stage, every shunt 10 mS and 100 fF, couplings 5 pF
    foreach stage {1 2 3} gm {20e-3 40e-3 20e-3} {
        lassign [stage_y $gm 2e-12 1e-6 200e-15 50e-15 90e-15 6e-4] y11 y12 y21 y22
        set g [dict get $index s${stage}g]
        set d [dict get $index s${stage}d]
        lset y $g $g $y11
        lset y $g $d $y12
        lset y $d $g $y21
        lset y $d $d $y22
    }
    set coupling [list 0.0 [expr {$omega * 5e-12}]]
    foreach pair $model::couplings {
        stamp y $index {*}$pair $coupling
    }
    foreach pin $pins {
        if {![regexp {^s\d[gd]$} $pin]} {
            set old [lindex $y [dict get $index $pin] [dict get $index $pin]]
            lset y [dict get $index $pin] [dict get $index $pin] [list [expr {[lindex $old 0] + 0.01}] [expr {[lindex $old 1] + $omega * 100e-15}]]
        }
    }

    set fit [model::core_fit $y]
    set stages {}
    foreach parameters [dict get $fit stages] {
        lappend stages [dict get $parameters gm]
    }
    set branch [lindex [dict get $fit branches] 3]
    set shunt [dict get $fit shunts s3do]
    concat [rounded $stages] [rounded [list [dict get $branch c] [dict get $shunt g] [dict get $shunt c]]] \
        [lsort [dict keys [dict get $fit shunts]]]
} -result {0.02 0.04 0.02 5e-12 0.01 1e-13 in out s1do s1dt s1gi s1gt s2do s2dt s2gi s2gt s3do s3dt s3gi s3gt}

test core-2 "a Y-matrix of the wrong size fails" -body {
    model::core_fit [lrepeat 3 [lrepeat 3 {0 0}]]
} -returnCodes error -match glob -result {*3 rows, 20 expected*}

# tables

test table-1 "a table is read with its numbers" -body {
    set rows [model::read_table [file join $cases model_tables banks.csv] {phase_code fingers c_f g_s}]
    list [llength $rows] [dict get [lindex $rows 3] fingers] [rounded [dict get [lindex $rows 3] c_f]]
} -result {4 32.0 1.1e-13}

test table-2 "a garbled number fails" -body {
    model::read_table [file join $cases model_garbled.csv] {phase_code fingers c_f g_s}
} -returnCodes error -match glob -result {*line 3 c_f*not a number*}

test table-3 "a short row fails" -body {
    model::read_table [file join $cases model_short_row.csv] {phase_code fingers c_f g_s}
} -returnCodes error -match glob -result {*line 3 has 3 fields, 4 expected*}

test table-4 "a missing file fails" -body {
    model::read_table [file join $cases no_such_table.csv] {phase_code}
} -returnCodes error -match glob -result {*no file*}

test table-5 "a table with a header alone fails" -body {
    model::read_table [file join $cases model_empty.csv] {phase_code}
} -returnCodes error -match glob -result {*holds no rows*}

test table-6 "a missing column fails" -body {
    model::read_table [file join $cases model_tables banks.csv] {gain_code}
} -returnCodes error -match glob -result {*no column gain_code*}

test table-7 "tables written and read back" -setup {
    set folder [makeDirectory model_written]
} -body {
    model::write_table [file join $folder t.csv] {code value} {{0 1.5} {1 -2.5}}
    set rows [model::read_table [file join $folder t.csv] {code value}]
    list [dict get [lindex $rows 1] value] [llength $rows]
} -cleanup {
    removeDirectory model_written
} -result {-2.5 2}

test tables-1 "the characterised tables back into the model's parameters" -body {
    set tables [model::read_tables [file join $cases model_tables]]
    set banks [dict get $tables banks]
    set core [dict get $tables core 5]
    list [dict keys [dict get $banks banks]] \
        [rounded [dict get [lindex [dict get $banks banks 32] 1] c]] \
        [rounded [dict get $banks block series r]] \
        [rounded [dict get [lindex [dict get $core stages] 2] gm]] \
        [llength [dict get $core branches]] [dict size [dict get $core shunts]]
} -result {{76 32} 1.1e-13 0.5 0.023 4 14}

test tables-2 "a coupling missing from the tables fails" -body {
    model::read_tables [file join $cases model_tables_short]
} -returnCodes error -match glob -result {*no s2do-s3gi coupling*}

test tables-3 "a missing folder fails" -body {
    model::read_tables [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*no file*}

# ladder netlist

test ladder-1 "cells of the ladder in order, with their inductance" -body {
    set in [open [file join $root cells ladder.spice]]
    set ladder [model::ladder_cells [read $in]]
    close $in
    set fingers {}
    foreach cell [dict get $ladder cells] {
        lappend fingers [lindex $cell 2]
    }
    list [lindex [dict get $ladder cells] 0 0] [lindex [dict get $ladder cells] end 1] $fingers [dict get $ladder inductance]
} -result {n0 hi {300 300 300 300 200 200 200 200 130 130 130 130} 1.85n}

test ladder-2 "a netlist with no ladder fails" -body {
    model::ladder_cells "* nothing here\n"
} -returnCodes error -match glob -result {*no ladder subcircuit*}

cleanupTests
