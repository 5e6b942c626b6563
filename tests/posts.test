package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc post {script folder {temp 27}} {
    global root
    set saved [pwd]
    cd $root
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_TEMP=$temp tclsh benches/$script 2>@1} output]
    cd $saved
    return [list $status $output]
}

test stability-1 "attenuator: mu = mu' = 4 when matched, mu' = 2.222 with S11 = 0.2" -body {
    post stability_post.tcl [file join $cases stability_good]
} -result {0 {mu_min = 2.22222}}

test stability-2 "garbled S-parameter" -body {
    post stability_post.tcl [file join $cases stability_garbled]
} -match glob -result {1 *not a number*}

test stability-3 "missing file" -body {
    post stability_post.tcl [file join $cases none]
} -match glob -result {1 *}

cleanupTests
