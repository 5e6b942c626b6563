set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim

set phases {}
for {set phase 0} {$phase < 64} {incr phase} {
    lappend phases $phase
}
set table [trim::search $phases]
set codes [dict get $table codes]

# calibrated points across the band
set points {}
foreach phase $phases code $codes {
    lappend points [list $phase $code]
}
set blocks [spicerun::sp_sweep calibrated $points {2.40e9 2.45e9 2.50e9}]
set phase_deg {}
set s21_db {}
set return_db {}
foreach block $blocks {
    lappend phase_deg [measure::phase_deg {*}[lindex $block 1 2]]
    lappend s21_db [measure::db {*}[lindex $block 1 2]]
    foreach row $block {
        lappend return_db [measure::db {*}[lindex $row 1]] [measure::db {*}[lindex $row 4]]
    }
}
set phase_deg [measure::unwrap $phase_deg]

# lookup table, as the trim loader would write it
set out [open [file join [spicerun::setting dir] table.csv] w]
puts $out "phase_code,gain_code,phase_deg,s21_db"
foreach phase $phases code $codes degrees $phase_deg gain $s21_db {
    puts $out [format "%d,%d,%.2f,%.3f" $phase $code [expr {$degrees - [lindex $phase_deg 0]}] $gain]
    puts [format "code %2d: gain code %2d, phase %8.2f deg, S21 %6.2f dB" $phase $code [expr {$degrees - [lindex $phase_deg 0]}] $gain]
}
close $out

spicerun::figure target_db [dict get $table target]
spicerun::figure gain_overlap_db [dict get $table overlap]
spicerun::figure phase_range_deg [expr {abs([lindex $phase_deg end] - [lindex $phase_deg 0])}]
spicerun::figure s21_min_db [measure::lowest $s21_db]
spicerun::figure s21_spread_db [measure::spread $s21_db]
spicerun::figure phase_monotonic [measure::monotonic $phase_deg -1]
spicerun::figure calibrated_return_max_db [measure::highest $return_db]
