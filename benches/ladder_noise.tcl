set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require noise

set folder [spicerun::setting dir]
set celsius [spicerun::setting temp]
set codes {0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63}
set points [lmap code $codes {list $code 0}]

# The phase DAC sets vtune and the well bias through its own string and
# filter, with the output ladder on them as in the phase shifter.
set ladders "xdac p0 p1 p2 p3 p4 p5 vtune vwell vdd 0 phase_dac\n"
append ladders "xlin rfin rfout vtune vwell 0 ladder\n"
append ladders "xlout lo2 hi2 vtune vwell 0 ladder\n"
append ladders "rlo2 lo2 0 50\nrhi2 hi2 0 100"

# S-parameters with port 1 at 50 ohm and port 2 at 100 ohm
set fixture [spicerun::fixture $ladders 50 100]
set blocks [lindex [spicerun::sp_sweeps [list [list ladder_sp $points {2.45e9} {} $fixture]]] 0]

# .noise between a noiseless 50 ohm source and a noiseless 100 ohm load
set data [file join $folder ladder_noise.data]
file delete $data
set body "$ladders\nvdd vdd 0 \{vdd\}\n[spicerun::code_pins]"
append body "vsrc src 0 dc 0 ac 1\n"
append body "rsrc src rfin 50 noisy=0\n"
append body "rload rfout 0 100 noisy=0\n"
append body [noise::control $points rfout vsrc $data]
spicerun::run [spicerun::deck ladder_noise "one input ladder between noiseless terminations" $body]
set inoise [noise::read_points $data [spicerun::run_order $points]]

set rows [noise::passive_rows $codes [lmap block $blocks {lindex $block 0}] $inoise $celsius]
puts "phase code, G_A, noise figure, 1 + (1/G_A - 1) T/290 K, difference (dB), at $celsius C"
foreach row $rows {
    puts [format "%2d  %7.3f  %7.3f  %7.3f  %7.3f" {*}$row]
}
spicerun::figure ladder_noise_error_db [noise::largest_error $rows]
