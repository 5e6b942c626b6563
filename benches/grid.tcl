set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun

set frequencies {2.400e9 2.425e9 2.450e9 2.475e9 2.500e9}
set centre 2

# Four quarters of the phase codes run side by side, because the 2048
# operating points of one corner take about half an hour in one process.
set jobs {}
for {set first 0} {$first < 64} {incr first 16} {
    set points {}
    for {set phase $first} {$phase < $first + 16} {incr phase} {
        for {set gain 0} {$gain < 32} {incr gain} {
            lappend points [list $phase $gain]
        }
    }
    lappend jobs [list grid$first $points $frequencies]
}

set shifts {}
set s11_db {}
set s22_db {}
foreach blocks [spicerun::sp_sweeps $jobs] {
    for {set phase 0} {$phase < 16} {incr phase} {
        set phases {}
        for {set gain 0} {$gain < 32} {incr gain} {
            set block [lindex $blocks [expr {$phase * 32 + $gain}]]
            lappend phases [measure::phase_deg {*}[lindex $block $centre 2]]
            foreach row $block {
                lappend s11_db [measure::db {*}[lindex $row 1]]
                lappend s22_db [measure::db {*}[lindex $row 4]]
            }
        }
        lappend shifts [measure::spread [measure::unwrap $phases]]
    }
}

spicerun::figure phase_shift_deg [measure::highest $shifts]
spicerun::figure s11_max_db [measure::highest $s11_db]
spicerun::figure s22_max_db [measure::highest $s22_db]
