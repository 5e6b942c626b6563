package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
package require noise

set env(SIGNOFF_VDD) 1.8

# input noise of a passive network of available gain G_A at a temperature in C
proc pad_noise {gain celsius} {
    return [expr {sqrt(4 * 1.380649e-23 * ($celsius + 273.15) * 50 * (1 / $gain - 1))}]
}

# matched pad between 50 and 100 ohm: {f s11 s21 s12 s22}
proc pad_row {gain} {
    set s21 [expr {sqrt($gain)}]
    return [list 2.45e9 {0 0} [list $s21 0] [list $s21 0] {0 0}]
}

# figure from the input noise
test figure-1 "circuit noise three times that of 50 ohm at 290 K is 6.02 dB" -body {
    format %.4f [noise::figure_db 1.549944922e-09]
} -result 6.0206

test figure-2 "circuit noise equal to that of 50 ohm at 290 K is 3.01 dB" -body {
    format %.4f [noise::figure_db 8.948611177e-10]
} -result 3.0103

test figure-3 "the worst of six code pairs from a run's data" -body {
    set values [noise::read_points [file join $cases noise_good noise.data] {0 1 2 3 4 5}]
    format %.4f [measure::highest [lmap value $values {noise::figure_db $value}]]
} -result 6.0206

test figure-3a "the source stays at 290 K at a cold corner" -setup {
    set env(SIGNOFF_TEMP) -40
} -body {
    format %.4f [noise::figure_db 1.549944922e-09]
} -cleanup {
    unset env(SIGNOFF_TEMP)
} -result 6.0206

test figure-4 "garbled input noise" -body {
    noise::figure_db abc
} -returnCodes error -match glob -result "*not a number*"

test figure-5 "negative input noise" -body {
    noise::figure_db -1e-9
} -returnCodes error -match glob -result "*out of range*"

# passive network at the corner's temperature, source at 290 K
test passive-1 "3.90 dB pad at -40, 27 and 85 C" -body {
    set gain [expr {10 ** (-0.39)}]
    lmap celsius {-40 27 85} {format %.3f [noise::passive_db $gain $celsius]}
} -result {3.364 3.989 4.466}

test passive-2 "a lossless network has no noise" -body {
    noise::passive_db 1.0 85
} -result 0.0

test passive-3 "gain above 1" -body {
    noise::passive_db 1.2 27
} -returnCodes error -match glob -result "*not the gain of a passive network*"

test passive-4 "garbled temperature" -body {
    noise::passive_db 0.5 warm
} -returnCodes error -match glob -result "*not a number*"

# available gain
test gain-1 "|S21| = 0.5 and |S22| = 0.5 give 1/3" -body {
    format %.6f [noise::available_gain {0.5 0} {0.3 -0.4}]
} -result 0.333333

test gain-2 "total reflection at port 2" -body {
    noise::available_gain {0.5 0} {0.6 0.8}
} -returnCodes error -match glob -result "*|S22| is 1 or more*"

test gain-3 "garbled S21" -body {
    noise::available_gain {0.5} {0 0}
} -returnCodes error -match glob -result "*pair*"

# rows of the ladder-noise check
test rows-1 "a pad at the corner's temperature meets its expected figure" -body {
    set gain [expr {10 ** (-0.39)}]
    set rows [noise::passive_rows {0 32} [list [pad_row $gain] [pad_row $gain]] \
        [list [pad_noise $gain 85] [pad_noise $gain 85]] 85]
    list [lmap value [lindex $rows 0] {format %.2f $value}] [format %.4f [noise::largest_error $rows]]
} -result {{0.00 -3.90 4.47 4.47 0.00} 0.0000}

test rows-2 "twice the noise power is caught" -body {
    set gain 0.5
    set rows [noise::passive_rows {0} [list [pad_row $gain]] [list [expr {sqrt(2) * [pad_noise $gain 27]}]] 27]
    format %.3f [noise::largest_error $rows]
} -result 1.786

test rows-3 "noise of a cold pad read at a hot corner is caught" -body {
    set gain [expr {10 ** (-0.39)}]
    set rows [noise::passive_rows {0} [list [pad_row $gain]] [list [pad_noise $gain -40]] 85]
    format %.2f [noise::largest_error $rows]
} -result 1.10

test rows-4 "fewer noise values than codes" -body {
    noise::passive_rows {0 32} [list [pad_row 0.5] [pad_row 0.5]] [list [pad_noise 0.5 27]] 27
} -returnCodes error -match glob -result "*1 noise values for 2 codes*"

test rows-5 "no codes" -body {
    noise::passive_rows {} {} {} 27
} -returnCodes error -match glob -result "*for 0 codes*"

test rows-6 "short S-parameter row" -body {
    noise::passive_rows {0} [list [lrange [pad_row 0.5] 0 2]] [list [pad_noise 0.5 27]] 27
} -returnCodes error -match glob -result "*not {f s11 s21 s12 s22}*"

test largest-1 "largest magnitude in either order" -body {
    set one {{0 0 0 0 0.2} {1 0 0 0 -0.3}}
    set two {{1 0 0 0 -0.3} {0 0 0 0 0.2}}
    set three {{0 0 0 0 0.3} {1 0 0 0 -0.2}}
    list [noise::largest_error $one] [noise::largest_error $two] [noise::largest_error $three]
} -result {0.3 0.3 0.3}

test largest-2 "no rows" -body {
    noise::largest_error {}
} -returnCodes error -match glob -result "*no rows*"

# data of a run
test read-1 "rows in run order back to the order of the points" -body {
    noise::read_points [file join $cases noise_order.txt] {2 0 1}
} -result {1e-10 2e-10 3e-10}

test read-2 "fewer rows than points" -body {
    noise::read_points [file join $cases noise_short noise.data] {0 1 2 3 4 5}
} -returnCodes error -match glob -result "*not 6*"

test read-3 "garbled row" -body {
    noise::read_points [file join $cases noise_garbled.txt] {0 1 2}
} -returnCodes error -match glob -result "*not a number*"

test read-4 "missing file" -body {
    noise::read_points [file join $cases none.txt] {0}
} -returnCodes error -match glob -result "*no file*"

# control lines
test control-1 "one .noise and one write for each point" -body {
    set text [noise::control {{0 0} {63 31} {32 5}} rfout vsrc noise.data]
    list [regexp -all {noise v\(rfout\) vsrc lin 1 2.45e9 2.45e9} $text] [regexp -all {wrdata noise.data inoise_spectrum} $text] \
        [regexp -all {alter vgc0 dc = 1.8} $text]
} -result {3 3 2}

cleanupTests
