set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure

# input-referred noise against the source resistor's own thermal noise
set rows [measure::read_columns [file join $::env(SIGNOFF_DIR) noise.data] 2]
if {[llength $rows] != 6} {
    error "noise.data holds [llength $rows] rows, not one for each of six code pairs"
}
set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
set source [expr {4 * 1.380649e-23 * $kelvin * 50}]
set figures {}
foreach row $rows {
    lappend figures [expr {10 * log10([lindex $row 1] ** 2 / $source)}]
}
puts [format "nf_db = %.6g" [measure::highest $figures]]
