set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require cascade

set frequencies {2.400e9 2.425e9 2.450e9 2.475e9 2.500e9}
set centre 2

# The 64 x 32 grid is the cascade of the ladders' and the amplifier's
# two-ports, checked against the whole circuit at seven code pairs.
set checks {{0 0} {0 31} {21 9} {32 16} {47 24} {63 0} {63 31}}
set results [spicerun::sp_sweeps [concat [cascade::jobs $frequencies] [list [list check $checks $frequencies]]]]
set blocks [cascade::blocks $frequencies [lrange $results 0 2]]
set departure [cascade::departure $blocks $checks [lindex $results 3]]
puts [format "cascade against the whole circuit at %d points: %.4f deg, %.4f dB in S21, %.4f dB in S11 and S22" \
    [llength $checks] [dict get $departure phase] [dict get $departure gain] [dict get $departure return]]
if {[dict get $departure phase] > 0.05 || [dict get $departure gain] > 0.01 || [dict get $departure return] > 0.01} {
    puts stderr "grid: the cascade departs from the whole circuit by more than 0.05 deg or 0.01 dB"
    exit 1
}

set shifts {}
set s11_db {}
set s22_db {}
for {set phase 0} {$phase < 64} {incr phase} {
    set phases {}
    for {set gain 0} {$gain < 32} {incr gain} {
        set block [cascade::point $blocks $phase $gain]
        lappend phases [measure::phase_deg {*}[lindex $block $centre 2]]
        foreach row $block {
            lappend s11_db [measure::db {*}[lindex $row 1]]
            lappend s22_db [measure::db {*}[lindex $row 4]]
        }
    }
    lappend shifts [measure::spread [measure::unwrap $phases]]
}

spicerun::figure cascade_phase_error_deg [dict get $departure phase]
spicerun::figure cascade_gain_error_db [dict get $departure gain]
spicerun::figure cascade_return_error_db [dict get $departure return]
spicerun::figure phase_shift_deg [measure::highest $shifts]
spicerun::figure s11_max_db [measure::highest $s11_db]
spicerun::figure s22_max_db [measure::highest $s22_db]
