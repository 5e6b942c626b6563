set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require loopgain

set vdd [spicerun::setting vdd]
set folder [spicerun::setting dir]

# phase code 0 to 63 at 1 us and back to 0 at 13 us, 1 ns edges; each
# level is judged against its value 11.9 us after the step
set steps {1e-6 13e-6}
set hold 11.9e-6
set stop 25e-6
set band 0.005
set levels {bottom xdac.tap0 center xdac.tap33 top xdac.tap63 well vwell}

set body "window levels after phase code steps 0 to 63 and 63 to 0
.include \"[spicerun::setting header]\"
.include \"[spicerun::setting netlist]\"
vsupply vdd 0 $vdd
vcode code 0 pwl(0 0 1u 0 1.001u $vdd 13u $vdd 13.001u 0)
"
for {set bit 0} {$bit < 6} {incr bit} {
    append body "rbit$bit code p$bit 100\n"
}
set nodes [lmap {name node} $levels {format v(%s) $node}]
set data [file join $folder window_steps.data]
file delete $data
append body "xdac p0 p1 p2 p3 p4 p5 vtune vwell vdd 0 phase_dac
xinput lo1 hi1 vtune vwell 0 ladder
rlo1 lo1 0 50
rhi1 hi1 0 100
xoutput lo2 hi2 vtune vwell 0 ladder
rlo2 lo2 0 50
rhi2 hi2 0 100
.control
save [join $nodes]
tran 10n [format %.9g $stop] 0 20n
wrdata $data [join $nodes]
.endc
.end
"
set deck [file join $folder window_steps.sp]
set out [open $deck w]
puts -nonewline $out $body
close $out
spicerun::run $deck

# one time column, then a value column a level
set rows [measure::read_columns $data [expr {2 * [dict size $levels]}]]
set times [lmap row $rows {lindex $row 0}]
set worst {}
set offsets {}
set column 1
foreach {name node} $levels {
    set values [lmap row $rows {lindex $row $column}]
    set before [measure::Interpolate $times $values [expr {[lindex $steps 0] - 0.1e-6}]]
    set after [measure::Interpolate $times $values [expr {[lindex $steps 1] + $hold}]]
    lappend offsets [expr {1e3 * ($after - $before)}]
    foreach step $steps direction {up down} {
        set settle [loopgain::settle_time $times $values $step [expr {$step + $hold}] $band]
        spicerun::figure ${name}_${direction}_us [expr {1e6 * $settle}]
        lappend worst $settle
    }
    incr column 2
}
spicerun::figure settle_us [expr {1e6 * [measure::highest $worst]}]

# each level back at code 0 against its level before the first step
spicerun::figure return_offset_mv [measure::worst $offsets]
