set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require loopgain

set vdd [spicerun::setting vdd]
set temp [spicerun::setting temp]
set folder [spicerun::setting dir]

# The loop is broken at the gate of the top driver in a copy of the netlist
# that signoff hands over, so the probed reference is the simulated one.
set in [open [spicerun::setting netlist]]
set netlist [read $in]
close $in
set probed [file join $folder loop_window_netlist.spice]
set out [open $probed w]
puts $out [loopgain::break_at $netlist phase_dac_reference xsource 2 drive]
close $out

set codes {0 32 63}
set temperatures [lsort -unique -real [list $temp -40 85]]
set frequencies {1e3 1e10}
set probe xdac.xreference

# both ladders on vtune and the n-well bias, ports terminated
set body "window reference loop gain at the top driver's gate
.include \"[spicerun::setting header]\"
.include \"$probed\"
vsupply vdd 0 $vdd
"
for {set bit 0} {$bit < 6} {incr bit} {
    append body "vp$bit dp$bit 0 dc 0\nrp$bit dp$bit p$bit 100\n"
}
append body "xdac p0 p1 p2 p3 p4 p5 vtune vwell vdd 0 phase_dac
xinput lo1 hi1 vtune vwell 0 ladder
rlo1 lo1 0 50
rhi1 hi1 0 100
xoutput lo2 hi2 vtune vwell 0 ladder
rlo2 lo2 0 50
rhi2 hi2 0 100
.control
save v($probe.drive) v($probe.drive_probe) i(v.$probe.vprobe)
"

# each code at the corner's supply, and code 0 at both ends of the supply
# range, at each temperature; a voltage run, then a current run
set cases {}
foreach t $temperatures {
    foreach code $codes {
        lappend cases [list $t $code $vdd]
    }
    foreach supply {1.71 1.89} {
        if {abs($supply - $vdd) > 1e-6} {
            lappend cases [list $t 0 $supply]
        }
    }
}
set names {}
foreach case $cases {
    lassign $case t code supply
    set name t${t}_code${code}_vdd$supply
    lappend names $name
    set voltage_data [file join $folder ${name}_voltage.data]
    set current_data [file join $folder ${name}_current.data]
    file delete $voltage_data $current_data
    append body "option temp = $t\nalter vsupply dc = $supply\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append body "alter vp$bit dc = [expr {(($code >> $bit) & 1) * $supply}]\n"
    }
    append body [loopgain::injections $probe $probe.drive_probe $probe.drive \
        $voltage_data $current_data {*}$frequencies]
}
append body ".endc\n.end\n"
set deck [file join $folder loop_window.sp]
set out [open $deck w]
puts -nonewline $out $body
close $out
spicerun::run $deck

# margins a case, the worst printed
set results [loopgain::probe_results $folder $names]
loopgain::print_worst $results

# least margin at each temperature and at each code
dict for {t margin} [loopgain::least_by $results $cases $names 0] {
    spicerun::figure phase_margin_[string map {- m} $t]c_deg $margin
}
dict for {code margin} [loopgain::least_by $results $cases $names 1] {
    spicerun::figure phase_margin_code${code}_deg $margin
}
