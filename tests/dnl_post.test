package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# the script as signoff runs it, from the project root
proc post {folder} {
    global root
    set saved [pwd]
    cd $root
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh benches/dnl_post.tcl 2>@1} output]
    cd $saved
    return [list $status $output]
}

test dnl_post-1 "good file" -body {
    post [file join $cases dnl_good]
} -result {0 {dnl_max_lsb = 0.2500
monotonic = 1}}

test dnl_post-2 "bit 3 of four units" -body {
    post [file join $cases dnl_bit3]
} -result {0 {dnl_max_lsb = 4.7407
monotonic = 0}}

test dnl_post-3 "garbled file" -body {
    post [file join $cases dnl_garbled]
} -match glob -result {1 {*line 13 is not a number*}}

test dnl_post-4 "missing file" -body {
    post [file join $cases dnl_none]
} -match glob -result {1 {*no file*stage_current.txt*}}

test dnl_post-5 "file cut short" -body {
    post [file join $cases dnl_short]
} -match glob -result {1 {*20 gain codes, 32 expected*}}

test dnl_post-6 "no run folder" -body {
    set saved [pwd]
    cd $root
    set status [catch {exec env -u SIGNOFF_DIR tclsh benches/dnl_post.tcl 2>@1} output]
    cd $saved
    list $status $output
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}

cleanupTests
