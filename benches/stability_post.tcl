set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure

# six code pairs, each swept over the same frequencies
set rows [measure::read_columns [file join $::env(SIGNOFF_DIR) stability.data] 12]
if {[llength $rows] % 6} {
    error "stability.data holds [llength $rows] rows, not six equal sweeps"
}
set worst {}
foreach row $rows {
    lassign [measure::mu [lrange $row 1 2] [lrange $row 7 8] [lrange $row 4 5] [lrange $row 10 11]] mu mu_prime
    lappend worst $mu $mu_prime
}
puts [format "mu_min = %.6g" [measure::lowest $worst]]
