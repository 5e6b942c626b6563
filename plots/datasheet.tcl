set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require plotdata

if {$argc != 3} {
    puts stderr "usage: tclsh plots/datasheet.tcl RUN OUT DOC"
    puts stderr "RUN is a sign-off run folder (holding spec/<bench>/<corner>), OUT the folder for the reduced data, DOC the folder for the PNGs"
    exit 2
}
lassign $argv run out doc
set corners {tt slow_cold fast_hot}
set pictures {phase_vs_code s21_vs_code return_loss vtune_step bias_dac_dnl}

proc folder {bench corner} {
    global run
    return [file join $run spec $bench $corner]
}

proc source_line {bench corners} {
    global run
    return "plots/datasheet.tcl from [file join $run spec $bench] at [join $corners {, }]"
}

proc reduce {} {
    global out corners

    # calibration, and S21 before it
    foreach corner $corners {
        set table [plotdata::calibration [file join [folder calibrate $corner] table.csv]]
        if {[llength $table] != 64} {
            error "plotdata: calibrate at $corner holds [llength $table] phase codes, 64 expected"
        }
        set bounds [plotdata::bounds [file join [folder calibrate $corner] bounds.csv]]
        plotdata::write [file join $out phase_$corner.dat] [lmap row $table {list [lindex $row 0] [lindex $row 2]}]
        set rows {}
        foreach row $table bound $bounds {
            lappend rows [list [lindex $row 0] [lindex $bound 1] [lindex $bound 2] [lindex $row 3] [lindex $row 1]]
        }
        plotdata::write [file join $out s21_$corner.dat] $rows
    }

    # return loss over frequency at tt
    set pairs [plotdata::sweep_codes [file join [folder stability tt] run.sp]]
    set sweeps [plotdata::sweeps [file join [folder stability tt] stability.data] [llength $pairs]]
    set expected {{0 0} {0 31} {32 0} {32 31} {63 0} {63 31}}
    if {[lsort $pairs] ne [lsort $expected]} {
        error "plotdata: the stability deck sweeps code pairs {$pairs}, not {$expected}"
    }
    foreach pair $pairs sweep $sweeps {
        lassign $pair phase gain
        set rows [lmap row $sweep {list [expr {[lindex $row 0] / 1e9}] {*}[lrange $row 1 end]}]
        plotdata::write [file join $out match_tt_${phase}_$gain.dat] $rows
    }

    # vtune and phase across the tran bench's code steps, over the five cycles
    # that the bench demodulates at the end of each -20 dBm burst
    foreach corner $corners {
        set result [plotdata::tran [file join [folder tran $corner] tran.data] [file join [folder tran $corner] tran.sp] 20e-9 5]
        plotdata::write [file join $out vtune_$corner.dat] [lmap row [dict get $result trace] {
            list [expr {[lindex $row 0] * 1e6}] [lindex $row 1]
        }]
        plotdata::write [file join $out dwell_$corner.dat] [lmap row [dict get $result dwells] {
            lassign $row start end code phase
            list [expr {$start * 1e6}] [expr {$end * 1e6}] $code $phase
        }]
    }

    # bias DAC
    foreach corner $corners {
        plotdata::write [file join $out dnl_$corner.dat] [plotdata::dnl [file join [folder dnl $corner] stage_current.txt]]
    }

    set channel [open [file join $out sources.gp] w]
    puts $channel "source_phase = \"[source_line calibrate $corners]\""
    puts $channel "source_s21 = \"[source_line calibrate $corners] (table.csv, bounds.csv)\""
    puts $channel "source_match = \"[source_line stability tt]\""
    puts $channel "source_vtune = \"[source_line tran $corners]\""
    puts $channel "source_dnl = \"[source_line dnl $corners]\""
    close $channel
}

# Old data is removed first, so that a failed reduction leaves nothing for
# gnuplot to draw from.
file delete -force $out
file mkdir $out
if {[catch reduce message]} {
    puts stderr "datasheet: $message"
    exit 1
}

# gnuplot reports a missing column or file as a warning and still draws, so
# any text it prints fails the run
if {[catch {exec gnuplot -e "data = '$out'" [file join $root plots datasheet.gp]} message]} {
    puts stderr "datasheet: gnuplot failed: $message"
    exit 1
}
foreach picture $pictures {
    set file [file join $out $picture.png]
    if {![file isfile $file] || [file size $file] == 0} {
        puts stderr "datasheet: gnuplot left no $file"
        exit 1
    }
    if {[file size $file] > 100000} {
        puts stderr "datasheet: $file is [file size $file] bytes, over 100 kB"
        exit 1
    }
}
file mkdir $doc
foreach picture $pictures {
    file copy -force [file join $out $picture.png] [file join $doc $picture.png]
    puts "[file join $doc $picture.png] from $run"
}
