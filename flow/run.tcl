#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
foreach tool {make openroad yosys klayout timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "no $tool on the path"
    }
}

# a fresh run every time, so that no stale report is read
set work [file join $root build flow gain_lut]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# The seed and the thread count are fixed to keep the routed result
# reproducible. A short TMPDIR avoids a hang of yosys's abc.
set env(TMPDIR) /tmp
set settings [list \
    DESIGN_CONFIG=[file join $root flow gain_lut config.mk] \
    WORK_HOME=$work \
    NUM_CORES=2 \
    OR_SEED=1]

set start [clock seconds]
if {[catch {exec timeout 1800 make -C $env(FLOW_HOME) {*}$settings finish >$log 2>@1} message]} {
    set stream [open $log]
    set lines [split [string trimright [read $stream]] \n]
    close $stream
    puts stderr [join [lrange $lines end-30 end] \n]
    fail "the stock flow stopped after [expr {[clock seconds] - $start}] s: $message (log in $log)"
}

set reports [file join $work reports sky130hd gain_lut base]
set logs [file join $work logs sky130hd gain_lut base]
if {[catch {flow_reports::figures $reports $logs} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts "$name = $value"
}
