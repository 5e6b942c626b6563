set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure

# The deck's source resistor is noiseless, so the input-referred noise is the
# circuit's own, and F = 1 + that over the noise of 50 ohm at 290 K.
set rows [measure::read_columns [file join $::env(SIGNOFF_DIR) noise.data] 2]
if {[llength $rows] != 6} {
    error "noise.data holds [llength $rows] rows, not one for each of six code pairs"
}
set source [expr {4 * 1.380649e-23 * 290.0 * 50}]
set figures {}
foreach row $rows {
    lappend figures [expr {10 * log10(1 + [lindex $row 1] ** 2 / $source)}]
}
puts [format "nf_db = %.6g" [measure::highest $figures]]
