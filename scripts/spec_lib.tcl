# spec_lib.tcl -- what check_spec.tcl and datasheet.tcl share: reading the
# spec rows and the exported results, and holding a value against a row.
package require yaml
package require json

proc fmt {v} { expr {[string is double -strict $v] ? [format %.4g $v] : $v} }

# distance of v to the row's nearest limit; negative when it misses
proc margin {row v} {
    set m Inf
    if {[dict exists $row max]} { set m [expr {min($m, [dict get $row max] - $v)}] }
    if {[dict exists $row min]} { set m [expr {min($m, $v - [dict get $row min])}] }
    return $m
}

proc limit_text {row {sep " "}} {
    set t {}
    if {[dict exists $row min]} { lappend t ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend t "<= [dict get $row max]" }
    return [join $t $sep]
}

# netlist sources of a block's spec: `sources` for every row, plus any a row adds (`also`)
proc spec_sources {sb} {
    set sources [dict get $sb sources]
    foreach r [dict get $sb rows] {
        if {[dict exists $r also]} {
            foreach s [dict get $r also] { if {$s ni $sources} { lappend sources $s } }
        }
    }
    return $sources
}
proc row_applies {sb row src} {
    expr {$src in [dict get $sb sources] || ([dict exists $row also] && $src in [dict get $row also])}
}

# exported results of one source as a dict "param.result" -> entry ({} when absent)
proc load_results {f} {
    set res {}
    if {[file exists $f]} {
        set fh [open $f]; set lst [json::json2dict [read $fh]]; close $fh
        foreach e $lst { dict set res "[dict get $e param].[dict get $e result]" $e }
    }
    return $res
}
