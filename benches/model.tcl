set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim
package require model
package require characterise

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
set transistors {}
foreach block [spicerun::sp_sweep transistors $points [list $centre]] {
    set s21 [lindex $block 0 2]
    lappend transistors [list [measure::phase_deg {*}$s21] [measure::db {*}$s21]]
}
set behavioural {}
foreach sweep [characterise::model_sweep model $ladder $banks $core $points [list $centre]] {
    set s21 [lindex $sweep 0]
    lappend behavioural [list [measure::phase_deg {*}$s21] [measure::db {*}$s21]]
}
foreach point $points ours $transistors theirs $behavioural {
    puts [format "code %2d at gain code %2d: transistors %8.2f deg %6.2f dB, model %8.2f deg %6.2f dB" \
        {*}$point {*}$ours {*}$theirs]
}
set errors [model::compare $transistors $behavioural]

# the model's own range, from code 0 to 63
set model_phase {}
foreach point $behavioural {
    lappend model_phase [lindex $point 0]
}
set model_phase [measure::unwrap $model_phase]

spicerun::figure phase_error_deg [dict get $errors phase_error_deg]
spicerun::figure gain_error_db [dict get $errors gain_error_db]
spicerun::figure phase_range_deg [expr {abs([lindex $model_phase end] - [lindex $model_phase 0])}]
