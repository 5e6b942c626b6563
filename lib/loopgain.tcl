package provide loopgain 1.0
package require measure
package require spicerun

namespace eval loopgain {}

# Middlebrook's double injection at one break point. Tv is -v(return)/v(sent)
# with the series voltage source driven, Ti is -i(return)/i(sent) with the
# shunt current source driven; both are {re im} pairs. The loop gain is
# (Tv Ti - 1)/(Tv + Ti + 2).
proc loopgain::combine {tv ti} {
    set caller loopgain::combine
    set tv [measure::Complex $caller Tv $tv]
    set ti [measure::Complex $caller Ti $ti]
    set numerator [measure::Csub [measure::Cmul $tv $ti] {1.0 0.0}]
    set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
    if {[measure::Cabs $denominator] == 0.0} {
        error "$caller: Tv + Ti + 2 is zero"
    }
    return [measure::Cdiv $numerator $denominator]
}

# Loop gain from the two AC runs of a probe, one row a frequency:
# {f sent_re sent_im returned_re returned_im current_re current_im}.
# sent and returned are the voltages on the load and the driver side of the
# series source in the voltage run. current is the current from the driver
# side into the load side through the series source in the current run,
# with 1 A injected into the driver side.
proc loopgain::from_probe {rows} {
    set caller loopgain::from_probe
    if {[catch {llength $rows} count] || $count < 2} {
        error "$caller: at least two frequencies needed"
    }
    set result {}
    set index 0
    foreach row $rows {
        set row [measure::Numbers $caller "row $index" $row 7]
        if {[llength $row] != 7} {
            error "$caller: row $index has [llength $row] values, 7 expected"
        }
        lassign $row f sent_re sent_im returned_re returned_im current_re current_im
        if {$sent_re == 0.0 && $sent_im == 0.0} {
            error "$caller: no voltage on the load side at $f Hz"
        }
        if {$current_re == 0.0 && $current_im == 0.0} {
            error "$caller: no current into the load side at $f Hz"
        }
        set tv [measure::Cdiv [list [expr {-$returned_re}] [expr {-$returned_im}]] [list $sent_re $sent_im]]
        set ti [measure::Csub [measure::Cdiv {1.0 0.0} [list $current_re $current_im]] {1.0 0.0}]
        lappend result [list $f {*}[combine $tv $ti]]
        incr index
    }
    return $result
}

# Margins of a loop gain given as rows {f re im} in rising frequency, the
# loop gain positive at the lowest frequency for negative feedback.
# Returns phase_margin (deg), unity_hz and gain_margin_db; gain_margin_db is
# empty when the phase never reaches -180 degrees within the sweep.
proc loopgain::margins {rows} {
    set caller loopgain::margins
    if {[catch {llength $rows} count] || $count < 2} {
        error "$caller: at least two frequencies needed"
    }
    set frequencies {}
    set gains {}
    set phases {}
    set previous 0.0
    set index 0
    foreach row $rows {
        set row [measure::Numbers $caller "row $index" $row 3]
        if {[llength $row] != 3} {
            error "$caller: row $index has [llength $row] values, 3 expected"
        }
        lassign $row f re im
        if {$f <= $previous} {
            error "$caller: frequencies do not rise at row $index ($f Hz)"
        }
        set previous $f
        lappend frequencies $f
        lappend gains [measure::db $re $im]
        lappend phases [measure::phase_deg $re $im]
        incr index
    }
    set phases [measure::unwrap $phases]

    # DC sign and gain
    if {abs([lindex $phases 0]) > 90.0} {
        error "$caller: the loop gain at [lindex $frequencies 0] Hz has a phase of [format %.1f [lindex $phases 0]] deg, so the feedback is positive or the probe is reversed"
    }
    if {[lindex $gains 0] <= 0.0} {
        error "$caller: the loop gain is under 0 dB at the lowest frequency ([format %.2f [lindex $gains 0]] dB)"
    }

    # every crossing of 0 dB, the worst margin kept
    set margin {}
    set unity {}
    for {set k 1} {$k < $count} {incr k} {
        set g0 [lindex $gains [expr {$k - 1}]]
        set g1 [lindex $gains $k]
        if {($g0 > 0.0) == ($g1 > 0.0)} {
            continue
        }
        lassign [Cross $frequencies $phases $k [expr {$g0 / ($g0 - $g1)}]] f phase
        set here [expr {180.0 + $phase}]
        if {$margin eq "" || $here < $margin} {
            set margin $here
            set unity $f
        }
    }
    if {$margin eq ""} {
        error "$caller: the loop gain never crosses 0 dB between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
    }

    # gain at the first crossing of -180 degrees
    set gain_margin {}
    for {set k 1} {$k < $count} {incr k} {
        set p0 [lindex $phases [expr {$k - 1}]]
        set p1 [lindex $phases $k]
        if {$p0 > -180.0 && $p1 <= -180.0} {
            set fraction [expr {($p0 + 180.0) / ($p0 - $p1)}]
            set g0 [lindex $gains [expr {$k - 1}]]
            set g1 [lindex $gains $k]
            set gain_margin [expr {-($g0 + $fraction * ($g1 - $g0))}]
            break
        }
    }
    return [dict create phase_margin $margin unity_hz $unity gain_margin_db $gain_margin]
}

# frequency (log scale) and phase a fraction of the way from row k-1 to row k
proc loopgain::Cross {frequencies phases k fraction} {
    set f0 [lindex $frequencies [expr {$k - 1}]]
    set f1 [lindex $frequencies $k]
    set p0 [lindex $phases [expr {$k - 1}]]
    set p1 [lindex $phases $k]
    set f [expr {$f0 * pow($f1 / $f0, $fraction)}]
    return [list $f [expr {$p0 + $fraction * ($p1 - $p0)}]]
}

# The case with the least phase margin from a dict of case name to margins
# dict. Ties go to the first case given.
proc loopgain::worst {cases} {
    if {[catch {dict size $cases} count] || $count == 0} {
        error "loopgain::worst: no cases given"
    }
    set worst {}
    dict for {name margins} $cases {
        if {[catch {dict get $margins phase_margin} margin]} {
            error "loopgain::worst: case $name has no phase margin"
        }
        set margin [measure::Number loopgain::worst "phase margin of $name" $margin]
        if {$worst eq "" || $margin < $least} {
            set worst $name
            set least $margin
        }
    }
    return $worst
}

# A copy of a netlist's text with a loop probe at one device terminal. The
# terminal (1 for the first node after the name) of the named device in the
# named subcircuit must sit on net, and moves to net_probe. The series
# voltage source vprobe runs from net_probe (+) to net, and the current
# source iprobe feeds net; both start with no AC drive.
proc loopgain::break_at {text subckt device terminal net} {
    set caller loopgain::break_at
    if {![string is integer -strict $terminal] || $terminal < 1} {
        error "$caller: terminal must be a positive integer, got '$terminal'"
    }
    set lines [split $text \n]
    set inside 0
    set found {}
    set ends {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            if {$inside || $ends ne ""} {
                error "$caller: subcircuit $subckt is defined twice"
            }
            set inside 1
        } elseif {$inside && $first eq ".subckt"} {
            error "$caller: subcircuit [lindex $words 1] is nested inside $subckt"
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
            set ends $index
        } elseif {$inside && [string equal -nocase $first $device]} {
            if {$found ne ""} {
                error "$caller: $device appears twice in $subckt"
            }
            set found $index
        }
        incr index
    }
    if {$inside} {
        error "$caller: subcircuit $subckt has no .ends"
    }
    if {$ends eq ""} {
        error "$caller: no subcircuit $subckt"
    }
    if {$found eq ""} {
        error "$caller: no device $device in $subckt"
    }
    set line [lindex $lines $found]
    set words [regexp -all -inline {\S+} $line]
    if {$terminal >= [llength $words]} {
        error "$caller: $device has no terminal $terminal on its first line"
    }
    if {![string equal -nocase [lindex $words $terminal] $net]} {
        error "$caller: terminal $terminal of $device is [lindex $words $terminal], not $net"
    }
    if {[regexp -nocase "(^|\\s)${net}_probe(\\s|$)" [join [lrange $lines 0 end] \n]]} {
        error "$caller: the netlist already holds a net ${net}_probe"
    }
    lset words $terminal ${net}_probe
    lset lines $found [join $words " "]
    set probe [list "vprobe ${net}_probe $net dc 0 ac 0" "iprobe 0 $net dc 0 ac 0"]
    set lines [linsert $lines $ends {*}$probe]
    return [join $lines \n]
}

# Margins of each case NAME from NAME_voltage.data (f sent, f returned) and
# NAME_current.data (f current) in a folder, as ngspice's wrdata writes them
proc loopgain::probe_results {folder names} {
    set caller loopgain::probe_results
    if {![llength $names]} {
        error "$caller: no cases given"
    }
    set results {}
    foreach name $names {
        set voltages [measure::read_columns [file join $folder ${name}_voltage.data] 6]
        set currents [measure::read_columns [file join $folder ${name}_current.data] 3]
        if {[llength $voltages] != [llength $currents]} {
            error "$caller: $name has [llength $voltages] rows in its voltage run and [llength $currents] in its current run"
        }
        set rows {}
        foreach voltage $voltages current $currents {
            lassign $voltage f sent_re sent_im f_returned returned_re returned_im
            lassign $current f_current current_re current_im
            if {abs($f_returned - $f) > 1e-6 * $f || abs($f_current - $f) > 1e-6 * $f} {
                error "$caller: $name has rows at $f, $f_returned and $f_current Hz"
            }
            lappend rows [list $f $sent_re $sent_im $returned_re $returned_im $current_re $current_im]
        }
        if {[catch {margins [from_probe $rows]} margins]} {
            error "$name: $margins"
        }
        dict set results $name $margins
        puts [format "%s: phase margin %.2f deg at %.4g Hz, gain margin %s dB" $name \
            [dict get $margins phase_margin] [dict get $margins unity_hz] \
            [expr {[dict get $margins gain_margin_db] eq "" ? "none" : [format %.2f [dict get $margins gain_margin_db]]}]]
    }
    return $results
}

# Control lines of the two injections at one probe inserted by break_at:
# a voltage run that writes the sent and returned voltages to voltage_data,
# then a current run that writes the injected current to current_data
proc loopgain::injections {probe sent returned voltage_data current_data low high} {
    return "alter @v.$probe.vprobe\[acmag\] = 1
alter @i.$probe.iprobe\[acmag\] = 0
ac dec 20 $low $high
let sent = v($sent)
let returned = v($returned)
wrdata $voltage_data sent returned
destroy all
alter @v.$probe.vprobe\[acmag\] = 0
alter @i.$probe.iprobe\[acmag\] = 1
ac dec 20 $low $high
let current = -i(v.$probe.vprobe)
wrdata $current_data current
destroy all
"
}

# Least phase margin for each value of one field of the cases, as a dict
# of value to margin; cases and names run in step, results from
# probe_results
proc loopgain::least_by {results cases names field} {
    set caller loopgain::least_by
    if {[llength $cases] != [llength $names] || ![llength $cases]} {
        error "$caller: [llength $cases] cases and [llength $names] names"
    }
    set least [dict create]
    foreach case $cases name $names {
        if {$field >= [llength $case]} {
            error "$caller: case {$case} has no field $field"
        }
        if {[catch {dict get $results $name phase_margin} margin]} {
            error "$caller: no phase margin for $name"
        }
        set key [lindex $case $field]
        if {![dict exists $least $key] || $margin < [dict get $least $key]} {
            dict set least $key $margin
        }
    }
    return $least
}

# The worst case's margins as the bench's figures
proc loopgain::print_worst {results} {
    set worst [worst $results]
    puts "worst case: $worst"
    set margins [dict get $results $worst]
    spicerun::figure phase_margin_deg [dict get $margins phase_margin]
    spicerun::figure unity_mhz [expr {1e-6 * [dict get $margins unity_hz]}]
    if {[dict get $margins gain_margin_db] ne ""} {
        spicerun::figure gain_margin_db [dict get $margins gain_margin_db]
    }
}

# Time from a step at t_step to the last sample before t_end that lies more
# than band from the level at t_end; 0 when no sample leaves the band
proc loopgain::settle_time {times values t_step t_end band} {
    set caller loopgain::settle_time
    set times [measure::Numbers $caller times $times 2]
    set values [measure::Numbers $caller values $values 2]
    if {[llength $times] != [llength $values]} {
        error "$caller: [llength $times] times but [llength $values] values"
    }
    set t_step [measure::Number $caller "step time" $t_step]
    set t_end [measure::Number $caller "end time" $t_end]
    set band [measure::Number $caller band $band]
    if {$band <= 0} {
        error "$caller: band must be positive, got $band"
    }
    if {$t_end <= $t_step} {
        error "$caller: end time $t_end is not after the step at $t_step"
    }
    if {$t_step < [lindex $times 0] || $t_end > [lindex $times end]} {
        error "$caller: $t_step to $t_end lies outside the samples ([lindex $times 0] to [lindex $times end])"
    }
    set previous -Inf
    foreach t $times {
        if {$t <= $previous} {
            error "$caller: times do not increase at $t"
        }
        set previous $t
    }
    set final [measure::Interpolate $times $values $t_end]
    set last $t_step
    foreach t $times value $values {
        if {$t > $t_step && $t <= $t_end && abs($value - $final) > $band} {
            set last $t
        }
    }
    return [expr {$last - $t_step}]
}
