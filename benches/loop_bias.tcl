set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require loopgain

set vdd [spicerun::setting vdd]
set temp [spicerun::setting temp]
set folder [spicerun::setting dir]

# mirror: the bias DAC's output mirror, broken at the gate of xrep
# reference: the V_GS/R reference, broken at the gate of xnloop
# vbias is a port of bias_dac, so ngspice names it in the core.
set loops {
    mirror {device xrep terminal 2 net vbias node xdut.vbias}
    reference {device xnloop terminal 2 net y node xdut.xdac.y}
}
set loop [lindex $argv 0]
if {![dict exists $loops $loop]} {
    error "loop_bias.tcl: give one of [dict keys $loops], got '$loop'"
}
set device [dict get $loops $loop device]
set terminal [dict get $loops $loop terminal]
set net [dict get $loops $loop net]
set node [dict get $loops $loop node]

# The drawn core's extraction writes every finger as a numbered device, so
# no device of it can be named. The loop is broken in the schematic of the
# bias DAC, read here with the core's schematic around it.
set text {}
foreach cell {bias_dac da_core} {
    set in [open [file join $root cells $cell.spice]]
    append text [regsub -all -line {^\.include\s+bias_dac\.spice\s*$} [read $in] {}] \n
    close $in
}
set probed [file join $folder loop_${loop}_netlist.spice]
set out [open $probed w]
puts $out [loopgain::break_at $text bias_dac $device $terminal $net]
close $out

set probe xdut.xdac
set frequencies {1e2 1e10}
set temperatures [lsort -unique -real [list $temp -40 85]]
set supplies [lsort -unique -real [list $vdd 1.71 1.89]]

# the core with its lines and terminated ports, as in bias_startup
set body "bias DAC $loop loop gain at the gate of $device
.include \"[spicerun::setting header]\"
.include \"[spicerun::setting netlist]\"
.include \"$probed\"
vsupply vdd 0 $vdd
rport1 in 0 100
rport2 out 0 100
"
for {set bit 0} {$bit < 5} {incr bit} {
    append body "vg$bit dg$bit 0 dc 0\nrg$bit dg$bit gc$bit 1k\n"
}
append body "xdut in out gc0 gc1 gc2 gc3 gc4 s1gi s1g s1gt s1dt s1d s1do s2gi s2g s2gt s2dt s2d s2do s3gi s3g s3gt s3dt s3d s3do vdd 0 da_core
"
foreach stage {1 2 3} {
    append body "xl${stage}a s${stage}gi s${stage}gm ind_q10 l=2.0n
xl${stage}b s${stage}gm s${stage}gt ind_q10 l=2.0n
xl${stage}c s${stage}dt s${stage}d ind_q10 l=1.3n
xl${stage}d s${stage}d s${stage}do ind_q10 l=1.3n
xrg$stage s${stage}gm s${stage}g sky130_fd_pr__res_generic_po w=10 l=0.42
"
}
append body ".control
save v($node) v($probe.${net}_probe) i(v.$probe.vprobe)
"

# gain codes 0 and 31 at every supply and temperature
set cases {}
set names {}
foreach t $temperatures {
    foreach supply $supplies {
        foreach code {0 31} {
            lappend cases [list $t $code $supply]
            set name t${t}_code${code}_vdd$supply
            lappend names $name
            set voltage_data [file join $folder ${name}_voltage.data]
            set current_data [file join $folder ${name}_current.data]
            file delete $voltage_data $current_data
            append body "option temp = $t\nalter vsupply dc = $supply\n"
            for {set bit 0} {$bit < 5} {incr bit} {
                append body "alter vg$bit dc = [expr {(($code >> $bit) & 1) * $supply}]\n"
            }
            append body [loopgain::injections $probe $probe.${net}_probe $node \
                $voltage_data $current_data {*}$frequencies]
        }
    }
}
append body ".endc\n.end\n"
set deck [file join $folder loop_$loop.sp]
set out [open $deck w]
puts -nonewline $out $body
close $out
spicerun::run $deck

set results [loopgain::probe_results $folder $names]
loopgain::print_worst $results
dict for {t margin} [loopgain::least_by $results $cases $names 0] {
    spicerun::figure phase_margin_[string map {- m} $t]c_deg $margin
}
