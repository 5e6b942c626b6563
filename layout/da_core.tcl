# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/da_core.tcl
# All lengths are in um. The origin is the core's lower left corner, and the
# line pins sit on the top edge.

set out build/layout/da_core.gds

# drawing helpers

proc u {v} {format %.3fum [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# a contact with its metals grown around it
proc via {kind x1 y1 x2 y2} {
    set metals [dict get {mcon {m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $kind]
    set grow [dict get {mcon 0.06 via1 0.06 via2 0.06 via3 0.06 via4 0.12} $kind]
    foreach metal $metals {
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $kind $x1 $y1 $x2 $y2
}

# contacts from one metal up to another, m1 = 1
proc stack {x1 y1 x2 y2 from to} {
    set kinds {{} via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds $level] $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# one generated cell for each device size
proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    return $devices($key)
}

# the generators draw each device about its own origin
proc place {cell name x y {orient 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell $orient child 0 0
    identify $name
    select clear
}

# device sizes, as in the schematic

set amp_fingers 16
set amp_pitch 0.54
set amp [device sky130_fd_pr__nfet_01v8 w 2 l 0.25 nf $amp_fingers m 4 viagb 100]
set amp_rows {-4.635 -1.545 1.545 4.635}
set gate_rows {{-6.025 -5.795} {-3.475 -2.705} {-0.385 0.385} {2.705 3.475} {5.795 6.025}}

set rgt_w 5.73
set rgt_l 2.24
set rgt_n 2
set rgt [device sky130_fd_pr__res_high_po_5p73 w $rgt_w l $rgt_l nx $rgt_n]

set rdt_w 5.73
set rdt_l 14.57
set rdt_n 9
set rdt [device sky130_fd_pr__res_high_po_5p73 w $rdt_w l $rdt_l nx $rdt_n]

set riso [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 20]
set decap [device sky130_fd_pr__cap_mim_m3_1 w 29 l 29]
set couple [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]

# a res_high_po of the kit: pads on met1 at both ends of each strip, the
# strips 0.48 um apart
proc res_pads {x y w l n} {
    set half [expr {($n - 1) * ($w + 0.48) / 2.0 + $w / 2.0 - 0.02}]
    set top [list [expr {$x - $half}] [expr {$y + $l / 2.0 - 0.025}] [expr {$x + $half}] [expr {$y + $l / 2.0 + 2.02}]]
    set bottom [list [expr {$x - $half}] [expr {$y - $l / 2.0 - 2.02}] [expr {$x + $half}] [expr {$y - $l / 2.0 + 0.025}]]
    return [list $top $bottom]
}

# floorplan

set margin 2.0
set couple_pitch 32.0
set decap_pitch 31.0
set gap 6.0
set stage_width [expr {3 * $decap_pitch}]
set top 172.5
set channel_bottom [expr {$top - 106.0}]

# columns from left: xcin, stage 1, xc12, stage 2, xc23, stage 3, xcout
set x $margin
foreach column {cin 1 c12 2 c23 3 cout} {
    set left($column) $x
    if {[string is integer $column]} {
        set x [expr {$x + $stage_width + $gap}]
    } else {
        set x [expr {$x + $couple_pitch + $gap}]
    }
}
set width [expr {$x - $gap + $margin}]

cellname create da_core
load da_core

# coupling caps: three 30 um squares in a column from the top edge, the top
# plate on met4 and the bottom plate on met3, each pinned at the top edge

proc coupling {name column top_net bottom_net} {
    global left top couple couple_pitch
    set x [expr {$left($column) + $couple_pitch / 2.0}]
    for {set i 0} {$i < 3} {incr i} {
        set y [expr {$top - 17.5 - $i * $couple_pitch}]
        place $couple ${name}_$i $x $y
        if {$i > 0} {
            rect m4 [expr {$x - 4}] [expr {$y + 14.8}] [expr {$x + 2}] [expr {$y + $couple_pitch - 14.8}]
        }
    }
    rect m3 [expr {$x - 15.93}] [expr {$top - 96.7}] [expr {$x + 15.93}] [expr {$top - 2.3}]
    pin $top_net m4 [expr {$x - 12}] [expr {$top - 3.0}] [expr {$x - 4}] $top
    pin $bottom_net m3 [expr {$x + 4}] [expr {$top - 2.3}] [expr {$x + 12}] $top
}

coupling xcin cin in s1gi
coupling xc12 c12 s1do s2gi
coupling xc23 c23 s2do s3gi
coupling xcout cout s3do out

# amplifier stage: termination of the gate line, transistor, termination of
# the drain line, all on the top edge; the bias decap below them

proc stage {k} {
    global left top amp amp_fingers amp_pitch amp_rows gate_rows rgt rgt_w rgt_l rgt_n rdt rdt_w rdt_l rdt_n riso decap decap_pitch
    set x $left($k)

    # transistor: 4 rows of 16 fingers, sources on met2 in the even columns,
    # drains on met3 in the odd ones. The drains ride a layer above the
    # sources to keep the drain node's capacitance to vss and to the gate low.
    set tx [expr {$x + 26}]
    set ty [expr {$top - 13}]
    place $amp xamp$k $tx $ty
    foreach row $gate_rows {
        lassign $row y1 y2
        rect m1 [expr {$tx - 5.7}] [expr {$ty + $y1}] [expr {$tx + 5.7}] [expr {$ty + $y2}]
    }
    rect m1 [expr {$tx - 5.7}] [expr {$ty + 5.795}] [expr {$tx + 5.7}] [expr {$ty + 6.6}]
    rect m1 [expr {$tx - 5.7}] [expr {$ty - 6.025}] [expr {$tx - 5.1}] [expr {$ty + 10.6}]
    rect m1 [expr {$tx + 5.1}] [expr {$ty - 6.025}] [expr {$tx + 5.7}] [expr {$ty + 6.6}]
    for {set i 0} {$i <= $amp_fingers} {incr i} {
        set sx [expr {$tx + ($i - $amp_fingers / 2.0) * $amp_pitch}]
        foreach row $amp_rows {
            set y [expr {$ty + $row}]
            rect m1 [expr {$sx - 0.13}] [expr {$y - 0.96}] [expr {$sx + 0.13}] [expr {$y + 0.96}]
            rect m2 [expr {$sx - 0.13}] [expr {$y - 0.96}] [expr {$sx + 0.13}] [expr {$y + 0.96}]
            rect via1 [expr {$sx - 0.13}] [expr {$y - 0.9}] [expr {$sx + 0.13}] [expr {$y + 0.9}]
            if {$i % 2} {
                rect m2 [expr {$sx - 0.14}] [expr {$y - 0.96}] [expr {$sx + 0.14}] [expr {$y + 0.96}]
                rect via2 [expr {$sx - 0.14}] [expr {$y - 0.85}] [expr {$sx + 0.14}] [expr {$y + 0.85}]
            }
        }
        if {$i % 2} {
            rect m3 [expr {$sx - 0.17}] [expr {$ty - 5.6}] [expr {$sx + 0.17}] [expr {$ty + 7.0}]
        } else {
            rect m2 [expr {$sx - 0.13}] [expr {$ty - 8.9}] [expr {$sx + 0.13}] [expr {$ty + 5.6}]
        }
    }

    # drain and gate straps up to their pins
    pin s${k}d m3 [expr {$tx - 4.46}] [expr {$ty + 6.94}] [expr {$tx + 4.86}] $top
    stack [expr {$tx - 5.7}] [expr {$ty + 9.3}] [expr {$tx - 5.1}] [expr {$ty + 10.6}] 1 3
    pin s${k}g m3 [expr {$tx - 7.5}] [expr {$ty + 9.24}] [expr {$tx - 5.04}] $top

    # sources and the tap ring down to the vss plane of the decaps
    rect m2 [expr {$tx - 4.93}] [expr {$ty - 8.9}] [expr {$tx + 4.93}] [expr {$ty - 6.2}]
    via via1 [expr {$tx - 4.5}] [expr {$ty - 6.55}] [expr {$tx + 4.5}] [expr {$ty - 6.29}]
    via via2 [expr {$tx - 4.8}] [expr {$ty - 8.8}] [expr {$tx + 4.8}] [expr {$ty - 6.7}]
    rect m3 [expr {$tx - 4.86}] [expr {$top - 31}] [expr {$tx + 4.86}] [expr {$ty - 6.64}]

    # gate line termination, gt on top, bias below
    set rx [expr {$x + 8}]
    set ry [expr {$top - 8}]
    place $rgt xrgt$k $rx $ry
    lassign [res_pads $rx $ry $rgt_w $rgt_l $rgt_n] pad_top pad_bottom
    rect m1 {*}$pad_top
    rect m1 {*}$pad_bottom
    stack [expr {$x + 3}] [expr {$top - 6.6}] [expr {$x + 13}] [expr {$top - 5.2}] 1 3
    pin s${k}gt m3 [expr {$x + 3}] [expr {$top - 6.66}] [expr {$x + 13}] $top
    rect m1 [expr {$x + 3}] [expr {$top - 29.3}] [expr {$x + 13}] [lindex $pad_bottom 3]
    stack [expr {$x + 4}] [expr {$top - 29.0}] [expr {$x + 12}] [expr {$top - 28.4}] 1 4

    # drain line termination, dt on top, vdd below and out to the gap on the right
    set rx [expr {$x + 61}]
    set ry [expr {$top - 13.8}]
    place $rdt xrdt$k $rx $ry
    lassign [res_pads $rx $ry $rdt_w $rdt_l $rdt_n] pad_top pad_bottom
    rect m1 {*}$pad_top
    rect m1 [lindex $pad_bottom 0] [lindex $pad_bottom 1] [expr {$x + 98}] [lindex $pad_bottom 3]
    set y1 [lindex $pad_top 1]
    set y2 [lindex $pad_top 3]
    stack [expr {$x + 35}] [expr {$y1 + 0.3}] [expr {$x + 87}] [expr {$y2 - 0.3}] 1 3
    pin s${k}dt m3 [expr {$x + 53}] [expr {$y1 + 0.24}] [expr {$x + 69}] $top
    set y1 [lindex $pad_bottom 1]
    set y2 [lindex $pad_bottom 3]
    via via1 [expr {$x + 94.2}] [expr {$y1 + 0.2}] [expr {$x + 97.8}] [expr {$y2 - 0.2}]
    rect m2 [expr {$x + 94}] [expr {$top - 104.5}] [expr {$x + 98}] $y2

    # bias decap, 3 x 2 squares with the top plates joined on met4 to a bar
    # above them
    for {set i 0} {$i < 3} {incr i} {
        set cx [expr {$x + 15.5 + $i * $decap_pitch}]
        for {set j 0} {$j < 2} {incr j} {
            place $decap xcbias${k}_${i}_$j $cx [expr {$top - 45.5 - $j * $decap_pitch}]
        }
        rect m4 [expr {$cx - 3.73}] [expr {$top - 62.2}] [expr {$cx + 2.27}] [expr {$top - 59.8}]
        rect m4 [expr {$cx - 3.73}] [expr {$top - 31.2}] [expr {$cx + 2.27}] [expr {$top - 28.2}]
    }
    rect m3 [expr {$x + 0.07}] [expr {$top - 98.2}] [expr {$x + 3 * $decap_pitch - 0.07}] [expr {$top - 30.8}]
    rect m4 [expr {$x - 4.5}] [expr {$top - 29.2}] [expr {$x + 79}] [expr {$top - 28.2}]

    # bias feed from vbias in the channel, in the gap on the left
    set rx [expr {$x - 3}]
    set ry [expr {$top - 45}]
    place $riso xriso$k $rx $ry
    rect m1 [expr {$rx - 0.3}] [expr {$ry + 10.2}] [expr {$rx + 0.3}] [expr {$top - 28.3}]
    stack [expr {$rx - 0.4}] [expr {$top - 29.1}] [expr {$rx + 0.4}] [expr {$top - 28.3}] 1 4
    rect m1 [expr {$rx - 0.3}] [expr {$top - 99.9}] [expr {$rx + 0.3}] [expr {$ry - 10.2}]
}

foreach k {1 2 3} {
    stage $k
}

# channel under the top row: vbias on met1, vdd on met2, vss on met3

rect m1 [expr {$left(1) - 3.3}] [expr {$top - 99.9}] [expr {$width - 2}] [expr {$top - 98.9}]
rect m2 $margin [expr {$top - 104.5}] [expr {$width - 2}] [expr {$top - 100.5}]
rect m3 8 [expr {$top - 106}] [expr {$width - 2}] [expr {$top - 98.2}]

# vdd decaps, 9 x 2 squares under the channel, the top plates joined on met4
# over the channel
for {set i 0} {$i < 9} {incr i} {
    set cx [expr {8 + 15.5 + $i * $decap_pitch}]
    for {set j 0} {$j < 2} {incr j} {
        place $decap xcvdd_${i}_$j $cx [expr {$top - 122.5 - $j * $decap_pitch}]
    }
    rect m4 [expr {$cx - 3.73}] [expr {$top - 139.2}] [expr {$cx + 2.27}] [expr {$top - 136.8}]
    rect m4 [expr {$cx - 3.73}] [expr {$top - 108.2}] [expr {$cx + 2.27}] [expr {$top - 104.5}]
}
rect m3 8.07 [expr {$top - 168.2}] [expr {8 + 9 * $decap_pitch - 0.07}] [expr {$top - 106}]
rect m4 $margin [expr {$top - 105}] [expr {8 + 9 * $decap_pitch}] [expr {$top - 100.5}]
stack 2.6 [expr {$top - 104.2}] 6.6 [expr {$top - 101}] 2 4
pin vdd m4 $margin [expr {$top - 105}] 7 [expr {$top - 100.5}]
pin vss m3 10 [expr {$top - 168.2}] 20 [expr {$top - 164}]

# bias DAC unit: 4/4 um source on the left, the steering switches stacked on
# its right, and four met1 risers (out, dump, on_n, off_n) that the tracks
# of the row reach by via1. The gates reach their risers on li.

set unit_w 8.1
set unit_h 6.6
set source [device sky130_fd_pr__pfet_01v8 w 4 l 4 nf 1 guard 0 topc 1 botc 0]
set switch [device sky130_fd_pr__pfet_01v8 w 1 l 0.18 nf 1 guard 0 topc 1 botc 0 viagate 0]
set risers {out 6.4 dump 6.85 on 7.3 off 7.75}

# rails: vdd over an n-tap strip at the bottom, vbp at the top
proc rails {} {
    global unit_w
    rect nsubdiff 0 0.12 $unit_w 0.48
    rect li 0.1 0.12 [expr {$unit_w - 0.1}] 0.48
    rect nsubdiffcont 0.2 0.215 [expr {$unit_w - 0.2}] 0.385
    rect m1 0 0.1 $unit_w 0.5
    rect mcon 0.3 0.215 [expr {$unit_w - 0.3}] 0.385
    rect m1 0 6.05 $unit_w 6.45
}

cellname create dac_unit
load dac_unit
rails
place $source xsource 2.6 2.98
place $switch xon 5.6 3.6
place $switch xoff 5.6 1.6
rect m1 0.34 0.4 0.57 0.9
rect m1 2.1 5.1 3.1 6.1
rect m1 4.63 1.0 5.1 3.8
rect m1 5.1 1.0 5.48 1.9
rect m1 5.1 3.0 5.48 3.9
foreach {name x} $risers {
    rect m1 [expr {$x - 0.13}] 0.65 [expr {$x + 0.13}] 5.9
}
rect m1 5.72 3.0 6.53 3.85
rect li 5.75 1.1 7.0 1.4
via mcon 6.765 1.165 6.935 1.335
rect li 5.435 4.155 7.45 4.325
via mcon 7.215 4.155 7.385 4.325
rect li 5.435 2.155 7.9 2.325
via mcon 7.665 2.155 7.835 2.325

# dummy: the source alone, every terminal on vdd
cellname create dac_dummy
load dac_dummy
rails
place $source xsource 2.6 2.98
rect m1 0.34 0.4 0.57 0.9
rect m1 4.63 0.4 4.86 0.9
rect m1 4.35 4.7 4.86 5.235

load da_core

# bias DAC array: 13 x 9 units with a ring of dummies around the 11 x 7
# units of this map (top row first). R reference, B base, 0 to 4 the code
# bits, D dummy. Every group is point-symmetric about the bit-0 unit.
set dac_map {
    D4DBR3B42BD
    4DR3B4BD1B4
    BR3B4DB24BR
    3BD4D0D4DB3
    RB42BD4B3RB
    4B1DB4B3RD4
    DB24B3RBD4D
}
set array_x 338.0
set array_y 3.8
set columns 13
set rows 9

# each row carries these met2 tracks over its units, from the bottom up,
# with vss between rd and the code lines. Each track reaches its own met3
# bus left of the array, vss on the far left, and the row's vbp rail
# reaches the vbp bus on the right.
set tracks {rd vss b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n}
set buses {vss rd b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n vbp}
proc track_y {row index} {
    global array_y unit_h tracks
    if {![string is integer $index]} {
        set index [lsearch $tracks $index]
    }
    expr {$array_y + $row * $unit_h + 0.85 + 0.435 * $index}
}
proc bus_x {name} {
    global array_x buses
    expr {$array_x - 2.0 - 0.7 * (12 - [lsearch $buses $name])}
}

proc riser {unit_x unit_y name} {
    global risers
    expr {$unit_x + [dict get $risers $name]}
}

proc tap {unit_x unit_y name track} {
    global array_y
    set x [riser $unit_x $unit_y $name]
    set y [expr {$unit_y + [track_y 0 $track] - $array_y}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set right [expr {$array_x + $columns * $unit_w}]
set upper [expr {$array_y + $rows * $unit_h}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $unit_h}]
    set line [expr {$rows - 2 - $row}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_x + $column * $unit_w}]
        set group D
        if {$line >= 0 && $line < 7 && $column > 0 && $column < $columns - 1} {
            set group [string index [lindex $dac_map $line] [expr {$column - 1}]]
        }
        if {$group eq "D"} {
            place dac_dummy xdummy_${row}_$column $x $y
            continue
        }
        place dac_unit xunit_${row}_$column $x $y
        tap $x $y dump vss
        switch -- $group {
            R {
                rect m1 [expr {[riser $x $y out] - 0.13}] [expr {$y + 5.8}] [expr {[riser $x $y out] + 0.13}] [expr {$y + 6.1}]
                tap $x $y on vss
                rect m1 [expr {[riser $x $y off] - 0.13}] [expr {$y + 0.45}] [expr {[riser $x $y off] + 0.13}] [expr {$y + 0.7}]
            }
            B {
                tap $x $y out rd
                tap $x $y on vss
                rect m1 [expr {[riser $x $y off] - 0.13}] [expr {$y + 0.45}] [expr {[riser $x $y off] + 0.13}] [expr {$y + 0.7}]
            }
            default {
                tap $x $y out rd
                tap $x $y on b${group}_n
                tap $x $y off b$group
            }
        }
    }

    # tracks and rails out to the buses
    set index 0
    foreach track $tracks {
        set ty [track_y $row $index]
        set bx [bus_x $track]
        rect m2 $bx [expr {$ty - 0.13}] [expr {$right - 0.2}] [expr {$ty + 0.13}]
        rect m2 $bx [expr {$ty - 0.14}] [expr {$bx + 0.4}] [expr {$ty + 0.14}]
        rect via2 [expr {$bx + 0.06}] [expr {$ty - 0.14}] [expr {$bx + 0.34}] [expr {$ty + 0.14}]
        incr index
    }
    set bx [bus_x vbp]
    rect m1 $bx [expr {$y + 6.05}] $array_x [expr {$y + 6.45}]
    rect via1 [expr {$bx + 0.07}] [expr {$y + 6.12}] [expr {$bx + 0.33}] [expr {$y + 6.38}]
    rect m2 $bx [expr {$y + 6.11}] [expr {$bx + 0.4}] [expr {$y + 6.39}]
    rect via2 [expr {$bx + 0.06}] [expr {$y + 6.11}] [expr {$bx + 0.34}] [expr {$y + 6.39}]
    rect m1 [expr {$array_x - 1.0}] [expr {$y + 0.1}] $array_x [expr {$y + 0.5}]
    via mcon [expr {$array_x - 0.81}] [expr {$y + 0.215}] [expr {$array_x - 0.64}] [expr {$y + 0.385}]
}
foreach bus $buses {
    set bx [bus_x $bus]
    rect m3 $bx $array_y [expr {$bx + 0.4}] $upper
}

# n-well over the array, tap ring on li tied to each row's vdd rail
rect nwell [expr {$array_x - 1.3}] [expr {$array_y - 1.3}] [expr {$right + 1.3}] [expr {$upper + 1.3}]
foreach {x1 y1 x2 y2} [list \
        [expr {$array_x - 0.95}] [expr {$array_y - 0.95}] [expr {$right + 0.95}] [expr {$array_y - 0.5}] \
        [expr {$array_x - 0.95}] [expr {$upper + 0.5}] [expr {$right + 0.95}] [expr {$upper + 0.95}] \
        [expr {$array_x - 0.95}] [expr {$array_y - 0.5}] [expr {$array_x - 0.5}] [expr {$upper + 0.5}] \
        [expr {$right + 0.5}] [expr {$array_y - 0.5}] [expr {$right + 0.95}] [expr {$upper + 0.5}]] {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
}
rect m1 [expr {$array_x - 0.95}] [expr {$upper + 0.5}] [expr {$right + 0.95}] [expr {$upper + 0.95}]
rect mcon [expr {$array_x - 0.8}] [expr {$upper + 0.64}] [expr {$right + 0.8}] [expr {$upper + 0.81}]

# code buffers: two inverters a bit, left of the buses. Each output joins the
# track of its own code line in one row, and each input comes down on met3
# to a pin on the bottom edge.
set buffer_n [device sky130_fd_pr__nfet_01v8 w 1 l 0.18 nf 1 botc 0 viagb 100]
set buffer_p [device sky130_fd_pr__pfet_01v8 w 2 l 0.18 nf 1 topc 0 viagt 100]

cellname create dac_buffer
load dac_buffer
# The 0.18 um gate puts the drain strips 0.35 um from the device centre, so
# the output column stands 0.495 um out to keep the 0.14 um met1 spacing
# along the strip below and above its joins.
foreach {name x} {1 0 2 2.3} {
    place $buffer_n xn$name $x 0
    place $buffer_p xp$name $x 3.4
    rect m1 [expr {$x - 0.145}] 0.505 [expr {$x + 0.145}] 2.375
    rect m1 [expr {$x + 0.495}] -0.4 [expr {$x + 0.795}] 2.9
    rect m1 [expr {$x + 0.12}] -0.4 [expr {$x + 0.795}] 0.1
    rect m1 [expr {$x + 0.12}] 2.8 [expr {$x + 0.795}] 3.5
    rect m1 [expr {$x - 0.35}] -1.1 [expr {$x - 0.12}] -0.5
    rect m1 [expr {$x - 0.35}] 4.3 [expr {$x - 0.12}] 5.0
}
rect m1 0.495 1.55 2.445 1.85
rect m1 -0.78 -1.245 3.095 -1.015
rect m1 -0.78 4.94 3.095 5.17
rect nwell -1.07 1.48 3.385 5.32
load da_core

# buffer k sits one row and one track above buffer k - 1, so that both its
# drains cross their own tracks in row k
set buffer_x 295.5
for {set bit 0} {$bit < 5} {incr bit} {
    set y [expr {$array_y + 1.7 + ($unit_h + 0.435) * $bit}]
    place dac_buffer xbuf$bit $buffer_x $y
    foreach {track x} [list b$bit [expr {$buffer_x + 2.3}] b${bit}_n $buffer_x] {
        set ty [track_y $bit $track]
        rect via1 [expr {$x + 0.515}] [expr {$ty - 0.13}] [expr {$x + 0.775}] [expr {$ty + 0.13}]
        rect m2 [expr {$x + 0.455}] [expr {$ty - 0.13}] [bus_x $track] [expr {$ty + 0.13}]
    }

    set gx [expr {290 + 0.8 * $bit}]
    rect via1 [expr {$buffer_x - 0.13}] [expr {$y + 0.95}] [expr {$buffer_x + 0.13}] [expr {$y + 1.21}]
    rect m2 $gx [expr {$y + 0.94}] [expr {$buffer_x + 0.16}] [expr {$y + 1.22}]
    rect via2 [expr {$gx + 0.06}] [expr {$y + 0.94}] [expr {$gx + 0.34}] [expr {$y + 1.22}]
    rect m3 $gx 2 [expr {$gx + 0.4}] [expr {$y + 1.3}]
    pin gc$bit m3 $gx 0 [expr {$gx + 0.4}] 2

    # vss rail to the vss bus, vdd rail to the n-tap ring
    set bx [bus_x vss]
    rect m1 [expr {$buffer_x + 2.5}] [expr {$y - 1.3}] [expr {$bx + 0.4}] [expr {$y - 0.96}]
    rect via1 [expr {$bx + 0.07}] [expr {$y - 1.26}] [expr {$bx + 0.33}] [expr {$y - 1.0}]
    rect m2 $bx [expr {$y - 1.27}] [expr {$bx + 0.4}] [expr {$y - 0.99}]
    rect via2 [expr {$bx + 0.06}] [expr {$y - 1.27}] [expr {$bx + 0.34}] [expr {$y - 0.99}]
    # a rail that overlaps the vdd rail of a row needs no contact of its own
    set rail [expr {$y + 4.94}]
    rect m1 [expr {$buffer_x + 2.5}] $rail [expr {$array_x - 0.5}] [expr {$rail + 0.23}]
    set offset [expr {fmod($rail - $array_y, $unit_h)}]
    if {$offset > 0.8 && $offset < 6.0} {
        rect mcon [expr {$array_x - 0.81}] [expr {$rail + 0.03}] [expr {$array_x - 0.64}] [expr {$rail + 0.2}]
    }
}

# buses up to the channel: vss into the met3 plane
set bx [bus_x vss]
rect m3 $bx $upper [expr {$bx + 0.4}] [expr {$channel_bottom + 0.1}]

# vdd from the channel down to the ring
via via1 400 [expr {$upper + 0.6}] 404 [expr {$upper + 0.86}]
rect m2 400 [expr {$upper + 0.54}] 404 [expr {$top - 104.0}]

# bias reference and output mirror, in a column right of the DAC array.
# Each device brings its gate out on met1 and its source and drain on met2
# bars to one met3 track a net in the channel on its left.

set track_x 447.6
set nets {vdd vss rd vbp vbias x y z s vcg}
set reach {}
proc net_x {net} {
    global track_x nets
    expr {$track_x + 0.8 * [lsearch $nets $net]}
}

# a met1 or met2 line from x1 at height y to the track of net
proc to_net {net layer x1 y} {
    global reach
    set tx [net_x $net]
    set half [expr {$layer eq "m1" ? 0.145 : 0.15}]
    rect $layer $tx [expr {$y - $half}] $x1 [expr {$y + $half}]
    if {$layer eq "m1"} {
        stack [expr {$tx + 0.06}] [expr {$y - 0.14}] [expr {$tx + 0.34}] [expr {$y + 0.14}] 1 3
    } else {
        via via2 [expr {$tx + 0.06}] [expr {$y - 0.14}] [expr {$tx + 0.34}] [expr {$y + 0.14}]
    }
    dict lappend reach $net $y
}

# a generated transistor at (cx, cy): w a finger, fingers of pitch l + 0.29
# from left to right, source strips even and drain strips odd
proc mos {name type w l nf cx cy args} {
    global mos_geometry
    set cell [device $type w $w l $l nf $nf {*}$args]
    place $cell $name $cx $cy
    set p [string match *pfet* $type]

    # without top contacts the generator centres the cell, not the channel
    if {[dict exists $args topc] && ![dict get $args topc]} {
        set cy [expr {$cy + ($p ? 0.18 : 0.155)}]
    }
    set mos_geometry($name) [list $w $l $nf $cx $cy $p]
}

proc strip_x {name k} {
    global mos_geometry
    lassign $mos_geometry($name) w l nf cx cy
    expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}
}

# source or drain strips to a net on a met2 bar at offset dy from the centre
proc mos_strips {name parity net dy} {
    global mos_geometry
    lassign $mos_geometry($name) w l nf cx cy
    set y [expr {$cy + $dy}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set sx [strip_x $name $k]
        rect m1 [expr {$sx - 0.13}] [expr {$y - 0.19}] [expr {$sx + 0.13}] [expr {$y + 0.19}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] [expr {$sx + 0.13}] [expr {$y + 0.13}]
        rect m2 [expr {$sx - 0.19}] [expr {$y - 0.19}] [expr {$sx + 0.19}] [expr {$y + 0.19}]
    }
    set last [expr {$nf - (($nf - $parity) % 2)}]
    to_net $net m2 [expr {[strip_x $name $last] + 0.15}] $y
}

# gate contacts along the top (side 1) or bottom (side -1) to a net on a
# met1 bar, which clears the strip ends by overlapping only the outer part
# of the contacts
proc mos_gate {name net {side 1}} {
    global mos_geometry
    lassign $mos_geometry($name) w l nf cx cy p
    set near [expr {$p ? 0.395 : 0.35}]
    set y1 [expr {$cy + $side * ($w / 2.0 + $near)}]
    set y2 [expr {$cy + $side * ($w / 2.0 + $near + 0.23)}]
    set x2 [expr {[strip_x $name $nf] - 0.165}]
    rect m1 [expr {[strip_x $name 0] + 0.165}] [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    to_net $net m1 $x2 [expr {($y1 + $y2) / 2.0}]
}

# tap ring to the source strip, or out to a net at offset dy, through a
# contact on the ring's left edge
proc mos_ring {name net {dy ""}} {
    global mos_geometry
    lassign $mos_geometry($name) w l nf cx cy p
    set sx [strip_x $name 0]
    set y [expr {$dy eq "" ? $cy : $cy + $dy}]
    via mcon [expr {$sx - 0.655}] [expr {$y - 0.085}] [expr {$sx - 0.485}] [expr {$y + 0.085}]
    if {$dy eq ""} {
        rect m1 [expr {$sx - 0.715}] [expr {$y - 0.145}] $sx [expr {$y + 0.145}]
    } else {
        to_net $net m1 [expr {$sx - 0.425}] $y
    }
}

# a narrow device drawn with its gate contact at the bottom only: its
# source strip rises on met1 to a contact on the ring's top edge
proc mos_source_ring {name net} {
    global mos_geometry
    lassign $mos_geometry($name) w l nf cx cy p
    set sx [strip_x $name 0]
    set y1 [expr {$cy + $w / 2.0 + 0.39}]
    rect m1 [expr {$sx - 0.115}] [expr {$cy}] [expr {$sx + 0.115}] [expr {$y1 + 0.1}]
    via mcon [expr {$sx - 0.085}] $y1 [expr {$sx + 0.085}] [expr {$y1 + 0.17}]
    to_net $net m1 [expr {$sx + 0.145}] [expr {$y1 + 0.085}]
}

set column 457.0

# reference resistor, 8 legs of 11.53 um, both ends at the bottom
set leg 11.53
set rref [device sky130_fd_pr__res_high_po_0p69 w 0.69 l $leg nx 8 snake 1]
set rx [expr {$column + 5.0}]
set ry 21.7
place $rref xrref $rx $ry
set pad_y1 [expr {$ry - $leg / 2.0 - 1.185}]
set pad_y2 [expr {$ry - $leg / 2.0 + 0.695}]
foreach x [list [expr {$rx - 4.095}] [expr {$rx + 4.095}]] {
    via mcon [expr {$x - 0.2}] $pad_y1 [expr {$x + 0.2}] $pad_y2
}
to_net x m1 [expr {$rx - 4.095}] [expr {$pad_y1 + 0.5}]
set x [expr {$rx + 4.095}]
via via1 [expr {$x - 0.13}] [expr {$pad_y2 - 0.6}] [expr {$x + 0.13}] [expr {$pad_y2 - 0.34}]
to_net vss m2 [expr {$x + 0.15}] [expr {$pad_y2 - 0.47}]

# loop: xnref across xrref, xnloop, the low-threshold pfet mirror
mos xnref sky130_fd_pr__nfet_01v8 8 8 4 [expr {$column + 17.2}] 37.3
mos_gate xnref x
mos_strips xnref 0 vss 2.0
mos_strips xnref 1 y -2.0
mos_ring xnref vss

mos xngen sky130_fd_pr__nfet_01v8 8 8 1 [expr {$column + 5.0}] 48.4
mos_gate xngen x
mos_strips xngen 0 vss 2.0
mos_strips xngen 1 vcg -2.0
mos_ring xngen vss

mos xnloop sky130_fd_pr__nfet_01v8_lvt 8 1 4 [expr {$column + 3.5}] 59.5
mos_gate xnloop y
mos_strips xnloop 0 x 2.0
mos_strips xnloop 1 z -2.0
mos_ring xnloop vss 3.6

# start-up
mos xnsense sky130_fd_pr__nfet_01v8 4 1 1 [expr {$column + 1.5}] 68.6
mos_gate xnsense x
mos_strips xnsense 0 vss 1.0
mos_strips xnsense 1 s -1.0
mos_ring xnsense vss

mos xnstart sky130_fd_pr__nfet_01v8 2 1 1 [expr {$column + 1.5}] 74.2
mos_gate xnstart s -1
mos_strips xnstart 0 x 0.5
mos_strips xnstart 1 z -0.5
mos_ring xnstart vss 1.3

# output mirror
mos xnload sky130_fd_pr__nfet_01v8 0.5 0.18 1 [expr {$column + 1.5}] 78.1 topc 0
mos_gate xnload vbias -1
mos_strips xnload 1 vbias 0
mos_source_ring xnload vss

mos xrep sky130_fd_pr__nfet_01v8 1.6 0.25 4 [expr {$column + 2.0}] 82.5
mos_gate xrep vbias
mos_gate xrep vbias -1
mos_strips xrep 0 vss 0.5
mos_strips xrep 1 rd -0.5
mos_ring xrep vss

mos xpcascode sky130_fd_pr__pfet_01v8_lvt 8 0.5 1 [expr {$column + 1.5}] 91.4
mos_gate xpcascode vcg
mos_strips xpcascode 0 vbias 2.0
mos_strips xpcascode 1 rd -2.0
mos_ring xpcascode vdd 3.6

mos xpgen sky130_fd_pr__pfet_01v8_lvt 0.42 4 1 [expr {$column + 3.5}] 99.3 topc 0
mos_gate xpgen vcg -1
mos_strips xpgen 1 vcg 0
mos_source_ring xpgen vdd

mos xpstart sky130_fd_pr__pfet_01v8 0.42 20 1 [expr {$column + 11.5}] 103.5 topc 0
mos_gate xpstart vss -1
mos_strips xpstart 1 s 0
mos_source_ring xpstart vdd

mos xpdiode sky130_fd_pr__pfet_01v8_lvt 16 8 4 [expr {$column + 17.5}] 115.5
mos_gate xpdiode z
mos_strips xpdiode 0 vdd 4.0
mos_strips xpdiode 1 z -4.0
mos_ring xpdiode vdd

mos xpcopy sky130_fd_pr__pfet_01v8_lvt 16 8 4 [expr {$column + 17.5}] 135.3
mos_gate xpcopy z
mos_strips xpcopy 0 vdd 4.0
mos_strips xpcopy 1 y -4.0
mos_ring xpcopy vdd

mos xnmirror sky130_fd_pr__nfet_01v8 16 8 4 [expr {$column + 17.2}] 154.7
mos_gate xnmirror x
mos_strips xnmirror 0 vss 4.0
mos_strips xnmirror 1 vbp -4.0
mos_ring xnmirror vss

# the array's own lines out to the tracks: vdd and vbp rails on met1 from
# rows 0 and 1, rd and vss tracks on met2 from rows 0 and 1
set edge [expr {$array_x + $columns * $unit_w}]
to_net vdd m1 $edge [expr {$array_y + 0.3}]
to_net vbp m1 $edge [expr {$array_y + $unit_h + 6.25}]
to_net rd m2 [expr {$edge - 0.2}] [track_y 0 rd]
to_net vss m2 [expr {$edge - 0.2}] [track_y 1 vss]

# vbias on to the channel's met1 line
set y [expr {$top - 99.4}]
rect m1 [expr {$width - 3}] [expr {$y - 0.5}] [net_x vbias] [expr {$y + 0.5}]
to_net vbias m1 [net_x vbias] $y

dict for {net heights} $reach {
    set tx [net_x $net]
    rect m3 $tx [expr {[tcl::mathfunc::min {*}$heights] - 0.2}] [expr {$tx + 0.4}] [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
}

load da_core
select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
