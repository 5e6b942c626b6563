set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_results.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "no $tool on the path"
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
set rtl [file join $root rtl gain_lut.sv]

# compile and run one bench, returning its whole output
proc simulate {name label arguments} {
    global root dir rtl
    set image [file join $dir $name.vvp]
    set log [file join $dir $label.log]
    if {[catch {exec iverilog -g2012 -o $image $rtl [file join $root benches $name.sv] 2>@1} message]} {
        fail "$name does not compile: $message"
    }
    if {[catch {exec timeout 300 vvp -n $image {*}$arguments >$log 2>@1} message]} {
        fail "$name stopped: $message\n[read_text $log]"
    }
    return [read_text $log]
}

# two fixed seeds for the random patterns
set failures 0
foreach seed {1 2} {
    set output [simulate gain_lut_tb gain_lut_tb_seed$seed [list +seed=$seed]]
    if {[catch {logic_results::bench $output} count]} {
        fail "seed $seed: $count"
    }
    foreach line [lrange [lsearch -all -inline [split $output \n] "MISMATCH *"] 0 19] {
        puts "seed $seed $line"
    }
    incr failures $count
}

set output [simulate gain_lut_reset_tb gain_lut_reset_tb {}]
if {[catch {logic_results::reset $output} unknowns]} {
    fail $unknowns
}
foreach line [lrange [lsearch -all -inline [split $output \n] "UNKNOWN *"] 0 19] {
    puts $line
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
