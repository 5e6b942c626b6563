package provide rst 1.0

namespace eval rst {}

# simple reStructuredText table, columns as wide as their longest field
proc rst::table {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach field $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {![llength $row]} {
            lappend lines $rule
            continue
        }
        set fields {}
        foreach field $row width $widths {
            lappend fields [format "%-*s" $width $field]
        }
        lappend lines [string trimright [join $fields "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}
