package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require loopgain
set cases [file join $here cases]

proc close_to {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {$e eq "" && $a eq ""} {
            continue
        }
        if {![string is double -strict $a] || abs($a - $e) > $tolerance * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch near [list close_to 1e-6]
customMatch tenth [list close_to 1e-3]

# rows {f re im} of A0 over the product of (1 + j f/pole), 50 points a decade
proc poles {a0 poles from to} {
    set rows {}
    set count [expr {int(round(50 * log10($to / $from)))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$from * pow(10.0, $k / 50.0)}]
        set value [list $a0 0.0]
        foreach pole $poles {
            set value [measure::Cdiv $value [list 1.0 [expr {$f / $pole}]]]
        }
        lappend rows [list $f {*}$value]
    }
    return $rows
}

proc figures {margins} {
    list [dict get $margins phase_margin] [dict get $margins unity_hz] [dict get $margins gain_margin_db]
}

# margins

test margins-1 "two poles, crossing at the second: 45.06 deg at 1 kHz, no gain margin" -body {
    set margins [loopgain::margins [poles 1414.2142694796996 {1.0 1e3} 0.1 1e6]]
    list [format %.2f [dict get $margins phase_margin]] [format %.1f [dict get $margins unity_hz]] [dict get $margins gain_margin_db]
} -result {45.06 1000.0 {}}

test margins-2 "three equal poles, A0 = 4: 27.14 deg at 1.2328 kHz, 6.02 dB" -body {
    figures [loopgain::margins [poles 4.0 {1e3 1e3 1e3} 1.0 1e6]]
} -match tenth -result {27.1416 1232.82 6.0206}

test margins-3 "twice the gain: less margin and a higher crossing" -body {
    set margins [loopgain::margins [poles 8.0 {1e3 1e3 1e3} 1.0 1e6]]
    list [expr {[dict get $margins phase_margin] < 5}] [expr {[dict get $margins unity_hz] > 1.5e3}] [expr {abs([dict get $margins gain_margin_db]) < 0.01}]
} -result {1 1 1}

test margins-4 "sign swapped: positive feedback" -body {
    set rows [lmap row [poles 4.0 {1e3 1e3 1e3} 1.0 1e6] {
        lassign $row f re im
        list $f [expr {-$re}] [expr {-$im}]
    }]
    loopgain::margins $rows
} -returnCodes error -match glob -result "*feedback is positive or the probe is reversed*"

test margins-5 "under 0 dB at the lowest frequency" -body {
    loopgain::margins [poles 0.5 {1e3} 1.0 1e6]
} -returnCodes error -match glob -result "*under 0 dB at the lowest frequency*"

test margins-6 "sweep ends before 0 dB" -body {
    loopgain::margins [poles 1e4 {1.0} 0.1 1e3]
} -returnCodes error -match glob -result "*never crosses 0 dB between*"

test margins-7 "garbled value" -body {
    loopgain::margins {{1 10 0} {10 abc 0} {100 0.1 0}}
} -returnCodes error -match glob -result "*row 1 item 1 is not a number*"

test margins-8 "short row" -body {
    loopgain::margins {{1 10 0} {10 0.1}}
} -returnCodes error -match glob -result "*row 1 has 2 values, at least 3 needed*"

test margins-9 "frequencies out of order" -body {
    loopgain::margins {{10 10 0} {1 0.1 0}}
} -returnCodes error -match glob -result "*frequencies do not rise at row 1*"

test margins-10 "one frequency" -body {
    loopgain::margins {{10 10 0}}
} -returnCodes error -match glob -result "*at least two frequencies*"

# double injection on a driver of g_m into R || C, loaded by a gate
# capacitance C_g: the loop gain is g_m Z_d / (1 + Z_d Y_g)
proc model {f} {
    set pi [expr {acos(-1.0)}]
    set gm {2e-3 0.0}
    set zd [measure::Cdiv {1e5 0.0} [list 1.0 [expr {2 * $pi * $f * 1e5 * 3e-12}]]]
    set yg [list 0.0 [expr {2 * $pi * $f * 0.5e-12}]]
    set exact [measure::Cdiv [measure::Cmul $gm $zd] [list [expr {1.0 + [lindex [measure::Cmul $zd $yg] 0]}] [lindex [measure::Cmul $zd $yg] 1]]]

    # voltage run: v_g - v_d = 1 and v_d = -T_v v_g
    set tv [measure::Cmul $zd [list [expr {[lindex $gm 0] + [lindex $yg 0]}] [lindex $yg 1]]]
    set sent [measure::Cdiv {1.0 0.0} [list [expr {1.0 + [lindex $tv 0]}] [lindex $tv 1]]]
    set returned [measure::Cmul [list [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}]] $sent]

    # current run: 1 A into the driver side
    set total [list [expr {[lindex $gm 0] + [lindex $yg 0] + [lindex [measure::Cdiv {1.0 0.0} $zd] 0]}] [expr {[lindex $yg 1] + [lindex [measure::Cdiv {1.0 0.0} $zd] 1]}]]
    set current [measure::Cmul $yg [measure::Cdiv {1.0 0.0} $total]]
    return [list $exact [list $f {*}$sent {*}$returned {*}$current]]
}

test probe-1 "double injection gives g_m Z_d / (1 + Z_d Y_g)" -body {
    set expected {}
    set rows {}
    foreach f {1e3 1e5 1e6 1e7 1e8} {
        lassign [model $f] exact row
        lappend expected $f {*}$exact
        lappend rows $row
    }
    concat {*}[loopgain::from_probe $rows]
} -match near -result [apply {{} {
    set expected {}
    foreach f {1e3 1e5 1e6 1e7 1e8} {
        lappend expected $f {*}[lindex [model $f] 0]
    }
    return $expected
}}]

test probe-2 "the voltage run alone misses the gate load" -body {
    lassign [model 1e7] exact row
    lassign $row f sent_re sent_im returned_re returned_im
    set tv [measure::Cdiv [list [expr {-$returned_re}] [expr {-$returned_im}]] [list $sent_re $sent_im]]
    expr {abs([measure::Cabs $tv] / [measure::Cabs $exact] - 1.0) > 0.1}
} -result 1

test probe-3 "no current into the load side" -body {
    loopgain::from_probe {{1 1 0 -10 0 0 0} {10 1 0 -1 0 0.1 0}}
} -returnCodes error -match glob -result "*no current into the load side at 1.0 Hz*"

test probe-4 "garbled row" -body {
    loopgain::from_probe {{1 1 0 -10 0 0.1 0} {10 1 0 x 0 0.1 0}}
} -returnCodes error -match glob -result "*row 1 item 3 is not a number*"

test probe-5 "row with too many values" -body {
    loopgain::from_probe {{1 1 0 -10 0 0.1 0 7} {10 1 0 -1 0 0.1 0}}
} -returnCodes error -match glob -result "*row 0 has 8 values, 7 expected*"

test combine-1 "T_v = T_i = 1 gives 0" -body {
    loopgain::combine {1 0} {1 0}
} -match near -result {0 0}

test combine-2 "T_v = 3, T_i = 7 gives 20/12" -body {
    loopgain::combine {3 0} {7 0}
} -match near -result {1.6666666666666667 0}

test combine-3 "T_v + T_i + 2 of zero" -body {
    loopgain::combine {-1 1} {-1 -1}
} -returnCodes error -match glob -result "*Tv + Ti + 2 is zero*"

# probe_results on files written as wrdata writes them
proc write_probe {folder name rows} {
    set voltage [open [file join $folder ${name}_voltage.data] w]
    set current [open [file join $folder ${name}_current.data] w]
    foreach row $rows {
        lassign $row f sent_re sent_im returned_re returned_im current_re current_im
        puts $voltage " $f $sent_re $sent_im $f $returned_re $returned_im"
        puts $current " $f $current_re $current_im"
    }
    close $voltage
    close $current
}
set probe_folder [makeDirectory probe_results]
set model_rows {}
set exact_rows {}
for {set k 0} {$k <= 300} {incr k} {
    set f [expr {1e3 * pow(10.0, $k / 50.0)}]
    lassign [model $f] exact row
    lappend model_rows $row
    lappend exact_rows [list $f {*}$exact]
}

test results-1 "files of the model give the model's margins" -setup {
    write_probe $probe_folder model $model_rows
} -body {
    set margins [dict get [loopgain::probe_results $probe_folder model] model]
    figures $margins
} -match tenth -result [figures [loopgain::margins $exact_rows]]

test results-2 "missing current run" -setup {
    write_probe $probe_folder cut $model_rows
    file delete [file join $probe_folder cut_current.data]
} -body {
    loopgain::probe_results $probe_folder cut
} -returnCodes error -match glob -result "*no file*cut_current.data*"

test results-3 "current run shorter than the voltage run" -setup {
    write_probe $probe_folder short $model_rows
    write_probe $probe_folder partial [lrange $model_rows 0 99]
    file copy -force [file join $probe_folder partial_current.data] [file join $probe_folder short_current.data]
} -body {
    loopgain::probe_results $probe_folder short
} -returnCodes error -match glob -result "*301 rows in its voltage run and 100 in its current run*"

# worst

test worst-1 "least margin, first order" -body {
    loopgain::worst {a {phase_margin 70} b {phase_margin 55} c {phase_margin 61}}
} -result b

test worst-2 "least margin, other order" -body {
    loopgain::worst {b {phase_margin 55} a {phase_margin 70} c {phase_margin 61}}
} -result b

test worst-3 "negative margin" -body {
    loopgain::worst {a {phase_margin 10} b {phase_margin -3}}
} -result b

test worst-4 "no cases" -body {
    loopgain::worst {}
} -returnCodes error -match glob -result "*no cases*"

test worst-5 "garbled margin" -body {
    loopgain::worst {a {phase_margin 70} b {phase_margin n/a}}
} -returnCodes error -match glob -result "*phase margin of b is not a number*"

# break_at

proc text {name} {
    global cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}

test break-1 "probe at the driver's gate, only in the named subcircuit" -body {
    set lines [split [loopgain::break_at [text loop_netlist.spice] reference xsource 2 drive] \n]
    list [lsearch -all -inline $lines xsource*] [lrange $lines end-3 end-1]
} -result {{{xsource a drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8} {xsource lift drive_probe vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=80 nf=16}} {{vprobe drive_probe drive dc 0 ac 0} {iprobe 0 drive dc 0 ac 0} {.ends reference}}}

test break-2 "continuation line kept" -body {
    set lines [split [loopgain::break_at [text loop_netlist.spice] reference xsource 2 drive] \n]
    lsearch -inline $lines +*
} -result {+ ad=11.6 as=13.05}

test break-3 "terminal on another net" -body {
    loopgain::break_at [text loop_netlist.spice] reference xsource 1 drive
} -returnCodes error -match glob -result "*terminal 1 of xsource is lift, not drive*"

test break-4 "no such device" -body {
    loopgain::break_at [text loop_netlist.spice] reference xmirror 2 drive
} -returnCodes error -match glob -result "*no device xmirror in reference*"

test break-5 "no such subcircuit" -body {
    loopgain::break_at [text loop_netlist.spice] window xsource 2 drive
} -returnCodes error -match glob -result "*no subcircuit window*"

test break-6 "device twice" -body {
    loopgain::break_at [text loop_netlist_twice.spice] reference xsource 2 drive
} -returnCodes error -match glob -result "*xsource appears twice in reference*"

test break-7 "subcircuit without .ends" -body {
    loopgain::break_at [text loop_netlist_open.spice] reference xsource 2 drive
} -returnCodes error -match glob -result "*has no .ends*"

test break-8 "probe net already taken" -body {
    set probed [loopgain::break_at [text loop_netlist.spice] reference xsource 2 drive]
    loopgain::break_at $probed reference xloop 1 drive
} -returnCodes error -match glob -result "*already holds a net drive_probe*"

test break-9 "terminal past the first line" -body {
    loopgain::break_at [text loop_netlist.spice] reference xloop 6 drive
} -returnCodes error -match glob -result "*no terminal 6 on its first line*"

# settle_time

# a step at 1 us to 1 V with a 0.5 us time constant, 1 ns samples
proc decay {sign} {
    set times {}
    set values {}
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {$t < 1e-6 ? 0.0 : $sign * (1.0 - exp(-($t - 1e-6) / 0.5e-6))}]
    }
    return [list $times $values]
}

test settle-1 "exponential: tau ln(1/band), band taken from the level at the end" -body {
    lassign [decay 1] times values
    set final [expr {1.0 - exp(-19e-6 / 0.5e-6)}]
    set expected [expr {-0.5e-6 * log(0.005 / $final)}]
    expr {abs([loopgain::settle_time $times $values 1e-6 20e-6 0.005] - $expected) < 2e-9}
} -result 1

test settle-2 "falling step settles in the same time" -body {
    lassign [decay 1] times rising
    lassign [decay -1] times falling
    expr {[loopgain::settle_time $times $rising 1e-6 20e-6 0.005] == [loopgain::settle_time $times $falling 1e-6 20e-6 0.005]}
} -result 1

test settle-3 "a wider band settles sooner" -body {
    lassign [decay 1] times values
    expr {[loopgain::settle_time $times $values 1e-6 20e-6 0.05] < [loopgain::settle_time $times $values 1e-6 20e-6 0.005]}
} -result 1

test settle-4 "never outside the band" -body {
    loopgain::settle_time {0 1 2 3} {1.0 1.001 1.0 1.0} 0.5 3 0.005
} -result 0.0

test settle-5 "end past the samples" -body {
    loopgain::settle_time {0 1 2 3} {1 1 1 1} 0.5 4 0.005
} -returnCodes error -match glob -result "*lies outside the samples*"

test settle-6 "garbled value" -body {
    loopgain::settle_time {0 1 2 3} {1 1 nan 1} 0.5 3 0.005
} -returnCodes error -match glob -result "*values item 2 is not a number*"

test settle-7 "times out of order" -body {
    loopgain::settle_time {0 2 1 3} {1 1 1 1} 0.5 3 0.005
} -returnCodes error -match glob -result "*times do not increase at 1*"

test settle-8 "no band" -body {
    loopgain::settle_time {0 1 2 3} {1 1 1 1} 0.5 3 0
} -returnCodes error -match glob -result "*band must be positive*"

# injections and the least margin by field
test injections-1 "voltage run then current run at the named probe" -body {
    set text [loopgain::injections x.y x.y.drive_probe x.y.drive v.data i.data 1e3 1e9]
    list [regexp {vprobe\[acmag\] = 1\nalter @i\.x\.y\.iprobe\[acmag\] = 0\nac dec 20 1e3 1e9} $text] \
        [regexp {let sent = v\(x\.y\.drive_probe\)\nlet returned = v\(x\.y\.drive\)\nwrdata v\.data} $text] \
        [regexp {vprobe\[acmag\] = 0\nalter @i\.x\.y\.iprobe\[acmag\] = 1} $text] \
        [regexp {let current = -i\(v\.x\.y\.vprobe\)\nwrdata i\.data current} $text]
} -result {1 1 1 1}

set least_results {a {phase_margin 70} b {phase_margin 55} c {phase_margin 80} d {phase_margin 62}}
set least_cases {{-40 0} {-40 32} {85 0} {85 32}}

test least-1 "least margin of each temperature and of each code" -body {
    list [loopgain::least_by $least_results $least_cases {a b c d} 0] \
        [loopgain::least_by $least_results $least_cases {a b c d} 1]
} -result {{-40 55 85 62} {0 70 32 55}}

test least-2 "the same with the cases in the other order" -body {
    list [loopgain::least_by $least_results [lreverse $least_cases] {d c b a} 0] \
        [loopgain::least_by $least_results [lreverse $least_cases] {d c b a} 1]
} -result {{85 62 -40 55} {32 55 0 70}}

test least-3 "a name without a margin" -body {
    loopgain::least_by $least_results $least_cases {a b c e} 0
} -returnCodes error -match glob -result "*no phase margin for e*"

test least-4 "cases and names out of step" -body {
    loopgain::least_by $least_results $least_cases {a b c} 0
} -returnCodes error -match glob -result "*4 cases and 3 names*"

test least-5 "a field the cases lack" -body {
    loopgain::least_by $least_results $least_cases {a b c d} 2
} -returnCodes error -match glob -result "*has no field 2*"

test print-1 "the worst case's figures" -body {
    loopgain::print_worst {a {phase_margin 70 unity_hz 2e6 gain_margin_db 12} b {phase_margin 55 unity_hz 3e6 gain_margin_db {}}}
} -output "worst case: b\nphase_margin_deg = 55\nunity_mhz = 3\n"


cleanupTests
