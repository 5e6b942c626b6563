set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun
package require trim
package require noise

set folder [spicerun::setting dir]

# phase codes 0, 32 and 63 at gain codes 0 and 31, then at their own trim
set fixed {{0 0} {0 31} {32 0} {32 31} {63 0} {63 31}}
set gains [dict get [trim::table] codes]
set calibrated [lmap phase {0 32 63} {list $phase [lindex $gains $phase]}]
set points [concat $fixed $calibrated]

# The source and load resistors are noiseless and the source's noise is
# taken at 290 K whatever the corner's temperature.
set data [file join $folder noise.data]
file delete $data
set body "xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter\n"
append body "vdd vdd 0 \{vdd\}\n" [spicerun::code_pins]
append body "vsrc src 0 dc 0 ac 1\n"
append body "rsrc src rfin 50 noisy=0\n"
append body "rload rfout 0 50 noisy=0\n"
append body [noise::control $points rfout vsrc $data]
spicerun::run [spicerun::deck noise "noise figure at the band centre" $body]

set figures [lmap value [noise::read_points $data [spicerun::run_order $points]] {noise::figure_db $value 50}]
puts "phase code, gain code, noise figure (dB)"
foreach point $points figure $figures kind [concat [lrepeat 6 fixed] [lrepeat 3 calibrated]] {
    puts [format "%2d %2d  %6.2f  %s" {*}$point $figure $kind]
}
spicerun::figure nf_db [measure::highest [lrange $figures 0 5]]
spicerun::figure nf_calibrated_db [measure::highest [lrange $figures 6 end]]
