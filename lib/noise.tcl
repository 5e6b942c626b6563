package provide noise 1.0
package require measure
package require spicerun

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable reference 290.0
    variable kelvin 273.15
}

# Noise figure in dB from the input-referred noise (V/sqrt(Hz)) of a circuit
# whose source resistor is noiseless, with the source taken at 290 K
proc noise::figure_db {inoise {source 50}} {
    variable boltzmann
    variable reference
    set inoise [measure::Number noise::figure_db "input noise" $inoise]
    set source [measure::Number noise::figure_db "source resistance" $source]
    if {$inoise < 0 || $source <= 0} {
        error "noise::figure_db: input noise $inoise or source resistance $source out of range"
    }
    return [expr {10 * log10(1 + $inoise ** 2 / (4 * $boltzmann * $reference * $source))}]
}

# available gain of a two-port driven from its port 1 reference impedance
proc noise::available_gain {s21 s22} {
    set s21 [measure::Complex noise::available_gain S21 $s21]
    set s22 [measure::Complex noise::available_gain S22 $s22]
    set reflected [expr {1 - [measure::Cabs $s22] ** 2}]
    if {$reflected <= 0} {
        error "noise::available_gain: |S22| is 1 or more"
    }
    set gain [expr {[measure::Cabs $s21] ** 2 / $reflected}]
    if {$gain <= 0 || $gain > 1} {
        error "noise::available_gain: $gain is not the gain of a passive network"
    }
    return $gain
}

# Noise figure in dB of a passive network of available gain G_A at a
# temperature in C, read with the source at 290 K
proc noise::passive_db {gain celsius} {
    variable reference
    variable kelvin
    set gain [measure::Number noise::passive_db "available gain" $gain]
    set celsius [measure::Number noise::passive_db temperature $celsius]
    if {$gain <= 0 || $gain > 1} {
        error "noise::passive_db: $gain is not the gain of a passive network"
    }
    if {$celsius <= -$kelvin} {
        error "noise::passive_db: $celsius C is below absolute zero"
    }
    return [expr {10 * log10(1 + (1 / $gain - 1) * ($celsius + $kelvin) / $reference)}]
}

# Rows {code G_A F F_expected error}, all but the code in dB, from one
# S-parameter row {f s11 s21 s12 s22} and one input noise a code
proc noise::passive_rows {codes sparameters inoise celsius} {
    set count [llength $codes]
    if {$count == 0 || [llength $sparameters] != $count || [llength $inoise] != $count} {
        error "noise::passive_rows: [llength $sparameters] S-parameter rows and [llength $inoise] noise values for $count codes"
    }
    set rows {}
    foreach code $codes row $sparameters value $inoise {
        if {[catch {llength $row} columns] || $columns != 5} {
            error "noise::passive_rows: S-parameter row of code $code is not {f s11 s21 s12 s22}"
        }
        set gain [available_gain [lindex $row 2] [lindex $row 4]]
        set measured [figure_db $value 50]
        set expected [passive_db $gain $celsius]
        lappend rows [list $code [expr {10 * log10($gain)}] $measured $expected [expr {$measured - $expected}]]
    }
    return $rows
}

# largest |F - F_expected| of those rows
proc noise::largest_error {rows} {
    if {![llength $rows]} {
        error "noise::largest_error: no rows"
    }
    return [expr {abs([measure::worst [lmap row $rows {lindex $row 4}]])}]
}

# Input noise a point from a file of wrdata rows {f inoise}, one a point in
# the order run, returned in the order of the points
proc noise::read_points {file order} {
    set rows [measure::read_columns $file 2]
    if {[llength $rows] != [llength $order]} {
        error "noise::read_points: [file tail $file] holds [llength $rows] rows, not [llength $order]"
    }
    set values [lrepeat [llength $order] {}]
    foreach index $order row $rows {
        lset values $index [lindex $row 1]
    }
    return $values
}

# control lines that run .noise at 2.45 GHz at each {phase gain} point, in
# run order
proc noise::control {points output source data} {
    set lines ".control\nset appendwrite\n"
    foreach index [spicerun::run_order $points] {
        append lines [spicerun::set_codes {*}[lindex $points $index]]
        append lines "noise v($output) $source lin 1 2.45e9 2.45e9\n"
        append lines "setplot noise1\n"
        append lines "wrdata $data inoise_spectrum\n"
        append lines "destroy all\n"
    }
    append lines ".endc\n"
    return $lines
}
