package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

test phase_dac-1 "cells/phase_dac.spice is what its generator writes" -setup {
    set folder [makeDirectory generated]
    file copy -force [file join $root cells phase_dac_taps.tcl] $folder
} -body {
    exec [info nameofexecutable] [file join $folder phase_dac_taps.tcl]
    expr {[slurp [file join $folder phase_dac.spice]] eq [slurp [file join $root cells phase_dac.spice]]}
} -cleanup {
    removeDirectory generated
} -result 1

test phase_dac-2 "a changed tap count changes the file" -setup {
    set folder [makeDirectory generated]
    set text [slurp [file join $root cells phase_dac_taps.tcl]]
    set out [open [file join $folder phase_dac_taps.tcl] w]
    puts -nonewline $out [regsub {(set counts \{\s*)(\d+)} $text {\1 1\2}]
    close $out
} -body {
    exec [info nameofexecutable] [file join $folder phase_dac_taps.tcl]
    expr {[slurp [file join $folder phase_dac.spice]] eq [slurp [file join $root cells phase_dac.spice]]}
} -cleanup {
    removeDirectory generated
} -result 0

cleanupTests
