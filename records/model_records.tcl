set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require model
package require characterise

# tables of the model bench at this corner
if {![info exists env(MODEL_TABLES)] || ![file isdirectory $env(MODEL_TABLES)]} {
    error "model_records: MODEL_TABLES must name the model bench's run folder at this corner"
}
set tables [model::read_tables $env(MODEL_TABLES)]
set banks [dict get $tables banks]
set core [dict get $tables core]
set ladder [characterise::ladder]
set gains [lsort -integer [dict keys $core]]
if {[llength $gains] != 32} {
    error "model_records: the tables hold [llength $gains] gain codes, not 32"
}

# calibration of all 64 phase codes on the model, eight codes a deck
set s21_table [dict create]
for {set first 0} {$first < 64} {incr first 8} {
    set points {}
    for {set phase $first} {$phase < $first + 8} {incr phase} {
        foreach gain $gains {
            lappend points [list $phase $gain]
        }
    }
    foreach point $points sweep [characterise::model_sweep grid$first $ladder $banks $core $points {2.45e9}] {
        dict lappend s21_table [lindex $point 0] [measure::db {*}[lindex $sweep 0]]
    }
}
set calibration [measure::calibrate $s21_table]
set codes [dict get $calibration codes]

# calibrated points from 1 to 5 GHz
set frequencies {}
for {set step 0} {$step <= 80} {incr step} {
    lappend frequencies [expr {1e9 + $step * 5e7}]
}
set centre 29
set points {}
set phase 0
foreach code $codes {
    lappend points [list $phase $code]
    incr phase
}
set sweeps [characterise::model_sweep band $ladder $banks $core $points $frequencies]

set rows {}
set table {}
set phase_deg {}
set s21_db {}
foreach point $points sweep $sweeps {
    set phases {}
    foreach frequency $frequencies s21 $sweep {
        set degrees [measure::phase_deg {*}$s21]
        set level [measure::db {*}$s21]
        lappend phases $degrees
        lappend rows [list {*}$point [format %.4e $frequency] [format %.3f $level] [format %.2f $degrees]]
    }
    set middle [lindex $sweep $centre]
    lappend phase_deg [measure::phase_deg {*}$middle]
    lappend s21_db [measure::db {*}$middle]
}
set phase_deg [measure::unwrap $phase_deg]
foreach point $points degrees $phase_deg level $s21_db {
    lappend table [list {*}$point [format %.2f [expr {$degrees - [lindex $phase_deg 0]}]] [format %.3f $level]]
}
set folder [spicerun::setting dir]
model::write_table [file join $folder band.csv] {phase_code gain_code frequency_hz s21_db phase_deg} $rows
model::write_table [file join $folder table.csv] {phase_code gain_code phase_deg s21_db} $table

spicerun::figure target_db [dict get $calibration target]
spicerun::figure phase_range_deg [expr {abs([lindex $phase_deg end] - [lindex $phase_deg 0])}]
spicerun::figure s21_min_db [measure::lowest $s21_db]
spicerun::figure s21_spread_db [measure::spread $s21_db]
spicerun::figure phase_monotonic [measure::monotonic $phase_deg -1]
