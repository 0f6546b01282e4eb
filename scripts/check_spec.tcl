#!/usr/bin/env tclsh
# check_spec.tcl -- hold every measured figure against spec/ and print it.
#
#   tclsh scripts/check_spec.tcl ?-results DIR? ?-source S? ?-rows id,id? ?-file F?
#                                ?-unmet-only? ?-expect-fail?
#
# Limits come from spec/*.yaml only (the one source); measured values come
# from the JSON that scripts/cace_export writes (one file per netlist source).
# Exit 0 when every measured row of the checked block passes; 1 otherwise.
# Binding filter rows not yet met stand in the single unmet list; they fail
# the run only once a release tag exists.
package require yaml
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
array set opt [list -results [file join $root build results] -source "" \
    -rows "" -file "" -unmet-only 0 -expect-fail 0]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -unmet-only - -expect-fail { set opt($a) 1 }
        -results - -source - -rows - -file { set opt($a) [lindex $argv [incr i]] }
        default { puts stderr "check_spec: unknown option $a"; exit 2 }
    }
}

proc load_yaml {f} { return [yaml::yaml2dict -file $f] }
proc fmt {v} {
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}
proc limit_text {row} {
    set t {}
    if {[dict exists $row min]} { lappend t ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend t "<= [dict get $row max]" }
    if {[dict exists $row unit]} { lappend t [dict get $row unit] }
    return [join $t " "]
}
# worst value of a list against the row's limits, and whether all pass
proc judge {row values} {
    set ok 1
    set worst ""
    set worstmargin ""
    foreach v $values {
        if {![string is double -strict $v]} { return [list 0 $v] }
        set m Inf
        if {[dict exists $row max]} { set m [expr {min($m, [dict get $row max] - $v)}] }
        if {[dict exists $row min]} { set m [expr {min($m, $v - [dict get $row min])}] }
        if {$m < 0} { set ok 0 }
        if {$worstmargin eq "" || $m < $worstmargin} { set worstmargin $m; set worst $v }
    }
    if {$worst eq ""} { return [list 0 "no values"] }
    return [list $ok $worst]
}

# --- filter table: binding rows and stretch rows --------------------------
set filter [load_yaml [file join $root spec filter.yaml]]
set fres {}
set ff [file join $opt(-results) filter.json]
if {[file exists $ff]} {
    set fh [open $ff]; set fres [json::json2dict [read $fh]]; close $fh
}
set unmet {}
foreach row [dict get $filter rows] {
    set id [dict get $row id]
    if {[dict exists $fres $id]} {
        lassign [judge $row [list [dict get $fres $id]]] ok worst
        if {!$ok} { lappend unmet "$id: measured [fmt $worst], limit [limit_text $row] (brief [dict get $row brief])" }
    } else {
        lappend unmet "$id: not yet measured, limit [limit_text $row] (brief [dict get $row brief])"
    }
}
set released [expr {[catch {exec git -C $root tag -l} tags] == 0 && [string trim $tags] ne ""}]

proc print_stretch {filter fres} {
    puts "STRETCH rows (measured and printed, gating nothing):"
    foreach row [dict get $filter stretch] {
        set id [dict get $row id]
        set v [expr {[dict exists $fres $id] ? "[fmt [dict get $fres $id]] [dict get $row unit]" : "not yet measured"}]
        puts "  - $id ([dict get $row text]): $v"
    }
}
proc print_unmet {unmet released} {
    puts "UNMET LIST ([llength $unmet] binding filter rows not yet met)[expr {$released ? { - release exists: these FAIL} : {}}]:"
    foreach u $unmet { puts "  - $u" }
}

if {$opt(-unmet-only)} {
    print_stretch $filter $fres
    print_unmet $unmet $released
    exit [expr {$released && [llength $unmet] > 0}]
}

# --- sample_branch rows on each netlist source ------------------------------
set sb [load_yaml [file join $root spec sample_branch.yaml]]
# netlist sources: every row runs on `sources`; rows may add more (`also`)
set sources [dict get $sb sources]
foreach r [dict get $sb rows] {
    if {[dict exists $r also]} { foreach s [dict get $r also] { if {$s ni $sources} { lappend sources $s } } }
}
if {$opt(-source) ne ""} { set sources [list $opt(-source)] }
proc applies {row src base} {
    expr {$src in $base || ([dict exists $row also] && $src in [dict get $row also])}
}
set rows [dict get $sb rows]
if {$opt(-rows) ne ""} {
    set want [split $opt(-rows) ,]
    set keep {}
    foreach r $rows { if {[dict get $r id] in $want} { lappend keep $r } }
    if {[llength $keep] != [llength $want]} {
        puts stderr "check_spec: unknown row in -rows $opt(-rows)"; exit 2
    }
    set rows $keep
}
set fails 0
puts [format "%-34s %-10s %-12s %-20s %-24s %s" row source worst limit brief status]
foreach src $sources {
    set f $opt(-file)
    if {$f eq ""} { set f [file join $opt(-results) sample_branch.$src.json] }
    set res {}
    if {[file exists $f]} {
        set fh [open $f]; set lst [json::json2dict [read $fh]]; close $fh
        foreach e $lst { dict set res "[dict get $e param].[dict get $e result]" $e }
    }
    foreach row $rows {
        set id [dict get $row id]
        if {$opt(-rows) eq "" && ![applies $row $src [dict get $sb sources]]} continue
        if {![dict exists $res $id]} {
            set ok 0; set worst "missing"
        } else {
            lassign [judge $row [dict get $res $id values]] ok worst
            # a run that errored in CACE counts as a miss whatever values it left
            if {[dict exists $res $id error] && [dict get $res $id error] ni {false null ""}} {
                set ok 0; set worst "error"
            }
        }
        if {!$ok} { incr fails }
        puts [format "%-34s %-10s %-12s %-20s %-24s %s" $id $src [fmt $worst] \
            [limit_text $row] [dict get $row brief] [expr {$ok ? "PASS" : "FAIL"}]]
    }
}
puts ""
print_unmet $unmet $released
set bad [expr {$fails > 0 || ($released && [llength $unmet] > 0)}]
if {$opt(-expect-fail)} {
    puts [expr {$fails > 0 ? "expected miss: caught ($fails rows fail)" : "expected miss: NOT caught"}]
    exit [expr {$fails > 0 ? 0 : 1}]
}
puts [expr {$bad ? "spec check: FAIL ($fails rows miss)" : "spec check: PASS"}]
exit $bad
