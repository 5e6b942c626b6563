package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches logic_results.tcl]

proc case_text {name} {
    global cases
    set stream [open [file join $cases $name]]
    set text [read $stream]
    close $stream
    return $text
}

# the logic bench on a scratch copy of the RTL and benches, with an optional patch
proc bench_on_copy {patch} {
    global root cases env
    set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set copy [file join $scratch logic_copy_[pid]]
    file delete -force $copy
    file mkdir [file join $copy benches] [file join $copy run]
    file copy [file join $root rtl] [file join $copy rtl]
    foreach name {logic.tcl logic_results.tcl gain_lut_tb.sv gain_lut_reset_tb.sv} {
        file copy [file join $root benches $name] [file join $copy benches $name]
    }
    if {$patch ne ""} {
        exec patch -d $copy -p1 -s -i [file join $cases $patch]
    }
    set status [catch {exec env SIGNOFF_DIR=[file join $copy run] tclsh [file join $copy benches logic.tcl] 2>@1} output]
    file delete -force $copy
    return [list $status [lsearch -all -inline -regexp [split $output \n] { = |^logic: }]]
}

test logic-1 "clean bench output" -body {
    logic_results::bench [case_text logic_bench_good.txt]
} -result 0

test logic-2 "three mismatches" -body {
    logic_results::bench [case_text logic_bench_three.txt]
} -result 3

test logic-3 "bench cut short" -body {
    logic_results::bench [case_text logic_bench_cut.txt]
} -returnCodes error -result {the bench ended before its summary}

test logic-4 "mismatch lines against the count" -body {
    logic_results::bench [case_text logic_bench_miscount.txt]
} -returnCodes error -result {the bench lists 3 mismatches and counts 2}

test logic-5 "stray line" -body {
    logic_results::bench [case_text logic_bench_garbled.txt]
} -returnCodes error -match glob -result {bench output line 3 not understood: VCD warning*}

test logic-6 "empty bench output" -body {
    logic_results::bench ""
} -returnCodes error -result {the bench ended before its summary}

test logic-7 "reset clears every entry" -body {
    logic_results::reset [case_text logic_reset_good.txt]
} -result 0

test logic-8 "table left unknown through reset" -body {
    logic_results::reset [case_text logic_reset_no_clear.txt]
} -result 640

test logic-9 "reset test blind to unknowns" -body {
    logic_results::reset [case_text logic_reset_blind.txt]
} -returnCodes error -result {the reset test saw no unknown bit before the clear}

test logic-10 "reset test cut short" -body {
    logic_results::reset [case_text logic_reset_cut.txt]
} -returnCodes error -result {the reset test ended before its summary}

test logic-11 "whole bench on the clean RTL" -body {
    bench_on_copy ""
} -result {0 {{failures = 0} {reset_unknowns = 0}}}

test logic-12 "whole bench on RTL whose reset leaves the table unknown" -body {
    bench_on_copy gain_lut_no_clear.patch
} -result {0 {{failures = 1616} {reset_unknowns = 640}}}

test logic-13 "whole bench on the off-by-one write address" -body {
    bench_on_copy ../faults/lut_address.patch
} -result {0 {{failures = 2500} {reset_unknowns = 0}}}

test logic-14 "RTL that does not compile" -body {
    bench_on_copy garbled_rtl.patch
} -match glob -result {1 {{logic: gain_lut_tb does not compile:*}}}

test logic-15 "no run folder" -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches logic.tcl] 2>@1} output]
    list $status $output
} -match glob -result {1 {logic: SIGNOFF_DIR is not set*}}

cleanupTests
