set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim
package require model
package require characterise

# {phase_deg s21_db} of every point at the given frequency indexes, from
# lists of S21 pairs a point
proc s21_points {sweeps indexes} {
    set result {}
    foreach sweep $sweeps {
        foreach index $indexes {
            set s21 [lindex $sweep $index]
            lappend result [list [measure::phase_deg {*}$s21] [measure::db {*}$s21]]
        }
    }
    return $result
}

set centre 2.45e9
set phases {0 32 63}
set gains {}
for {set gain 0} {$gain < 32} {incr gain} {
    lappend gains $gain
}

# characterisation at this corner
set ladder [characterise::ladder]
set banks [characterise::banks $ladder]
set core [characterise::core $gains]
characterise::write_tables $banks $core

# trim and compare on the transistors
set codes [dict get [trim::search $phases] codes]
set points {}
foreach phase $phases code $codes {
    lappend points [list $phase $code]
}
set band {2.40e9 2.45e9 2.50e9}
set measured {}
foreach block [spicerun::sp_sweep transistors $points $band] {
    lappend measured [lmap row $block {lindex $row 2}]
}
set modelled [characterise::model_sweep model $ladder $banks $core $points $band]
set transistors [s21_points $measured 1]
set behavioural [s21_points $modelled 1]
set transistor_edges [s21_points $measured {0 2}]
set behavioural_edges [s21_points $modelled {0 2}]
foreach point $points ours $transistors theirs $behavioural {
    puts [format "code %2d at gain code %2d: transistors %8.2f deg %6.2f dB, model %8.2f deg %6.2f dB" \
        {*}$point {*}$ours {*}$theirs]
}
set index 0
foreach point $points {
    foreach frequency {2.40 2.50} {
        lassign [lindex $transistor_edges $index] ours_phase ours_gain
        lassign [lindex $behavioural_edges $index] theirs_phase theirs_gain
        puts [format "code %2d at gain code %2d, %.2f GHz: transistors %8.2f deg %6.2f dB, model %8.2f deg %6.2f dB" \
            {*}$point $frequency $ours_phase $ours_gain $theirs_phase $theirs_gain]
        incr index
    }
}
set errors [model::compare $transistors $behavioural]
set edge_errors [model::compare $transistor_edges $behavioural_edges]

# the model's own range, from code 0 to 63
set model_phase {}
foreach point $behavioural {
    lappend model_phase [lindex $point 0]
}
set model_phase [measure::unwrap $model_phase]

spicerun::figure phase_error_deg [dict get $errors phase_error_deg]
spicerun::figure gain_error_db [dict get $errors gain_error_db]
spicerun::figure band_phase_error_deg [dict get $edge_errors phase_error_deg]
spicerun::figure band_gain_error_db [dict get $edge_errors gain_error_db]
spicerun::figure phase_range_deg [expr {abs([lindex $model_phase end] - [lindex $model_phase 0])}]
