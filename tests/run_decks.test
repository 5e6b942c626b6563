package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require measure
package require spicerun

# a stand-in ngspice, first on the path
set env(PATH) [file join $root tests cases fake_ngspice]:$env(PATH)
set folder [makeDirectory run_decks]

proc deck {name lines} {
    global folder
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

test decks-1 "decks run side by side: the first waits for the second" -setup {
    file delete [file join $folder marker]
} -body {
    set texts [spicerun::run_decks [list \
        [deck first [list "wait [file join $folder marker]"]] \
        [deck second [list "touch [file join $folder marker]"]]]]
    lmap text $texts {file tail [lindex [string trim $text] 1]}
} -result {first.sp second.sp}

test decks-2 "an error line in one deck fails the run and names that deck" -body {
    spicerun::run_decks [list [deck good {}] [deck bad {fail}]]
} -returnCodes error -match glob -result "*failed on bad.sp (Error: deliberate failure)*"

test decks-3 "the other order names the same deck" -body {
    spicerun::run_decks [list [deck bad {fail}] [deck good {}]]
} -returnCodes error -match glob -result "*failed on bad.sp*"

test decks-4 "an exit status with no error line fails" -body {
    spicerun::run_decks [list [deck crashed {crash}]]
} -returnCodes error -match glob -result "*exited abnormally on crashed.sp*"

test decks-5 "a missing deck fails" -body {
    spicerun::run_decks [list [file join $folder none.sp]]
} -returnCodes error -match glob -result "*none.sp*"

test decks-6 "one deck through run gives its log" -body {
    string trim [spicerun::run [deck single {}]]
} -match glob -result "done */single.sp"

test decks-7 "an operating point that true gmin stepping completes passes" -body {
    string trim [spicerun::run [deck stepped [list "say Warning: Dynamic gmin stepping failed" \
        "say Note: Starting true gmin stepping" "say Note: True gmin stepping completed"]]]
} -match glob -result "*True gmin stepping completed*done */stepped.sp"

test decks-8 "an operating point whose source stepping fails voids the run" -body {
    spicerun::run [deck stuck [list "say Warning: Dynamic gmin stepping failed" \
        "say Warning: True gmin stepping failed" "say Warning: source stepping failed"]]
} -returnCodes error -match glob -result "*failed on stuck.sp (source stepping failed)*"

test decks-9 "a transient operating point voids the run" -body {
    spicerun::run [deck fallback [list "say Note: Transient op started"]]
} -returnCodes error -match glob -result "*failed on fallback.sp (Transient op started)*"

removeDirectory run_decks
cleanupTests
