set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim
package require cascade

# calibrated points across the band, and the same table replayed at the
# ends of the supply range that differ from the corner's own
set table [trim::table]
set points [dict get $table points]
set phases [lmap point $points {lindex $point 0}]
set codes [dict get $table codes]
set supplies {}
set jobs [list [list calibrated $points {2.40e9 2.45e9 2.50e9}]]
foreach supply {1.71 1.89} {
    if {abs($supply - [spicerun::setting vdd]) > 1e-3} {
        lappend supplies $supply
        lappend jobs [list replay$supply $points {2.45e9} [list supply $supply]]
    }
}
set results [spicerun::sp_sweeps $jobs]
set blocks [lindex $results 0]

# the trim's cascade against the whole circuit at the calibrated points
set departure [cascade::departure [dict get $table blocks] $points [lmap block $blocks {list [lindex $block 1]}]]
puts [format "cascade against the whole circuit at the 64 calibrated points: %.4f deg, %.4f dB in S21" \
    [dict get $departure phase] [dict get $departure gain]]
if {[dict get $departure phase] > 0.05 || [dict get $departure gain] > 0.01} {
    puts stderr "calibrate: the cascade departs from the whole circuit by more than 0.05 deg or 0.01 dB"
    exit 1
}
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

# S21 before calibration, from the trim's cascade
set out [open [file join [spicerun::setting dir] bounds.csv] w]
puts $out "phase_code,s21_gain0_db,s21_gain31_db"
foreach phase $phases low [dict get $table lows] high [dict get $table highs] {
    puts $out [format "%d,%.3f,%.3f" $phase $low $high]
}
close $out

set steps [measure::steps $phase_deg]
set evenness [measure::evenness $phase_deg]
puts [format "steps: largest %.2f deg, mean %.2f deg; against even steps: RMS %.2f deg, peak %.2f deg" \
    [dict get $steps largest] [dict get $steps mean] [dict get $evenness rms] [dict get $evenness peak]]

# replay of the table at the other supplies
set replay_s21 {}
set replay_spreads {}
set replay_changes {}
set relative_changes {}
foreach supply $supplies blocks [lrange $results 1 end] {
    set replay [trim::replay $phase_deg $blocks]
    lappend replay_s21 [dict get $replay s21_min]
    lappend replay_spreads [dict get $replay spread]
    lappend replay_changes [dict get $replay change]
    lappend relative_changes [dict get $replay relative_change]
    puts [format "replay at %.2f V: S21 %.2f to %.2f dB, phase change up to %.2f deg (%.2f deg against code 0)" \
        $supply [dict get $replay s21_min] [dict get $replay s21_max] [dict get $replay change] [dict get $replay relative_change]]
}

spicerun::figure target_db [dict get $table target]
spicerun::figure gain_overlap_db [dict get $table overlap]
spicerun::figure phase_range_deg [expr {abs([lindex $phase_deg end] - [lindex $phase_deg 0])}]
spicerun::figure s21_min_db [measure::lowest $s21_db]
spicerun::figure s21_spread_db [measure::spread $s21_db]
spicerun::figure phase_monotonic [measure::monotonic $phase_deg -1]
spicerun::figure calibrated_return_max_db [measure::highest $return_db]
spicerun::figure cascade_phase_error_deg [dict get $departure phase]
spicerun::figure cascade_gain_error_db [dict get $departure gain]
spicerun::figure phase_step_max_deg [dict get $steps largest]
spicerun::figure phase_step_mean_deg [dict get $steps mean]
spicerun::figure phase_step_ratio [dict get $steps ratio]
spicerun::figure phase_rms_error_deg [dict get $evenness rms]
spicerun::figure phase_peak_error_deg [dict get $evenness peak]
spicerun::figure replay_s21_min_db [measure::lowest $replay_s21]
spicerun::figure replay_s21_spread_db [measure::highest $replay_spreads]
spicerun::figure replay_phase_change_deg [measure::highest $replay_changes]
spicerun::figure replay_relative_phase_change_deg [measure::highest $relative_changes]

# operating points of every sweep above, trim included
set operating [spicerun::operating_points]
spicerun::figure operating_points [dict get $operating points]
spicerun::figure gmin_stepped [dict get $operating gmin_stepped]
