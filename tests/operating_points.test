package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun

set cases [file join $root tests cases gmin_logs]
set folder [makeDirectory operating_points]
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_VDD) 1.8
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]

# A stand-in for ngspice writes one row of S-parameters a frequency for
# each sp line of the deck, and the case log named by the deck's title.
proc spicerun::run_decks {paths} {
    global cases
    foreach path $paths {
        set in [open $path]
        set text [read $in]
        close $in
        regexp {wrdata (\S+)} $text -> data
        set out [open $data w]
        foreach {line count low high} [regexp -all -inline {sp lin (\d+) (\S+) (\S+)} $text] {
            for {set step 0} {$step < $count} {incr step} {
                set frequency [expr {$count > 1 ? $low + ($high - $low) * $step / ($count - 1) : $low}]
                puts $out "$frequency 0 0 $frequency 1 0 $frequency 0 0 $frequency 0 0"
            }
        }
        close $out
        regexp {^(\S+) sweep} $text -> name
        file copy -force [file join $cases [string map {_a {} _b {}} $name].log] [file rootname $path].log
    }
}

test gmin-1 "three of four points stepped, one after a failed dynamic stepping, one note inside a line" -body {
    spicerun::gmin_stepped [file join $cases stepped.log]
} -result 3

test gmin-2 "a log without gmin stepping counts none" -body {
    spicerun::gmin_stepped [file join $cases clean.log]
} -result 0

test gmin-3 "a missing log fails" -body {
    spicerun::gmin_stepped [file join $cases none.log]
} -returnCodes error -match glob -result "*cannot read the log*none.log*"

test gmin-4 "a log that is not ngspice's fails" -body {
    spicerun::gmin_stepped [file join $cases garbled.log]
} -returnCodes error -match glob -result "*garbled.log is not an ngspice log*"

test points-1 "no sweep run yet fails" -body {
    spicerun::operating_points
} -returnCodes error -match glob -result "*no sweep has run*"

test points-2 "sweeps add their points and their stepped points" -body {
    spicerun::sp_sweeps {{stepped {{0 0} {1 0} {2 0} {3 0}} {2.45e9}} {clean {{0 5} {0 6}} {2.40e9 2.50e9}}}
    spicerun::operating_points
} -result {points 6 gmin_stepped 3}

test points-3 "the same sweeps in the other order give the same totals" -body {
    set spicerun::ledger {}
    spicerun::sp_sweeps {{clean_a {{0 5} {0 6}} {2.45e9}}}
    spicerun::sp_sweeps {{stepped_a {{0 0} {1 0} {2 0} {3 0}} {2.45e9}}}
    spicerun::operating_points
} -result {points 6 gmin_stepped 3}

test points-4 "more stepped points than the sweep ran fails" -body {
    set spicerun::ledger {}
    spicerun::sp_sweeps {{stepped_b {{0 0} {1 0}} {2.45e9}}}
    spicerun::operating_points
} -returnCodes error -match glob -result "*stepped_b.log holds 3 gmin steppings for 2 operating points*"

test points-5 "a sweep whose log is gone fails" -body {
    set spicerun::ledger {}
    spicerun::sp_sweeps {{clean {{0 5}} {2.45e9}}}
    file delete [file join $folder clean.log]
    spicerun::operating_points
} -returnCodes error -match glob -result "*cannot read the log*clean.log*"

removeDirectory operating_points
cleanupTests
