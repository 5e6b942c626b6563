set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim

set vdd [spicerun::setting vdd]
set folder [spicerun::setting dir]
set carrier 2.45e9
set edge 100e-12

# vtune settles through the string and the ladders' decaps with a time
# constant of 0.68 us at slow_cold (vtune_settle), so each phase code dwells
# for six time constants of 0.9 us, which keeps a margin over the measurement
set tau_slow_cold 0.9e-6
set dwell [expr {6 * $tau_slow_cold}]
set load_end 200e-9

# Two bursts end each dwell, -40 dBm and then -20 dBm available from 50 ohm,
# and the last five cycles of each are measured. At tt the output is within
# 0.01 dB (-40 dBm) and 0.02 dB (-20 dBm) of its final level 2 ns into each
# burst.
set emf_small 6.32e-3
set emf_large 63.2e-3
set cycles 5
set window [expr {$cycles / $carrier}]
set burst [expr {2e-9 + $window}]

# full trim, then phase codes 0, 63, 32 and the trim's lowest and highest gain codes
set table [trim::table]
set gains [dict get $table codes]
set phases [measure::trim_points $gains {0 63 32}]
set codes [lmap phase $phases {lindex $gains $phase}]
set points [lmap phase $phases code $codes {list $phase $code}]
set count [llength $points]

set starts {}
set ends {}
for {set index 0} {$index < $count} {incr index} {
    lappend starts [expr {$index == 0 ? 0.0 : $load_end + $index * $dwell}]
    lappend ends [expr {$load_end + ($index + 1) * $dwell}]
}

# AC S21 at the same points
set ac_db {}
set ac_deg {}
foreach block [spicerun::sp_sweep tran_ac $points [list $carrier]] {
    lappend ac_db [measure::db {*}[lindex $block 0 2]]
    lappend ac_deg [measure::phase_deg {*}[lindex $block 0 2]]
}

# level of a line at each of a list of times: {time level ...}, real edges
proc pwl {changes} {
    global edge
    set points {0 0}
    set level 0
    foreach {time value} $changes {
        if {$value != $level} {
            lappend points [format %.9g $time] $level [format %.9g [expr {$time + $edge}]] $value
            set level $value
        }
    }
    return "pwl([join $points])"
}

set body ""
append body "xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter\n"
append body "vdd vdd 0 \{vdd\}\n"

# carrier of stepped EMF from a 50 ohm source into a 50 ohm load
set envelope {}
foreach end $ends {
    lappend envelope [expr {$end - 2 * $burst}] $emf_small [expr {$end - $burst}] $emf_large $end 0
}
append body "venv env 0 [pwl $envelope]\n"
append body "bsrc src 0 v = v(env) * sin(6.283185307 * [format %.6g $carrier] * time)\n"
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

# reset, then one write of each point's entry on rising clock edges from 50 ns, 20 ns apart
set clock {}
for {set cycle 0} {$cycle < 10} {incr cycle} {
    lappend clock [expr {10e-9 + 20e-9 * $cycle}] $vdd [expr {20e-9 + 20e-9 * $cycle}] 0
}
set writes {}
for {set index 0} {$index < $count} {incr index} {
    lappend writes [expr {40e-9 + 20e-9 * $index}]
}
if {[lindex $writes end] + 20e-9 > $load_end - 40e-9} {
    error "tran: $count writes do not fit before the load ends"
}
append body "vclk clk 0 [pwl $clock]\n"
append body "vrst rst_n 0 [pwl [list 20e-9 $vdd]]\n"
append body "vwe we 0 [pwl [list 40e-9 $vdd [expr {[lindex $writes end] + 20e-9}] 0]]\n"
for {set bit 0} {$bit < 6} {incr bit} {
    set changes {}
    foreach phase $phases time $writes {
        lappend changes $time [expr {(($phase >> $bit) & 1) * $vdd}]
    }
    append body "va$bit a$bit 0 [pwl $changes]\n"
}
for {set bit 0} {$bit < 5} {incr bit} {
    set changes {}
    foreach code $codes time $writes {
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
append body "save v(rfout) v(xdut.vtune) v(xdut.vwell) v(gc0) v(gc1) v(gc2) v(gc3) v(gc4)\n"
# ngspice never steps further than tstep, so tstep is the 50 ns ceiling of
# the dwells and the error control shortens the step under the bursts
append body "option reltol=1e-3\n"
append body "tran 50n [format %.9g [lindex $ends end]] 0 50n\n"
append body "wrdata $data v(rfout) v(xdut.vtune) v(xdut.vwell) v(gc0) v(gc1) v(gc2) v(gc3) v(gc4)\n"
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

set rows [measure::read_columns $data 16]
set times {}
set output {}
foreach row $rows {
    lappend times [lindex $row 0]
    lappend output [lindex $row 1]
}

# both bursts of each dwell, with the settled vtune and the code on the pins
set small_db {}
set large_db {}
set small_deg {}
set large_deg {}
set read_back {}
set wells {}
foreach phase $phases end $ends {
    lassign [measure::demod $times $output $carrier [expr {$end - $burst - $window}] $cycles] amplitude degrees
    lappend small_db [measure::transducer_db $amplitude $emf_small]
    lappend small_deg $degrees
    set start [expr {$end - $window}]
    lassign [measure::demod $times $output $carrier $start $cycles] amplitude degrees
    lappend large_db [measure::transducer_db $amplitude $emf_large]
    lappend large_deg $degrees

    set row [lindex $rows [lsearch -sorted -real -bisect -index 0 $rows $start]]
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        incr code [expr {([lindex $row [expr {7 + 2 * $bit}]] > $vdd / 2) << $bit}]
    }
    lappend read_back $code
    lappend wells [lindex $row 5]
    spicerun::figure vtune_code${phase}_v [lindex $row 3]
}

set figures [measure::burst_figures $phases $ac_db $ac_deg $small_db $large_db $large_deg]
set small_relative [measure::phases_against $phases $small_deg 0]
set ac_relative [dict get $figures ac_relative]
set large_relative [dict get $figures large_relative]

puts "phase code, gain code (read), AC S21, -40 dBm and -20 dBm gain (dB), AC, -40 dBm and -20 dBm phase against code 0 (deg), n-well bias (V)"
foreach phase $phases code $codes read $read_back ac $ac_db small $small_db large $large_db \
        ac_phase $ac_relative small_phase $small_relative large_phase $large_relative well $wells {
    puts [format "%2d %2d (%2d)  %6.3f %6.3f %6.3f  %8.2f %8.2f %8.2f  %.4f" $phase $code $read \
        $ac $small $large $ac_phase $small_phase $large_phase $well]
}

puts [format "n-well bias at the operating point %.4f V" [lindex $rows 0 5]]

# figures of codes 0, 32 and 63 at -20 dBm keep their earlier meaning
set span {}
set fixed_db {}
foreach phase {0 32 63} {
    set index [lsearch -exact -integer $phases $phase]
    lappend fixed_db [lindex $large_db $index]
    lappend span [lindex $large_relative $index]
}

spicerun::figure dwell_us [expr {$dwell * 1e6}]
spicerun::figure lut_codes_match [expr {$read_back eq $codes}]
spicerun::figure phase_span_deg [expr {abs([lindex $span end] - [lindex $span 0])}]
spicerun::figure gain_spread_db [measure::spread $fixed_db]
spicerun::figure small_signal_error_db [dict get $figures small_signal_error]
spicerun::figure compression_db [dict get $figures compression]
spicerun::figure output_spread_db [dict get $figures spread]
spicerun::figure phase_error_deg [dict get $figures phase_error]
