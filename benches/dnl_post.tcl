source [file join [file dirname [info script]] .. lib measure.tcl]

proc stage_current_dnl {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set file [file join $::env(SIGNOFF_DIR) stage_current.txt]
    set currents [measure::code_currents $file 32]
    return [measure::dnl $currents]
}

if {[catch stage_current_dnl result]} {
    puts stderr "dnl_post: $result"
    exit 1
}
puts [format "dnl_max_lsb = %.4f" [dict get $result dnl_max]]
puts "monotonic = [dict get $result monotonic]"
