source [file join [file dirname [info script]] .. lib measure.tcl]

proc stage_current_dnl {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set file [file join $::env(SIGNOFF_DIR) stage_current.txt]
    set rows [measure::read_columns $file 2]
    if {[llength $rows] != 32} {
        error "$file holds [llength $rows] gain codes, 32 expected"
    }

    # rows must come in code order, 0 to 31
    set currents {}
    set code 0
    foreach row $rows {
        lassign $row given current
        if {abs($given - $code) > 1e-6} {
            error "$file row [expr {$code + 1}] is for gain code $given, $code expected"
        }
        lappend currents $current
        incr code
    }
    return [measure::dnl $currents]
}

if {[catch stage_current_dnl result]} {
    puts stderr "dnl_post: $result"
    exit 1
}
puts [format "dnl_max_lsb = %.4f" [dict get $result dnl_max]]
puts "monotonic = [dict get $result monotonic]"
