package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
package require plotdata

# Numbers within a part in a million, element by element, nested lists
# flattened. A demodulated phase is allowed 0.01 degree more, since its
# trapezoidal sum is good to about 0.001 degree.
proc within {slack expected actual} {
    set expected [concat {*}[concat {*}$expected]]
    set actual [concat {*}[concat {*}$actual]]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-6 * max(1.0, abs($e)) + $slack} {
            return 0
        }
    }
    return 1
}
customMatch near {within 0}
customMatch degrees {within 0.01}

# 12 ns carrier bursts at given phases, each closing a dwell, with vtune
# rising 10 mV every 100 ns and the n-well bias at 1.4 V
proc tran_rows {carrier ends phases_deg} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    set tick 0
    foreach end $ends phase $phases_deg {
        set burst [expr {$end - 12e-9}]
        while {$tick * 10e-9 < $burst} {
            set t [expr {$tick * 10e-9}]
            lappend rows [list $t 0.0 $t [expr {$t * 1e5}] $t 1.4 $t 0 $t 0 $t 0 $t 0 $t 0]
            incr tick
        }
        for {set step 0} {$step <= 600} {incr step} {
            set t [expr {$burst + $step * 12e-9 / 600}]
            set value [expr {0.03 * cos(2 * $pi * $carrier * $t + $phase * $pi / 180)}]
            lappend rows [list $t $value $t [expr {$t * 1e5}] $t 1.4 $t 0 $t 0 $t 0 $t 0 $t 0]
        }
        set tick [expr {int(ceil($end / 10e-9)) + 1}]
    }
    return $rows
}

# calibration table

test calibration-1 "table.csv rows" -body {
    plotdata::calibration [file join $cases plot_good table.csv]
} -match near -result {{0 1 0 0.17} {1 3 -12.5 -0.12} {2 7 -40.25 0.05} {3 6 -150.51 0.094}}

test calibration-2 "garbled number" -body {
    plotdata::calibration [file join $cases plot_garbled table.csv]
} -returnCodes error -match glob -result "*line 3 is not a number*"

test calibration-3 "phase code left out" -body {
    plotdata::calibration [file join $cases plot_gap table.csv]
} -returnCodes error -match glob -result "*line 3 is for phase code 2, 1 expected*"

test calibration-4 "missing file" -body {
    plotdata::calibration [file join $cases none table.csv]
} -returnCodes error -match glob -result "*no file*"

test calibration-5 "not a table" -body {
    plotdata::calibration [file join $cases plot_good stability.data]
} -returnCodes error -match glob -result "*does not begin with the line*"

# S21 before calibration

test bounds-1 "S21 at gain codes 0 and 31 per phase code" -body {
    plotdata::bounds [file join $cases plot_good bounds.csv]
} -match near -result {{0 -20 0} {1 -13.979400 6.020600} {2 -10.457575 9.542425} {3 -7.958800 12.041200}}

test bounds-2 "garbled number" -body {
    plotdata::bounds [file join $cases plot_garbled bounds.csv]
} -returnCodes error -match glob -result "*line 4 is not a number*"

test bounds-3 "phase code left out" -body {
    plotdata::bounds [file join $cases plot_gap bounds.csv]
} -returnCodes error -match glob -result "*line 3 is for phase code 2, 1 expected*"

test bounds-4 "a table of another kind" -body {
    plotdata::bounds [file join $cases plot_good table.csv]
} -returnCodes error -match glob -result "*does not begin with the line*"

# sweeps over frequency

test sweeps-1 "S11, S21 and S22 in dB for two sweeps" -body {
    plotdata::sweeps [file join $cases plot_good stability.data] 2
} -match near -result {
    {{1e9 -20 -6.020600 -13.979400} {2e9 -40 0 -6.020600}}
    {{1e9 -6.020600 6.020600 -60} {2e9 0 -20 -16.989700}}
}

test sweeps-2 "sweeps at different frequencies" -body {
    plotdata::sweeps [file join $cases plot_garbled stability.data] 2
} -returnCodes error -match glob -result "*sweep 2 is at 1.5e*"

test sweeps-3 "rows left over" -body {
    plotdata::sweeps [file join $cases plot_gap stability.data] 2
} -returnCodes error -match glob -result "*holds 3 rows, not 2 equal sweeps*"

test sweep_codes-1 "code pairs of the stability deck" -body {
    plotdata::sweep_codes [file join $root benches stability.sp]
} -result {{0 0} {0 31} {32 0} {32 31} {63 0} {63 31}}

test sweep_codes-2 "deck without an sp line" -body {
    plotdata::sweep_codes [file join $cases plot_tran_bad run.sp]
} -returnCodes error -match glob -result "*has no sp line*"

# bias DAC

test dnl-1 "one unit 25 % long at gain code 10" -body {
    set dnl [plotdata::dnl [file join $cases dnl_good stage_current.txt]]
    list [llength $dnl] [lindex $dnl 0] [lindex $dnl 9] [lindex $dnl 10] [lindex $dnl 30]
} -match near -result {31 {1 0} {10 0.25} {11 -0.25} {31 0}}

test dnl-2 "garbled file" -body {
    plotdata::dnl [file join $cases dnl_garbled stage_current.txt]
} -returnCodes error -match glob -result "*line 13 is not a number*"

test dnl-3 "short file" -body {
    plotdata::dnl [file join $cases dnl_short stage_current.txt]
} -returnCodes error -match glob -result "*32 expected*"

# tran bench

test dwells-1 "carrier, dwell ends and phase codes from the deck" -body {
    plotdata::dwells [file join $cases plot_tran tran.sp]
} -match near -result {2.45e9 {{0 5.6e-6 0} {5.6e-6 1.1e-5 32} {1.1e-5 1.64e-5 63}}}

test dwells-2 "deck without an envelope" -body {
    plotdata::dwells [file join $cases plot_tran_bad tran.sp]
} -returnCodes error -match glob -result "*no pwl source venv*"

test pwl_at-1 "level held between points" -body {
    set points {0 0 1e-6 0 1.1e-6 1.8}
    list [plotdata::pwl_at $points 0.5e-6] [plotdata::pwl_at $points 2e-6]
} -result {0 1.8}

test dwell_phases-1 "phase falls through -180 degrees and is unwrapped" -body {
    set rows [tran_rows 2.45e9 {1e-6 2e-6 3e-6} {10 -100 -200}]
    plotdata::dwell_phases [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] 2.45e9 {1e-6 2e-6 3e-6} 10
} -match degrees -result {0 -110 -210}

test dwell_phases-3 "unwrapped in order of phase code, steps 0, 63, 32 past 180 degrees" -body {
    set rows [tran_rows 2.45e9 {1e-6 2e-6 3e-6} {10 -193 -86}]
    plotdata::dwell_phases [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] 2.45e9 {1e-6 2e-6 3e-6} 10 {0 63 32}
} -match degrees -result {0 -203 -96}

test dwell_phases-4 "codes that do not match the dwells" -body {
    plotdata::dwell_phases {0 1e-6} {0 0} 2.45e9 {1e-6 2e-6} 10 {0}
} -returnCodes error -match glob -result "*1 phase codes for 2 dwells*"

test dwell_phases-2 "no carrier in the window" -body {
    plotdata::dwell_phases {0 1e-6 2e-6} {0 0 0} 2.45e9 {1e-6} 10
} -returnCodes error -match glob -result "*no carrier*"

proc tran_case {} {
    set file [file join [temporaryDirectory] plotdata_tran.data]
    set channel [open $file w]
    foreach row [tran_rows 2.45e9 {5.6e-6 1.1e-5 1.64e-5} {30 -40 -120}] {
        puts $channel [join [lmap value $row {format %.10e $value}]]
    }
    close $channel
    global cases
    set result [plotdata::tran $file [file join $cases plot_tran tran.sp] 50e-9 10]
    file delete $file
    return $result
}

test tran-1 "vtune every 50 ns" -body {
    set trace [dict get [tran_case] trace]
    lrange $trace 0 2
} -match near -result {{0 0} {5e-8 5e-3} {1e-7 1e-2}}

test tran-2 "phase at each dwell end, relative to the first" -body {
    dict get [tran_case] dwells
} -match degrees -result {{0 5.6e-6 0 0} {5.6e-6 1.1e-5 32 -70} {1.1e-5 1.64e-5 63 -150}}

test tran-3 "missing data" -body {
    plotdata::tran [file join $cases none tran.data] [file join $cases plot_tran tran.sp] 20e-9 10
} -returnCodes error -match glob -result "*no file*"

# the generator as a whole

test datasheet-1 "run folder without the calibration fails and leaves no picture" -setup {
    set out [file join [temporaryDirectory] plotdata_out]
    set doc [file join [temporaryDirectory] plotdata_doc]
    file delete -force $out $doc
} -body {
    set status [catch {exec tclsh [file join $root plots datasheet.tcl] [file join $cases none] $out $doc 2>@1} output]
    list $status [string match "*no file*calibrate*table.csv*" $output] [file exists $doc]
} -cleanup {
    file delete -force $out $doc
} -result {1 1 0}

test datasheet-2 "wrong argument count" -body {
    catch {exec tclsh [file join $root plots datasheet.tcl] only_one 2>@1} output
} -result 1

cleanupTests
