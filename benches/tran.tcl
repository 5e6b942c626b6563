set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim

set vdd [spicerun::setting vdd]
set folder [spicerun::setting dir]
set phases {0 32 63}
set carrier 2.45e9
set edge 100e-12

# vtune settles through the string and the ladders' decaps with a time
# constant of 0.68 us at slow_cold (vtune_settle), so each phase code dwells
# for six time constants of 0.9 us, which keeps a margin over the measurement
set tau_slow_cold 0.9e-6
set dwell [expr {6 * $tau_slow_cold}]
set load_end 200e-9
set starts [list 0 [expr {$load_end + $dwell}] [expr {$load_end + 2 * $dwell}]]
set ends [list [lindex $starts 1] [lindex $starts 2] [expr {$load_end + 3 * $dwell}]]

# the carrier is on only for the last 12 ns of each dwell, and 10 cycles are measured
set burst 12e-9
set cycles 10
set window [expr {$cycles / $carrier}]

set table [trim::search $phases]
set codes [dict get $table codes]

# level of a line at each of a list of times: {time level ...}, real edges
proc pwl {changes} {
    global edge
    set points {0 0}
    set level 0
    foreach {time value} $changes {
        if {$value != $level} {
            lappend points [format %.6g $time] $level [format %.6g [expr {$time + $edge}]] $value
            set level $value
        }
    }
    return "pwl([join $points])"
}

proc bits {code count} {
    set levels {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($code >> $bit) & 1}]
    }
    return $levels
}

set body ""
append body "xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter\n"
append body "vdd vdd 0 \{vdd\}\n"

# gated carrier from a 50 ohm source into a 50 ohm load
set envelope {}
foreach end $ends {
    lappend envelope [expr {$end - $burst}] 1 $end 0
}
append body "venv env 0 [pwl $envelope]\n"
append body "bsrc src 0 v = v(env) * 63.2m * sin(6.283185307 * [format %.6g $carrier] * time)\n"
append body "rsrc src rfin 50\n"
append body "rload rfout 0 50\n"

# phase code pins, driven for both the circuit and the table
for {set bit 0} {$bit < 6} {incr bit} {
    set changes {}
    foreach phase $phases start $starts {
        lappend changes $start [expr {(($phase >> $bit) & 1) * $vdd}]
    }
    append body "vp$bit dp$bit 0 [pwl $changes]\n"
    append body "rp$bit dp$bit p$bit 100\n"
}

# reset, then one write of each trimmed entry on rising clock edges at 50, 70 and 90 ns
set clock {}
for {set cycle 0} {$cycle < 10} {incr cycle} {
    lappend clock [expr {10e-9 + 20e-9 * $cycle}] $vdd [expr {20e-9 + 20e-9 * $cycle}] 0
}
append body "vclk clk 0 [pwl $clock]\n"
append body "vrst rst_n 0 [pwl [list 20e-9 $vdd]]\n"
append body "vwe we 0 [pwl [list 40e-9 $vdd 100e-9 0]]\n"
for {set bit 0} {$bit < 6} {incr bit} {
    set changes {}
    foreach phase $phases time {40e-9 60e-9 80e-9} {
        lappend changes $time [expr {(($phase >> $bit) & 1) * $vdd}]
    }
    append body "va$bit a$bit 0 [pwl $changes]\n"
}
for {set bit 0} {$bit < 5} {incr bit} {
    set changes {}
    foreach code $codes time {40e-9 60e-9 80e-9} {
        lappend changes $time [expr {(($code >> $bit) & 1) * $vdd}]
    }
    append body "vw$bit w$bit 0 [pwl $changes]\n"
}

# the table in the loop: inputs in port order, buses MSB first
append body "aadc \[clk rst_n p5 p4 p3 p2 p1 p0 we a5 a4 a3 a2 a1 a0 w4 w3 w2 w1 w0 0 0 0 0 0 0\]\n"
append body "+ \[d_clk d_rst_n d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_we d_a5 d_a4 d_a3 d_a2 d_a1 d_a0\n"
append body "+ d_w4 d_w3 d_w2 d_w1 d_w0 d_trim d_t4 d_t3 d_t2 d_t1 d_t0\] adc_in\n"
append body ".model adc_in adc_bridge(in_low=\{0.3*vdd\} in_high=\{0.7*vdd\} rise_delay=100p fall_delay=100p)\n"
append body "alut \[d_clk d_rst_n d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_we d_a5 d_a4 d_a3 d_a2 d_a1 d_a0\n"
append body "+ d_w4 d_w3 d_w2 d_w1 d_w0 d_trim d_t4 d_t3 d_t2 d_t1 d_t0\]\n"
append body "+ \[d_g4 d_g3 d_g2 d_g1 d_g0 d_r4 d_r3 d_r2 d_r1 d_r0\] lut\n"
append body ".model lut d_cosim simulation=\"ivlng\" sim_args=\[\"gain_lut.vvp\"\]\n"
append body "adac \[d_g4 d_g3 d_g2 d_g1 d_g0\] \[dg4 dg3 dg2 dg1 dg0\] dac_out\n"
append body ".model dac_out dac_bridge(out_low=0 out_high=\{vdd\} out_undef=\{vdd/2\} t_rise=100p t_fall=100p)\n"
for {set bit 0} {$bit < 5} {incr bit} {
    append body "rg$bit dg$bit gc$bit 100\n"
}

set data [file join $folder tran.data]
file delete $data
append body ".control\n"
append body "save v(rfout) v(xdut.vtune) v(gc0) v(gc1) v(gc2) v(gc3) v(gc4)\n"
# ngspice never steps further than tstep, so tstep is long and the error
# control shortens the step under the carrier. A reltol of 1e-3 halves the
# run time and reads the span 0.6 degrees long at tt against the AC result.
append body ".options reltol=1e-3\n"
append body "tran 10n [format %.6g [lindex $ends end]] 0 10n\n"
append body "wrdata $data v(rfout) v(xdut.vtune) v(gc0) v(gc1) v(gc2) v(gc3) v(gc4)\n"
append body ".endc\n"

# ngspice lowers the case of sim_args, so the table's simulation is linked into the run folder,
# where ngspice runs
set program [file join $root build gain_lut.vvp]
if {![file exists $program]} {
    error "tran: $program is missing; run make rtl"
}
file delete [file join $folder gain_lut.vvp]
file link -symbolic [file join $folder gain_lut.vvp] $program

spicerun::run [spicerun::deck tran "whole circuit with the lookup table in the loop" $body]

set rows [measure::read_columns $data 14]
set times {}
set output {}
foreach row $rows {
    lappend times [lindex $row 0]
    lappend output [lindex $row 1]
}

# amplitude and phase at the end of each dwell, with the settled vtune and the code on the pins
set amplitudes {}
set phases_deg {}
set read_back {}
foreach phase $phases end $ends {
    set start [expr {$end - $window - 1e-9}]
    lassign [measure::demod $times $output $carrier $start $cycles] amplitude degrees
    lappend amplitudes [expr {20 * log10($amplitude)}]
    lappend phases_deg $degrees
    set row [lindex $rows [lsearch -sorted -real -bisect -index 0 $rows $start]]
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        incr code [expr {([lindex $row [expr {5 + 2 * $bit}]] > $vdd / 2) << $bit}]
    }
    lappend read_back $code
    spicerun::figure vtune_code${phase}_v [lindex $row 3]
}
set phases_deg [measure::unwrap $phases_deg]

spicerun::figure dwell_us [expr {$dwell * 1e6}]
spicerun::figure lut_codes_match [expr {$read_back eq $codes}]
spicerun::figure phase_span_deg [expr {abs([lindex $phases_deg end] - [lindex $phases_deg 0])}]
spicerun::figure gain_spread_db [measure::spread $amplitudes]
puts "trim codes [join $codes {, }], read on the pins [join $read_back {, }]"
puts [format "output at codes 0, 32, 63: %s dBV, %s deg" [join [lmap value $amplitudes {format %.2f $value}] {, }] [join [lmap value $phases_deg {format %.1f $value}] {, }]]
