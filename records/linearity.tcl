set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim
package require linearity

set corner [spicerun::setting corner]
set folder [spicerun::setting dir]
set vdd [spicerun::setting vdd]

set phases {0 32 63}
if {[info exists env(LINEARITY_PHASES)] && [string trim $env(LINEARITY_PHASES)] ne ""} {
    set phases $env(LINEARITY_PHASES)
}
foreach phase $phases {
    if {![string is integer -strict $phase] || $phase < 0 || $phase > 63} {
        error "linearity: phase code $phase is out of range"
    }
}

# Each level of the compression sweep settles, then two windows of three
# carrier cycles are read. The later one is the record and the earlier one
# shows how far the output still drifts.
set carrier 2.45e9
set levels {-40 -30 -26 -23 -20 -17 -14 -11 -8 -5}
set first_settle 2e-9
set settle 1.5e-9
set window [expr {3 / $carrier}]
set edge 100e-12

# Two tones 100 MHz apart, so that every tone and product completes whole
# cycles in 10 ns. At slow_cold and phase code 32 the products rose 3 dB per
# dB from -45 to -40 dBm but 4 dB per dB from -40 to -35 dBm. Read 2 ns
# after the operating point they still moved by several dB, so the first
# level settles for 3 ns and the second for 2.5 ns after its step.
set tones {2.40e9 2.50e9}
set products {2.30e9 2.40e9 2.50e9 2.60e9}
set period 10e-9
set tone_levels {-45 -40}
set tone_settle 3e-9
set tone_step_settle 2.5e-9

# tmax of 5 ps reads the fundamental within 0.03 dB and 0.2 deg of 2 ps at
# a third of the CPU time
set tmax 5e-12
set parallel 4

# the fixed case, recorded at slow_cold whatever it gives
set case [dict create phase 41 gain 9 level -20 stop 12e-9 tmax 2e-12 reltol 1e-4]

proc pwl {points} {
    return "pwl([join [lmap value $points {format %.6g $value}]])"
}

proc circuit {phase gain} {
    global vdd
    set lines "xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter\n"
    append lines "vdd vdd 0 \{vdd\}\n"
    foreach {prefix count code} [list p 6 $phase gc 5 $gain] {
        for {set bit 0} {$bit < $count} {incr bit} {
            append lines "v$prefix$bit d$prefix$bit 0 dc [expr {(($code >> $bit) & 1) * $vdd}]\n"
            append lines "r$prefix$bit d$prefix$bit $prefix$bit 100\n"
        }
    }
    append lines "rsrc src rfin 50\n"
    append lines "rload rfout 0 50\n"
    return $lines
}

proc transient {name data stop tmax} {
    set lines ".control\n"
    append lines "save v(rfout)\n"
    append lines "tran 10p [format %.6g $stop] 0 [format %.6g $tmax]\n"
    append lines "wrdata $data v(rfout)\n"
    append lines "rusage\n"
    append lines ".endc\n"
    return $lines
}

# envelope of the source's EMF, held at each level until the given end
proc envelope {amplitudes ends} {
    global edge
    set points [list 0 [lindex $amplitudes 0]]
    set previous [lindex $amplitudes 0]
    foreach amplitude [lrange $amplitudes 1 end] end [lrange $ends 0 end-1] {
        lappend points $end $previous [expr {$end + $edge}] $amplitude
        set previous $amplitude
    }
    return [pwl $points]
}

# trim of this corner
set table [trim::search $phases]
set codes [dict get $table codes]
puts "trim at $corner: phase codes [join $phases {, }], gain codes [join $codes {, }]"

# schedule of the compression sweep
set sweep_ends {}
set end [expr {$first_settle + 2 * $window}]
foreach level $levels {
    lappend sweep_ends $end
    set end [expr {$end + $edge + $settle + 2 * $window}]
}
set sweep_amplitudes [lmap level $levels {linearity::source_amplitude $level}]

# schedule of the two tones
set tone_ends [list [expr {$tone_settle + $period}] [expr {$tone_settle + $tone_step_settle + 2 * $period}]]
set tone_amplitudes [lmap level $tone_levels {linearity::source_amplitude $level}]

set decks {}
set runs {}
foreach phase $phases gain $codes {
    set name compression_$phase
    set data [file join $folder $name.data]
    file delete $data
    set body [circuit $phase $gain]
    append body "venv env 0 [envelope $sweep_amplitudes $sweep_ends]\n"
    append body "bsrc src 0 v = v(env) * sin(6.283185307 * [format %.6g $carrier] * time)\n"
    append body [transient $name $data [lindex $sweep_ends end] $tmax]
    lappend decks [spicerun::deck $name "compression sweep, phase code $phase, gain code $gain" $body]
    lappend runs [dict create run compression phase $phase gain $gain name $name data $data]

    set name two_tone_$phase
    set data [file join $folder $name.data]
    file delete $data
    set body [circuit $phase $gain]
    append body "venv env 0 [envelope $tone_amplitudes $tone_ends]\n"
    append body "bsrc src 0 v = v(env) * (sin(6.283185307 * [format %.6g [lindex $tones 0]] * time)"
    append body " + sin(6.283185307 * [format %.6g [lindex $tones 1]] * time))\n"
    append body [transient $name $data [lindex $tone_ends end] $tmax]
    lappend decks [spicerun::deck $name "two tones, phase code $phase, gain code $gain" $body]
    lappend runs [dict create run two_tone phase $phase gain $gain name $name data $data]
}

if {$corner eq "slow_cold"} {
    set name case
    set data [file join $folder $name.data]
    file delete $data
    set body [circuit [dict get $case phase] [dict get $case gain]]
    append body "vsrc src 0 dc 0 sin(0 [format %.6g [linearity::source_amplitude [dict get $case level]]] [format %.6g $carrier])\n"
    append body ".options reltol=[dict get $case reltol]\n"
    append body [transient $name $data [dict get $case stop] [dict get $case tmax]]
    lappend decks [spicerun::deck $name "fixed case, phase code [dict get $case phase], gain code [dict get $case gain]" $body]
    lappend runs [dict create run case phase [dict get $case phase] gain [dict get $case gain] name $name data $data]
}

proc read_log {path} {
    set log [file rootname $path].log
    if {![file isfile $log]} {
        return ""
    }
    set in [open $log]
    set text [read $in]
    close $in
    return $text
}

# Decks side by side, at most four at a time. Each one is judged alone, so
# that a failed run keeps its reason and does not void the others.
proc start_next {} {
    global queue
    if {![llength $queue]} {
        return
    }
    set path [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set here [pwd]
    cd [file dirname $path]
    set channel [open |[list sh -c {ngspice -b "$1" > "$2" 2>&1; echo "exit $?"} sh \
        [file tail $path] [file rootname [file tail $path]].log] r]
    cd $here
    fconfigure $channel -blocking 0
    set ::output($channel) ""
    fileevent $channel readable [list finish $channel $path]
}

proc finish {channel path} {
    global outcome
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set status 1
    regexp {exit (\d+)} $::output($channel) -> status
    if {[catch {spicerun::Check $path $status "child process exited abnormally"} text]} {
        # a stopped transient also prints a later error; the step failure is the cause
        if {[regexp -line {(?i)^.*timestep too small.*$} [read_log $path] line]} {
            set text "[file tail $path]: [string trim $line]"
        }
        dict set outcome $path [list failed [lindex [split $text \n] 0]]
    } else {
        dict set outcome $path [list ran $text]
    }
    set ::finished $path
    start_next
}

set queue $decks
set outcome [dict create]
for {set count 0} {$count < min($parallel, [llength $decks])} {incr count} {
    start_next
}
foreach deck $decks {
    vwait finished
}

proc cpu_seconds {text} {
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $text -> seconds]} {
        return $seconds
    }
    return -
}


# level and phase at each step of the sweep
proc compression {data} {
    global levels sweep_ends window carrier
    lassign [linearity::trace $data] times values
    set rows {}
    set outputs {}
    set phases {}
    set drift 0.0
    foreach level $levels end $sweep_ends {
        lassign [lindex [linearity::tones $times $values [list $carrier] [expr {$end - 2 * $window}] $window] 0] early
        lassign [lindex [linearity::tones $times $values [list $carrier] [expr {$end - $window}] $window] 0] late degrees
        set output [linearity::dbm $late]
        set change [expr {$output - [linearity::dbm $early]}]
        set drift [expr {max($drift, abs($change))}]
        lappend outputs $output
        lappend phases $degrees
        lappend rows [list $level $output [expr {$output - $level}] $degrees $change]
    }
    set phases [measure::unwrap $phases]
    set point [linearity::compression $levels $outputs]
    dict set point am_pm_deg [linearity::am_pm $levels $phases [dict get $point input_dbm]]
    dict set point drift_db $drift
    return [list $point $rows]
}

proc two_tone {data} {
    global tone_levels tone_ends period products
    lassign [linearity::trace $data] times values
    set results {}
    set rows {}
    foreach level $tone_levels end $tone_ends {
        set amplitudes [lmap tone [linearity::tones $times $values $products [expr {$end - $period}] $period] {lindex $tone 0}]
        set result [linearity::two_tone $level $amplitudes]
        lappend results $result
        lappend rows [list $level {*}[lmap amplitude $amplitudes {linearity::dbm $amplitude}] [dict get $result iip3_dbm]]
    }
    return [list [linearity::intercept {*}$results] $rows]
}

proc write_csv {path header rows} {
    set out [open $path w]
    puts $out [join $header ,]
    foreach row $rows {
        puts $out [join [lmap value $row {expr {[string is double -strict $value] ? [format %.6g $value] : $value}}] ,]
    }
    close $out
}

set summary [open [file join $folder summary.txt] w]
set failed 0
foreach deck $decks run $runs {
    lassign [dict get $outcome $deck] status text
    dict set run status $status
    dict set run cpu_s [cpu_seconds [read_log $deck]]
    set name [dict get $run name]
    set phase [dict get $run phase]
    if {$status eq "ran"} {
        switch -- [dict get $run run] {
            compression {
                if {[catch {compression [dict get $run data]} result]} {
                    set status failed
                    set text $result
                } else {
                    lassign $result point rows
                    set run [dict merge $run $point]
                    write_csv [file join $folder $name.csv] {input_dbm output_dbm gain_db phase_deg drift_db} $rows
                    spicerun::figure p1db_code${phase}_dbm [dict get $point input_dbm]
                    spicerun::figure am_pm_code${phase}_deg [dict get $point am_pm_deg]
                    spicerun::figure drift_code${phase}_db [dict get $point drift_db]
                }
            }
            two_tone {
                if {[catch {two_tone [dict get $run data]} result]} {
                    set status failed
                    set text $result
                } else {
                    lassign $result point rows
                    set run [dict merge $run $point]
                    write_csv [file join $folder $name.csv] \
                        {input_dbm product_2300_dbm tone_2400_dbm tone_2500_dbm product_2600_dbm iip3_dbm} $rows
                    spicerun::figure iip3_code${phase}_dbm [dict get $point iip3_dbm]
                    spicerun::figure im3_slope_code${phase} [dict get $point product_slope]
                }
            }
        }
    }

    # the fixed case: how far it came, and its level at the end when it got there
    if {[dict get $run run] eq "case"} {
        set stop 0.0
        if {[file isfile [dict get $run data]] && ![catch {linearity::trace [dict get $run data]} trace]} {
            set stop [lindex $trace 0 end]
        }
        dict set run stop_ns [expr {$stop * 1e9}]
        dict set run reached [expr {$status eq "ran" && $stop >= 0.999 * [dict get $case stop]}]
        if {[dict get $run reached]} {
            lassign $trace times values
            set start [expr {[dict get $case stop] - 10 / $carrier}]
            lassign [lindex [linearity::tones $times $values [list $carrier] $start [expr {10 / $carrier}]] 0] amplitude
            dict set run output_dbm [linearity::dbm $amplitude]
            spicerun::figure case_output_dbm [dict get $run output_dbm]
        }
        spicerun::figure case_reached [dict get $run reached]
        spicerun::figure case_stop_ns [dict get $run stop_ns]
    }

    if {$status ne "ran"} {
        incr failed
        dict set run status failed
        dict set run reason $text
        puts stderr "linearity: $name failed: $text"
    }
    dict unset run data
    puts $summary $run
}
close $summary

if {$failed} {
    puts stderr "linearity: $failed of [llength $decks] runs failed at $corner; their logs stay in $folder"
    exit 1
}
