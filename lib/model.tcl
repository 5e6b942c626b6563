package provide model 1.0
package require measure

namespace eval model {
    variable pi [expr {acos(-1.0)}]
    variable centre 2.45e9

    # RF pins of da_core, in port order
    variable core_pins {in out}
    foreach stage {1 2 3} {
        foreach pin {gi g gt dt d do} {
            lappend core_pins s$stage$pin
        }
    }

    # coupling caps, from the driving pin to the driven one
    variable couplings {{in s1gi} {s1do s2gi} {s2do s3gi} {s3do out}}
}

# phase difference wrapped into -180 to +180 degrees
proc model::wrap_deg {degrees} {
    set degrees [measure::Number model::wrap_deg "phase difference" $degrees]
    return [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
}

# Largest phase and gain differences between two lists of {phase_deg s21_db}
# points, taken in the same order.
proc model::compare {reference model} {
    set caller model::compare
    if {[catch {llength $reference} count] || [catch {llength $model} other]} {
        error "$caller: points must be lists"
    }
    if {$count == 0 || $count != $other} {
        error "$caller: $count reference points against $other model points"
    }
    set phase_error 0.0
    set gain_error 0.0
    foreach ours $reference theirs $model {
        lassign [measure::Numbers $caller "reference point" $ours 2] phase_a gain_a
        lassign [measure::Numbers $caller "model point" $theirs 2] phase_b gain_b
        if {[llength $ours] != 2 || [llength $theirs] != 2} {
            error "$caller: a point is {phase_deg s21_db}, got {$ours} and {$theirs}"
        }
        set phase_error [expr {max($phase_error, abs([wrap_deg [expr {$phase_b - $phase_a}]]))}]
        set gain_error [expr {max($gain_error, abs($gain_b - $gain_a))}]
    }
    return [dict create phase_error_deg $phase_error gain_error_db $gain_error]
}

# CSV tables with a header line

proc model::write_table {path header rows} {
    set out [open $path w]
    puts $out [join $header ,]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            close $out
            error "model::write_table: row {$row} does not fit the header {$header}"
        }
        puts $out [join $row ,]
    }
    close $out
}

# Rows as dicts keyed by the header. The named columns must hold numbers,
# and the others are kept as text.
proc model::read_table {path columns} {
    set caller model::read_table
    if {![file isfile $path]} {
        error "$caller: no file $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    set header [split [string trim [lindex $lines 0]] ,]
    foreach column $columns {
        if {$column ni $header} {
            error "$caller: $path has no column $column"
        }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            error "$caller: $path line $number has [llength $fields] fields, [llength $header] expected"
        }
        set row [dict create]
        foreach name $header field $fields {
            if {$name in $columns} {
                set field [measure::Number $caller "$path line $number $name" $field]
            }
            dict set row $name $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$caller: $path holds no rows"
    }
    return $rows
}

# The characterised tables in a folder, back into the dicts that
# characterise::banks and characterise::core return.
proc model::read_tables {folder} {
    set banks [dict create]
    foreach row [read_table [file join $folder banks.csv] {phase_code fingers c_f g_s}] {
        set fingers [expr {int([dict get $row fingers])}]
        set code [expr {int([dict get $row phase_code])}]
        set known [expr {[dict exists $banks $fingers] ? [llength [dict get $banks $fingers]] : 0}]
        if {$code != $known} {
            error "model::read_tables: banks.csv is out of order at phase code $code of $fingers fingers"
        }
        dict lappend banks $fingers [dict create g [dict get $row g_s] c [dict get $row c_f]]
    }
    set block [dict create]
    foreach row [read_table [file join $folder block.csv] {r_ohm g_s c_f}] {
        set element [dict get $row element]
        if {$element eq "series"} {
            dict set block series [dict create r [dict get $row r_ohm] c [dict get $row c_f]]
        } else {
            dict set block $element [dict create g [dict get $row g_s] c [dict get $row c_f]]
        }
    }
    foreach element {series lo hi} {
        if {![dict exists $block $element]} {
            error "model::read_tables: block.csv has no $element row"
        }
    }

    variable couplings
    set core [dict create]
    foreach row [read_table [file join $folder stages.csv] {gain_code stage gm_s tau_s g_in_s c_in_f c_gd_f c_out_f g_out_s}] {
        set gain [expr {int([dict get $row gain_code])}]
        set parameters [dict create]
        foreach {name column} {gm gm_s tau tau_s g_in g_in_s c_in c_in_f c_gd c_gd_f c_out c_out_f g_out g_out_s} {
            dict set parameters $name [dict get $row $column]
        }
        set stages [expr {[dict exists $core $gain stages] ? [dict get $core $gain stages] : {}}]
        dict set core $gain stages [concat $stages [list $parameters]]
    }
    foreach row [read_table [file join $folder core_passives.csv] {gain_code r_ohm g_s c_f}] {
        set gain [expr {int([dict get $row gain_code])}]
        set element [dict get $row element]
        if {![dict exists $core $gain]} {
            error "model::read_tables: core_passives.csv has gain code $gain, which stages.csv lacks"
        }
        if {[string first - $element] > 0} {
            if {[split $element -] ni $couplings} {
                error "model::read_tables: $element is no coupling of the core"
            }
            dict set core $gain branch $element [dict create r [dict get $row r_ohm] c [dict get $row c_f]]
        } else {
            dict set core $gain shunts $element [dict create g [dict get $row g_s] c [dict get $row c_f]]
        }
    }
    dict for {gain fit} $core {
        if {[llength [dict get $fit stages]] != 3} {
            error "model::read_tables: gain code $gain has [llength [dict get $fit stages]] stages, not 3"
        }
        set branches {}
        foreach pair $couplings {
            set element [join $pair -]
            if {![dict exists $fit branch $element]} {
                error "model::read_tables: gain code $gain has no $element coupling"
            }
            lappend branches [dict get $fit branch $element]
        }
        dict set core $gain branches $branches
        dict unset core $gain branch
    }
    return [dict create banks [dict create banks $banks block $block] core $core]
}

# element values at the band centre

# parallel G and C of a shunt admittance
proc model::shunt {y} {
    variable pi
    variable centre
    lassign $y g b
    return [dict create g $g c [expr {$b / (2.0 * $pi * $centre)}]]
}

# series R and C of a branch admittance
proc model::series {y} {
    variable pi
    variable centre
    lassign [measure::Cdiv {1.0 0.0} $y] r x
    if {$x >= 0} {
        error "model::series: branch admittance {$y} is not capacitive"
    }
    return [dict create r $r c [expr {-1.0 / (2.0 * $pi * $centre * $x)}]]
}

# stage parameters from its two-port Y at the band centre
proc model::stage_fit {y11 y12 y21 y22} {
    variable pi
    variable centre
    set omega [expr {2.0 * $pi * $centre}]
    foreach name {y11 y12 y21 y22} {
        set $name [measure::Complex model::stage_fit $name [set $name]]
    }
    set c_gd [expr {-[lindex $y12 1] / $omega}]
    set gm [lindex $y21 0]
    if {$gm <= 0} {
        error "model::stage_fit: transconductance $gm is not positive"
    }
    return [dict create \
        gm $gm \
        tau [expr {(-[lindex $y21 1] / $omega - $c_gd) / $gm}] \
        g_in [lindex $y11 0] \
        c_in [expr {[lindex $y11 1] / $omega - $c_gd}] \
        c_gd $c_gd \
        c_out [expr {[lindex $y22 1] / $omega - $c_gd}] \
        g_out [lindex $y22 0]]
}

# Model elements of da_core from its Y-matrix over core_pins: the stage
# two-ports, the coupling branches, and what is left at each pin as a shunt
# to ground. Couplings between other pins are small and go to the shunts.
proc model::core_fit {y} {
    variable core_pins
    variable couplings
    set index [dict create]
    set i 0
    foreach pin $core_pins {
        dict set index $pin $i
        incr i
    }
    if {[llength $y] != $i} {
        error "model::core_fit: Y-matrix has [llength $y] rows, $i expected"
    }
    set entry [list apply {{y index a b} {lindex $y [dict get $index $a] [dict get $index $b]}} $y $index]

    set stages {}
    foreach stage {1 2 3} {
        set g s${stage}g
        set d s${stage}d
        lappend stages [stage_fit [{*}$entry $g $g] [{*}$entry $g $d] [{*}$entry $d $g] [{*}$entry $d $d]]
    }

    set rest [dict create]
    foreach pin $core_pins {
        if {![regexp {^s\d[gd]$} $pin]} {
            dict set rest $pin [{*}$entry $pin $pin]
        }
    }
    set branches {}
    foreach pair $couplings {
        lassign $pair a b
        set ab [{*}$entry $a $b]
        set ba [{*}$entry $b $a]
        set branch [list [expr {-0.5 * ([lindex $ab 0] + [lindex $ba 0])}] [expr {-0.5 * ([lindex $ab 1] + [lindex $ba 1])}]]
        lappend branches [series $branch]
        foreach pin $pair {
            dict set rest $pin [measure::Csub [dict get $rest $pin] $branch]
        }
    }
    set shunts [dict create]
    dict for {pin value} $rest {
        dict set shunts $pin [shunt $value]
    }
    return [dict create stages $stages branches $branches shunts $shunts]
}

# Cells of the ladder subcircuit, in order from lo to hi, as {in out
# fingers}, and the inductance of one cell.
proc model::ladder_cells {text} {
    if {![regexp {(?s)\.subckt ladder lo hi.*?\.ends} $text body]} {
        error "model::ladder_cells: no ladder subcircuit"
    }
    set cells {}
    foreach {all in out fingers} [regexp -all -inline -line {^x\S+\s+(\S+)\s+(\S+)\s+vtune\s+\S+\s+vss\s+ladder_cell\s+fingers=(\d+)} $body] {
        lappend cells [list $in $out $fingers]
    }
    if {![llength $cells]} {
        error "model::ladder_cells: the ladder has no cells"
    }
    if {![regexp -line {^xind\s+in\s+out\s+ind_q10\s+l=(\S+)} $text all inductance]} {
        error "model::ladder_cells: no inductor in ladder_cell"
    }
    return [dict create cells $cells inductance $inductance]
}

# The ladder's own lines other than its cells, bleed and well decap: the
# blocking cap and its wire load, between lo and the first cell.
proc model::ladder_block {text} {
    if {![regexp {(?s)\.subckt ladder lo hi.*?\.ends} $text body]} {
        error "model::ladder_block: no ladder subcircuit"
    }
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^(xblock|cw0)\s} $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 2} {
        error "model::ladder_block: blocking cap or its wire load not found"
    }
    return $lines
}

# value in ngspice's engineering notation
proc model::spice_number {value} {
    return [format %.6e [measure::Number model::spice_number value $value]]
}
