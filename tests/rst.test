package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rst

test table-1 "columns as wide as their longest field, rules above, below and under the header" -body {
    rst::table {corner value} {{tt 1.5} {slow_cold -0.25}}
} -result "=========  =====\ncorner     value\n=========  =====\ntt         1.5\nslow_cold  -0.25\n=========  ====="

test table-2 "a header alone" -body {
    rst::table {a bb} {}
} -result "=  ==\na  bb\n=  ==\n=  =="

cleanupTests
