set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim

# the table trimmed at this corner, replayed at both ends of the
# temperature range with the corner's process and supply
set points [dict get [trim::table] points]
set temperatures {-40 85}
set jobs [list [list trimmed $points {2.45e9}]]
foreach temperature $temperatures {
    lappend jobs [list replay$temperature $points {2.45e9} [list temp $temperature]]
}
set results [spicerun::sp_sweeps $jobs]

set reference {}
set gains {}
foreach block [lindex $results 0] {
    lappend reference [measure::phase_deg {*}[lindex $block 0 2]]
    lappend gains [measure::db {*}[lindex $block 0 2]]
}
set reference [measure::unwrap $reference]
puts [format "trimmed at %s C: S21 %.2f to %.2f dB, range %.2f deg" [spicerun::setting temp] \
    [measure::lowest $gains] [measure::highest $gains] [expr {abs([lindex $reference end] - [lindex $reference 0])}]]
foreach temperature $temperatures blocks [lrange $results 1 end] {
    set replay [trim::replay $reference $blocks]
    puts [format "replay at %s C: S21 %.2f to %.2f dB, spread %.2f dB, phase change up to %.2f deg (%.2f deg against code 0)" \
        $temperature [dict get $replay s21_min] [dict get $replay s21_max] [dict get $replay spread] \
        [dict get $replay change] [dict get $replay relative_change]]
    set name [expr {$temperature < 0 ? "cold" : "hot"}]
    spicerun::figure ${name}_s21_min_db [dict get $replay s21_min]
    spicerun::figure ${name}_s21_spread_db [dict get $replay spread]
    spicerun::figure ${name}_phase_change_deg [dict get $replay change]
    spicerun::figure ${name}_relative_phase_change_deg [dict get $replay relative_change]
}
