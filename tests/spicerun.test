package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun

set folder [makeDirectory spicerun_run]
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_VDD) 1.8
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]

# A stand-in for ngspice reads the codes that each point's alter lines set
# and writes S21 = phase + j gain at every frequency, as wrdata would.
proc fake_ngspice {path} {
    set in [open $path]
    set text [read $in]
    close $in
    regexp {wrdata (\S+)} $text -> data
    set out [open $data w]
    set levels [dict create]
    foreach line [split $text \n] {
        if {[regexp {^alter v(p|gc)(\d) dc = (\S+)} $line -> prefix bit level]} {
            dict set levels $prefix$bit $level
        } elseif {[regexp {^sp lin (\d+) (\S+) (\S+)} $line -> count low high]} {
            set phase 0
            set gain 0
            for {set bit 0} {$bit < 6} {incr bit} {
                incr phase [expr {([dict get $levels p$bit] > 0.9) << $bit}]
            }
            for {set bit 0} {$bit < 5} {incr bit} {
                incr gain [expr {([dict get $levels gc$bit] > 0.9) << $bit}]
            }
            for {set step 0} {$step < $count} {incr step} {
                set frequency [expr {$count > 1 ? $low + ($high - $low) * $step / ($count - 1) : $low}]
                puts $out "$frequency 0.1 0 $frequency $phase $gain $frequency 0 0 $frequency 0.2 0"
            }
        }
    }
    close $out
    return ""
}

proc spicerun::run_decks {paths} {
    lmap path $paths {fake_ngspice $path}
}

test gray-1 "rank of each code in Gray order" -body {
    lmap code {0 1 2 3 4 5 6 7} {spicerun::gray_rank $code}
} -result {0 1 3 2 7 6 4 5}

test order-1 "phase codes in Gray order, gain codes reversed on odd ranks" -body {
    set points {{0 0} {0 31} {1 0} {1 31} {2 0} {2 31} {3 0} {3 31}}
    lmap index [spicerun::run_order $points] {lindex $points $index}
} -result {{0 0} {0 31} {1 31} {1 0} {3 0} {3 31} {2 31} {2 0}}

test sweep-1 "each point gets its own result back, whatever the run order" -body {
    set points {{5 3} {0 31} {63 0} {2 17} {5 4}}
    set blocks [spicerun::sp_sweep check $points {2.40e9 2.45e9 2.50e9}]
    lmap block $blocks {lindex $block 1 2}
} -result {{5.0 3.0} {0.0 31.0} {63.0 0.0} {2.0 17.0} {5.0 4.0}}

test sweep-2 "rows are frequency, S11, S21, S12, S22" -body {
    set block [lindex [spicerun::sp_sweep check {{7 9}} {2.45e9}] 0]
    lindex $block 0
} -result {2.45e9 {0.1 0.0} {7.0 9.0} {0.0 0.0} {0.2 0.0}}

test sweep-4 "sweeps run together keep their own points" -body {
    set results [spicerun::sp_sweeps {{first {{1 2} {3 4}} {2.45e9}} {second {{5 6}} {2.40e9 2.50e9}}}]
    list [lmap block [lindex $results 0] {lindex $block 0 2}] [lmap row [lindex $results 1 0] {lindex $row 0}]
} -result {{{1.0 2.0} {3.0 4.0}} {2.40e9 2.50e9}}

test supply-1 "a sweep at another supply sets vdd and the code levels from it" -body {
    spicerun::sp_sweeps {{low {{1 0}} {2.45e9} {supply 1.71}}}
    set in [open [file join $folder low.sp]]
    set text [read $in]
    close $in
    list [regexp {alter vdd dc = 1.71\n} $text] [regexp {alter vp0 dc = 1.71\n} $text] \
        [regexp {alter vp1 dc = 0(\.0)?\n} $text] [regexp {1\.8} $text]
} -result {1 1 1 0}

test supply-2 "without a supply the corner's holds" -body {
    spicerun::sp_sweeps {{nominal {{1 0}} {2.45e9}}}
    set in [open [file join $folder nominal.sp]]
    set text [read $in]
    close $in
    list [regexp {alter vdd } $text] [regexp {alter vp0 dc = 1.8\n} $text]
} -result {0 1}

test temperature-1 "a sweep at another temperature sets it before the first point" -body {
    spicerun::sp_sweeps {{cold {{1 0}} {2.45e9} {temp -40}}}
    set in [open [file join $folder cold.sp]]
    set text [read $in]
    close $in
    list [regexp {option temp = -40(\.0)?\nalter vp0 dc = 1.8\n} $text] [regexp {alter vdd } $text]
} -result {1 0}

test conditions-1 "an unknown condition fails" -body {
    spicerun::sp_sweeps {{odd {{1 0}} {2.45e9} {vdd 1.71}}}
} -returnCodes error -match glob -result "*unknown condition vdd*"

test conditions-2 "conditions that are no dict fail" -body {
    spicerun::sp_sweeps {{odd {{1 0}} {2.45e9} {supply}}}
} -returnCodes error -match glob -result "*must be a dict*"

test supply-3 "a garbled supply fails" -body {
    spicerun::set_codes 1 0 1,71
} -returnCodes error -match glob -result "*supply is not a number*"

test sweep-3 "a data file cut short fails" -body {
    proc spicerun::run_decks {paths} {
        regexp {wrdata (\S+)} [read [open [lindex $paths 0]]] -> data
        set out [open $data w]
        puts $out "2.45e9 0.1 0 2.45e9 1 1 2.45e9 0 0 2.45e9 0.2 0"
        close $out
    }
    spicerun::sp_sweep check {{1 1} {2 2}} {2.45e9}
} -returnCodes error -match glob -result "*holds 1 rows, not 2*"

test codes-1 "a code out of range fails" -body {
    spicerun::set_codes 64 0
} -returnCodes error -match glob -result "*out of range*"

test setting-1 "no run folder outside signoff" -body {
    unset env(SIGNOFF_DIR)
    spicerun::setting dir
} -returnCodes error -match glob -result "*SIGNOFF_DIR is not set*"

removeDirectory spicerun_run
test code-pins-1 "six phase and five gain pins, each through 100 ohm" -body {
    set lines [split [string trim [spicerun::code_pins]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {22 {vp0 dp0 0 dc 0} {rp0 dp0 p0 100} {rgc4 dgc4 gc4 100}}

cleanupTests
