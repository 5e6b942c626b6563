package provide characterise 1.0
package require spicerun
package require measure
package require model

namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable centre 2.45e9
}

proc characterise::Read {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# alter lines for one code bus alone
proc characterise::Code_lines {prefix code} {
    set lines {}
    if {$prefix eq "p"} {
        set all [spicerun::set_codes $code 0]
    } else {
        set all [spicerun::set_codes 0 $code]
    }
    foreach line [split $all \n] {
        if {[string match "alter v$prefix\[0-9\]*" $line]} {
            lappend lines $line
        }
    }
    return "[join $lines \n]\n"
}

proc characterise::Sources {prefix count} {
    set lines ""
    for {set bit 0} {$bit < $count} {incr bit} {
        append lines "v$prefix$bit d$prefix$bit 0 dc 0\n"
        append lines "r$prefix$bit d$prefix$bit $prefix$bit 100\n"
    }
    return $lines
}

proc characterise::ladder {} {
    variable root
    set text [Read [file join $root cells ladder.spice]]
    return [dict merge [model::ladder_cells $text] [dict create block [model::ladder_block $text]]]
}

# Shunt admittance of each ladder section's cell at every phase code, with
# vtune from the phase DAC, and the two-port Y of the blocking cap.
# Returns {banks {fingers {{g c} per code}} block {series {r c} lo {g c} hi {g c}}}.
proc characterise::banks {ladder} {
    variable centre
    set sections {}
    foreach cell [dict get $ladder cells] {
        set fingers [lindex $cell 2]
        if {$fingers ni $sections} {
            lappend sections $fingers
        }
    }
    set folder [spicerun::setting dir]
    set bank_data [file join $folder banks.data]
    set block_data [file join $folder block.data]
    file delete $bank_data $block_data

    set body "xdac p0 p1 p2 p3 p4 p5 vtune vwell vdd 0 phase_dac\n"
    append body "vdd vdd 0 \{vdd\}\n"
    append body [Sources p 6]

    # the ladder's own well resistor and decap
    append body "xisolation vwell bank_well 0 sky130_fd_pr__res_high_po w=0.35 l=20\n"
    append body "xwell bank_well 0 sky130_fd_pr__cap_mim_m3_1 w=280 l=280\n"

    # The inductor's far end is left open, so the line pin sees the cell's
    # shunt and its wire load alone.
    set probes {}
    foreach fingers $sections {
        append body "xcell$fingers open$fingers line$fingers vtune bank_well 0 ladder_cell fingers=$fingers\n"
        append body "vline$fingers line$fingers 0 dc 0 ac 1\n"
        lappend probes i(vline$fingers)
    }

    # blocking cap with its wire load, between two driven pins
    foreach line [dict get $ladder block] {
        regsub {\s+\$.*$} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        set mapped {}
        foreach field $fields {
            lappend mapped [dict get [dict create $field $field lo blocklo n0 blockhi vss 0] $field]
        }
        append body "[join $mapped { }]\n"
    }
    append body "vblocklo blocklo 0 dc 0 ac 1\n"
    append body "vblockhi blockhi 0 dc 0 ac 0\n"

    set control ".control\nset appendwrite\n"
    for {set code 0} {$code < 64} {incr code} {
        append control [Code_lines p $code]
        append control "ac lin 1 $centre $centre\n"
        append control "wrdata $bank_data [join $probes { }]\n"
        if {$code == 0} {
            append control "wrdata $block_data i(vblocklo) i(vblockhi)\n"
            append control "alter vblocklo ac = 0\nalter vblockhi ac = 1\n"
            append control "ac lin 1 $centre $centre\n"
            append control "wrdata $block_data i(vblocklo) i(vblockhi)\n"
            append control "alter vblocklo ac = 1\nalter vblockhi ac = 0\n"
        }
        append control "destroy all\n"
    }
    append control ".endc\n"
    spicerun::run [spicerun::deck banks "varactor banks and blocking cap" "$body$control"]

    # pin admittance is minus the source current at 1 V
    set rows [measure::read_columns $bank_data [expr {3 * [llength $sections]}]]
    if {[llength $rows] != 64} {
        error "characterise::banks: banks.data holds [llength $rows] rows, not 64"
    }
    set banks [dict create]
    foreach row $rows {
        set column 1
        foreach fingers $sections {
            set y [list [expr {-[lindex $row $column]}] [expr {-[lindex $row $column+1]}]]
            dict lappend banks $fingers [model::shunt $y]
            incr column 3
        }
    }
    set rows [measure::read_columns $block_data 6]
    if {[llength $rows] != 2} {
        error "characterise::banks: block.data holds [llength $rows] rows, not 2"
    }
    lassign $rows first second
    set block {}
    foreach {row column} [list $first 1 $first 4 $second 1 $second 4] {
        lappend block [list [expr {-[lindex $row $column]}] [expr {-[lindex $row $column+1]}]]
    }
    lassign $block y11 y21 y12 y22

    # a series branch with what is left at each side
    set branch [list [expr {-0.5 * ([lindex $y12 0] + [lindex $y21 0])}] [expr {-0.5 * ([lindex $y12 1] + [lindex $y21 1])}]]
    set block [dict create series [model::series $branch] \
        lo [model::shunt [measure::Csub $y11 $branch]] \
        hi [model::shunt [measure::Csub $y22 $branch]]]
    return [dict create banks $banks block $block]
}

# Y-matrix of the core over its RF pins at every gain code, each pin held
# at its operating point through a bias tee and driven in turn. The gain
# codes are split into parts that run side by side.
proc characterise::core {gains {parts 2}} {
    set stage_pins {}
    set passive_pins {}
    foreach pin $model::core_pins {
        if {[regexp {^s\d[gd]$} $pin]} {
            lappend stage_pins $pin
        } else {
            lappend passive_pins $pin
        }
    }

    # The terminations, coupling caps and line-end pins carry no bias
    # current, so their columns are taken at the middle gain code alone,
    # and only the stages' gate and drain pins at every code.
    set middle [lindex $gains [expr {[llength $gains] / 2}]]
    set decks [list [Core_deck core_passive [list $middle] $passive_pins]]
    set groups {}
    set size [expr {([llength $gains] + $parts - 1) / $parts}]
    for {set first 0} {$first < [llength $gains]} {incr first $size} {
        set group [lrange $gains $first [expr {$first + $size - 1}]]
        set name core[llength $groups]
        lappend decks [Core_deck $name $group $stage_pins]
        lappend groups [list $name $group]
    }
    spicerun::run_decks $decks

    set columns [dict create stage {} passive [Core_result core_passive [list $middle] $passive_pins]]
    foreach entry $groups {
        lassign $entry name group
        dict set columns stage [dict merge [dict get $columns stage] [Core_result $name $group $stage_pins]]
    }

    # a row of y for each pin, a column for each driven pin
    set count [llength $model::core_pins]
    set result [dict create]
    foreach gain $gains {
        set y [lrepeat $count [lrepeat $count {0.0 0.0}]]
        set k 0
        foreach pin $model::core_pins {
            if {$pin in $stage_pins} {
                set column [dict get $columns stage $gain $pin]
            } else {
                set column [dict get $columns passive $middle $pin]
            }
            set j 0
            foreach value $column {
                lset y $j $k $value
                incr j
            }
            incr k
        }
        dict set result $gain [model::core_fit $y]
    }
    return $result
}

proc characterise::Core_deck {name gains driven} {
    variable centre
    set pins $model::core_pins
    set data [file join [spicerun::setting dir] $name.data]
    file delete $data

    set body "xcore [join [lrange $pins 0 1] { }] gc0 gc1 gc2 gc3 gc4 [join [lrange $pins 2 end] { }] vdd 0 da_core\n"
    append body "vdd vdd 0 \{vdd\}\n"
    append body [Sources gc 5]

    # Every pin's DC path joins those of its own line, as the inductors do.
    # The drain inductors' 7 mV of DC drop is left out. Ports are plain
    # sources, because ngspice's sp ports slowed the operating point of
    # this deck from 0.1 s to minutes.
    set port 0
    set probes {}
    foreach pin $pins {
        incr port
        switch -regexp -matchvar match -- $pin {
            {^s(\d)g} {set dc gate[lindex $match 1]}
            {^s(\d)d} {set dc drain[lindex $match 1]}
            default {set dc 0}
        }
        append body "vport$port tee$port 0 dc 0 ac 0\n"
        append body "cport$port tee$port $pin 1u\n"
        append body "lport$port $pin $dc 1m\n"
        lappend probes i(vport$port)
    }

    set control ".control\nset appendwrite\n"
    foreach gain $gains {
        append control [Code_lines gc $gain]
        foreach pin $driven {
            set port [expr {[lsearch -exact $pins $pin] + 1}]
            append control "alter vport$port ac = 1\n"
            append control "ac lin 1 $centre $centre\n"
            append control "wrdata $data [join $probes { }]\n"
            append control "alter vport$port ac = 0\n"
            append control "destroy all\n"
        }
    }
    append control ".endc\n"
    return [spicerun::deck $name "core admittance against gain code" "$body$control"]
}

# Columns of the core's Y, as gain -> driven pin -> {y of each pin}. The
# current into each pin is minus its source's.
proc characterise::Core_result {name gains driven} {
    set count [llength $model::core_pins]
    set data [file join [spicerun::setting dir] $name.data]
    set rows [measure::read_columns $data [expr {3 * $count}]]
    set expected [expr {[llength $driven] * [llength $gains]}]
    if {[llength $rows] != $expected} {
        error "characterise::core: $name.data holds [llength $rows] rows, not $expected"
    }
    set result [dict create]
    set index 0
    foreach gain $gains {
        foreach pin $driven {
            set row [lindex $rows $index]
            incr index
            set column {}
            for {set j 0} {$j < $count} {incr j} {
                set at [expr {3 * $j + 1}]
                lappend column [list [expr {-[lindex $row $at]}] [expr {-[lindex $row $at+1]}]]
            }
            dict set result $gain $pin $column
        }
    }
    return $result
}

# characterised tables, written as CSV in the run folder
proc characterise::write_tables {banks core} {
    set folder [spicerun::setting dir]

    set rows {}
    dict for {fingers values} [dict get $banks banks] {
        set code 0
        foreach value $values {
            lappend rows [list $code $fingers [format %.6e [dict get $value c]] [format %.6e [dict get $value g]]]
            incr code
        }
    }
    model::write_table [file join $folder banks.csv] {phase_code fingers c_f g_s} $rows

    set block [dict get $banks block]
    set rows [list [list series [format %.6e [dict get $block series r]] 0 [format %.6e [dict get $block series c]]]]
    foreach side {lo hi} {
        lappend rows [list $side 0 [format %.6e [dict get $block $side g]] [format %.6e [dict get $block $side c]]]
    }
    model::write_table [file join $folder block.csv] {element r_ohm g_s c_f} $rows

    set rows {}
    set passives {}
    dict for {gain fit} $core {
        set stage 0
        foreach parameters [dict get $fit stages] {
            incr stage
            set row [list $gain $stage]
            foreach name {gm tau g_in c_in c_gd c_out g_out} {
                lappend row [format %.6e [dict get $parameters $name]]
            }
            lappend rows $row
        }
        foreach pair $model::couplings branch [dict get $fit branches] {
            lappend passives [list $gain [join $pair -] [format %.6e [dict get $branch r]] 0 [format %.6e [dict get $branch c]]]
        }
        dict for {pin shunt} [dict get $fit shunts] {
            lappend passives [list $gain $pin 0 [format %.6e [dict get $shunt g]] [format %.6e [dict get $shunt c]]]
        }
    }
    model::write_table [file join $folder stages.csv] {gain_code stage gm_s tau_s g_in_s c_in_f c_gd_f c_out_f g_out_s} $rows
    model::write_table [file join $folder core_passives.csv] {gain_code element r_ohm g_s c_f} $passives
}

# The model of the whole phase shifter at each {phase gain} point, between
# 50 ohm ports, and its S21 at each frequency as {re im} pairs.
proc characterise::model_sweep {name ladder banks core points frequencies} {
    variable root
    set folder [spicerun::setting dir]

    set phases {}
    set gains {}
    foreach point $points {
        lassign $point phase gain
        if {$phase ni $phases} {
            lappend phases $phase
        }
        if {$gain ni $gains} {
            lappend gains $gain
        }
    }

    set body ""
    foreach phase $phases {
        append body [Ladder_model $phase $ladder $banks]
    }
    set lines [Line_elements [Read [file join $root cells phase_shifter.spice]]]
    foreach gain $gains {
        if {![dict exists $core $gain]} {
            error "characterise::model_sweep: gain code $gain was not characterised"
        }
        append body [Core_model $gain [dict get $core $gain] $lines]
    }
    set index 0
    set probes {}
    foreach point $points {
        lassign $point phase gain
        append body "xpoint$index rfin$index ain$index model_ladder_$phase\n"
        append body "xcore$index ain$index aout$index model_core_$gain\n"
        append body "xlout$index rfout$index aout$index model_ladder_$phase\n"
        append body "vsource$index source$index 0 dc 0 ac 1\n"
        append body "rsource$index source$index rfin$index 50\n"
        append body "rload$index rfout$index 0 50\n"
        lappend probes v(rfout$index)
        incr index
    }
    # S21 is twice the load voltage for a 1 V source behind 50 ohm
    set count [llength $frequencies]
    set control ".control\nsave [join $probes { }]\n"
    append control "ac lin $count [lindex $frequencies 0] [lindex $frequencies end]\n"
    set chunks {}
    for {set first 0} {$first < [llength $probes]} {incr first 64} {
        set data [file join $folder $name.[expr {[llength $chunks] / 2}].data]
        file delete $data
        set width [llength [lrange $probes $first $first+63]]
        append control "wrdata $data [join [lrange $probes $first $first+63] { }]\n"
        lappend chunks $data $width
    }
    append control ".endc\n"
    spicerun::run [spicerun::deck $name "behavioural model sweep" "$body$control"]

    set result {}
    foreach {data width} $chunks {
        set rows [measure::read_columns $data [expr {3 * $width}]]
        if {[llength $rows] != $count} {
            error "characterise::model_sweep: [file tail $data] holds [llength $rows] rows, not $count"
        }
        for {set j 0} {$j < $width} {incr j} {
            set point {}
            foreach row $rows frequency $frequencies {
                if {abs([lindex $row 0] - $frequency) > 1e-6 * $frequency} {
                    error "characterise::model_sweep: [file tail $data] has a row at [lindex $row 0] Hz, not $frequency"
                }
                lappend point [list [expr {2.0 * [lindex $row [expr {3 * $j + 1}]]}] [expr {2.0 * [lindex $row [expr {3 * $j + 2}]]}]]
            }
            lappend result $point
        }
    }
    return $result
}

# the line inductors and gate-poly resistors of the top level, as they are
proc characterise::Line_elements {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^x(l\d[a-z]|rg\d)\s} $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 15} {
        error "characterise::Line_elements: [llength $lines] line elements in phase_shifter, 15 expected"
    }
    return $lines
}

proc characterise::Shunt_lines {name node shunt} {
    set lines ""
    set g [dict get $shunt g]
    if {abs($g) > 1e-12} {
        append lines "r$name $node 0 [model::spice_number [expr {1.0 / $g}]]\n"
    }
    append lines "c$name $node 0 [model::spice_number [dict get $shunt c]]\n"
    return $lines
}

# The kit's MIM cards carry no series loss, so a resistance of under a
# micro-ohm is left out rather than set to ngspice's floor of 1e-12 ohm.
proc characterise::Series_lines {name a b branch} {
    set r [dict get $branch r]
    set c [model::spice_number [dict get $branch c]]
    if {abs($r) < 1e-6} {
        return "c$name $a $b $c\n"
    }
    return "r$name $a ${name}_mid [model::spice_number $r]\nc$name ${name}_mid $b $c\n"
}

proc characterise::Ladder_model {phase ladder banks} {
    set text ""
    set sections [dict get $banks banks]
    dict for {fingers values} $sections {
        set value [lindex $values $phase]
        append text ".model model_cell_${phase}_$fingers ladder_cell l=[dict get $ladder inductance] q=10 f0=2.45e9"
        append text " c=[model::spice_number [dict get $value c]] g=[model::spice_number [dict get $value g]]\n"
    }
    append text ".subckt model_ladder_$phase lo hi\n"

    # blocking cap
    set block [dict get $banks block]
    append text [Series_lines block lo n0 [dict get $block series]]
    append text [Shunt_lines blocklo lo [dict get $block lo]]
    append text [Shunt_lines blockhi n0 [dict get $block hi]]

    set index 0
    foreach cell [dict get $ladder cells] {
        lassign $cell in out fingers
        incr index
        append text "ncell$index $in $out 0 model_cell_${phase}_$fingers\n"
    }
    append text ".ends model_ladder_$phase\n"
    return $text
}

proc characterise::Core_model {gain fit lines} {
    set text ""
    set stage 0
    foreach parameters [dict get $fit stages] {
        incr stage
        append text ".model model_stage_${gain}_$stage da_stage"
        foreach name {gm tau g_in c_in c_gd c_out g_out} {
            append text " $name=[model::spice_number [dict get $parameters $name]]"
        }
        append text "\n"
    }
    append text ".subckt model_core_$gain in out\n"
    set stage 0
    foreach parameters [dict get $fit stages] {
        incr stage
        append text "nstage$stage s${stage}g s${stage}d 0 model_stage_${gain}_$stage\n"
    }
    set index 0
    foreach pair $model::couplings branch [dict get $fit branches] {
        lassign $pair a b
        incr index
        append text [Series_lines couple$index $a $b $branch]
    }
    dict for {pin shunt} [dict get $fit shunts] {
        append text [Shunt_lines $pin $pin $shunt]
    }
    append text "[join $lines \n]\n"
    append text ".ends model_core_$gain\n"
    return $text
}
