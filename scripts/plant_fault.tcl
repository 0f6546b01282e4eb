#!/usr/bin/env tclsh
# plant_fault.tcl CASE -- build the view a gate case describes under
# $BUILD/faults/<case>/ and run the sign-off step it is aimed at.
# A planted fault (tests/cases/faults/, expect fail) passes this test only
# when the step reports it (DRC errors of the named rule, an LVS mismatch,
# or a spec row that misses); a gate case just inside a limit
# (tests/cases/gates/, expect pass) only when the step passes it.
# Exit 0 = as expected, 1 = not as expected, 2 = case error, 3 = nokit.
#
# Case files are Tcl dicts:
#   kind drc|lvs|layout|spec|match   expect fail (default) | pass
#   cell NAME             the layout cell or block the case is about (required)
#   edit {magic Tcl run on the loaded block; `label NAME` -> {layer x1 y1 x2 y2}}
#   rule NAME             (drc) the rule the deck must name
#   ref_subst {regexp replacement} (lvs) edit the reference netlist instead
#   note TEXT             printed with the verdict (a tolerance in force, say)
#   params {generator overrides}        (spec and layout faults drawn by the generator)
#   schematic_subst {regexp replacement} (spec faults in the xschem schematic;
#                         schematic_file F.sch: in a part of the block instead)
#   cond {PARAM.NAME=VALUE ...}          (spec faults in a bench condition)
#   source pex|schematic, cace_params {..}, rows {spec rows that must miss}
#   generator G, params {..}, check diffpair|mirror|mimratio  (match: the cell
#                         drawn with these parameters must fail its matching
#                         proof; intended {..}: the counts it is held to)
set root [file dirname [file dirname [file normalize [info script]]]]
set case [lindex $argv 0]
set name [file rootname [file tail $case]]
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set fc [open $case]; set spec [read $fc]; close $fc
# comments are for people; the rest is a dict
regsub -all -line {^\s*#.*$} $spec {} spec
set dir [file join $build faults $name]
file delete -force $dir
file mkdir $dir
if {![info exists env(PDK)]} { set env(PDK) sky130A }
if {[catch {exec $root/scripts/with_kit.sh true} msg]} { puts $msg; exit 3 }
set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).magicrc

# regsub on every line of file f (in place); error when nothing matches
proc subst_file {f re sub} {
    set fh [open $f]; set t [read $fh]; close $fh
    set n [regsub -all -line $re $t $sub t]
    if {$n == 0} { puts "fault: substitution {$re} matched nothing in $f"; exit 2 }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
}

# report the step's verdict against the case's expectation and exit
proc verdict {name step caught} {
    global expect
    if {$expect eq "pass"} {
        if {$caught} { puts "gate $name: NOT passed by $step (a case inside the limit must pass)"; exit 1 }
        puts "gate $name: passed by $step, as a case inside the limit must"; exit 0
    }
    if {!$caught} { puts "fault $name: NOT caught by $step"; exit 1 }
    puts "fault $name: caught by $step"; exit 0
}

proc run {args} {
    # run a command, echo its output, return its exit code
    return [run_capture _ {*}$args]
}
# the same, leaving the output in the caller's variable outvar
proc run_capture {outvar args} {
    upvar 1 $outvar out
    set rc [catch {exec {*}$args 2>@1} out opts]
    puts $out
    if {$rc} {
        set ec [lindex [dict get $opts -errorcode] 0]
        return [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
    }
    return 0
}

# draw cell NAME with generator GEN and parameters PARAMS into folder OUT
# (magic/gen_cell.tcl); a refusal is a case error
proc redraw {name gen cell params out} {
    global env magicrc root
    set env(NORGEN_CELL) $gen; set env(NORGEN_NAME) $cell
    set env(NORGEN_PARAMS) $params; set env(NORGEN_OUT) $out
    file mkdir $out
    if {[run sh -c "magic -dnull -noconsole -rcfile $magicrc $root/magic/gen_cell.tcl </dev/null"]} {
        puts "fault $name: generator refused the parameters"; exit 2
    }
}

set kind [dict get $spec kind]
# the layout cell the case is about (a name in the cell list of mk/layout.mk)
if {![dict exists $spec cell]} { puts "fault $name: the case names no cell"; exit 2 }
set cell [dict get $spec cell]
set expect [expr {[dict exists $spec expect] ? [dict get $spec expect] : "fail"}]
if {$expect ni {pass fail}} { puts "fault $name: expect must be pass or fail"; exit 2 }
puts "case $name ($kind, expect $expect)"
switch $kind {
    drc - lvs - layout {
        # start from the signed-off layout, apply the edit, write GDS
        set gds [file join $build layout $cell.gds]
        set ref [file join $build layout $cell.spice]
        if {[dict exists $spec edit]} {
            file copy [file join $build layout $cell.mag] $dir
            set ms [open [file join $dir edit.tcl] w]
            puts $ms "load $cell"
            puts $ms {
proc label {name} {
    # layer and box of the label NAME, read from the cell's .mag file
    global cellfile
    set fh [open $cellfile]; set t [read $fh]; close $fh
    foreach line [split $t \n] {
        if {[regexp {^[rf]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $line -> l x1 y1 x2 y2 n] && $n eq $name} {
            return [list $l $x1 $y1 $x2 $y2]
        }
    }
    error "fault: no label $name"
}}
            puts $ms "set cellfile [file join $dir $cell.mag]"
            puts $ms "snap internal"
            puts $ms [dict get $spec edit]
            puts $ms "select top cell\nsave $cell\ngds write [file join $dir $cell.gds]\nquit -noprompt"
            close $ms
            if {[run sh -c "cd $dir && magic -dnull -noconsole -rcfile $magicrc edit.tcl </dev/null"]} {
                puts "fault $name: could not plant the fault"; exit 2
            }
            set gds [file join $dir $cell.gds]
        }
        if {[dict exists $spec params]} {
            # the cell redrawn by its generator with the case's parameters
            redraw $name $cell $cell [dict get $spec params] $dir/layout
            set gds [file join $dir layout $cell.gds]
            set ref [file join $dir layout $cell.spice]
        }
        if {[dict exists $spec ref_subst]} {
            # the layout stays as signed off; the reference netlist is edited
            file copy $ref [file join $dir ref.spice]
            set ref [file join $dir ref.spice]
            subst_file $ref {*}[dict get $spec ref_subst]
        }
        if {$kind eq "layout"} {
            # the geometric check, with the signed-off cell's description
            set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
            set rc [run_capture out $py $root/scripts/layout_check.py $gds $cell]
        } elseif {$kind eq "drc"} {
            set rc [run_capture out $root/scripts/drc_klayout.sh $gds [file join $dir drc]]
            if {$rc == 1 && [dict exists $spec rule]} {
                # the deck must name the rule the case is aimed at
                set r [dict get $spec rule]
                set found 0
                foreach line [split $out \n] { if {[string match "  $r: *" $line]} { set found 1 } }
                if {!$found} {
                    puts "fault $name: DRC failed, but not on rule $r"; exit 1
                }
                puts "rule $r reported"
            }
        } else {
            set rc [run_capture out $root/scripts/lvs_netgen.sh $gds $cell $ref [file join $dir lvs]]
        }
        if {$rc == 3} { exit 3 }
        if {$rc == 2} { puts "fault $name: $kind could not run"; exit 2 }
        if {[dict exists $spec note]} { puts [dict get $spec note] }
        verdict $name $kind [expr {$rc != 0}]
    }
    spec {
        set src [dict get $spec source]
        set env(CACE_PARAMS) [dict get $spec cace_params]
        if {[dict exists $spec params]} {
            # redraw the block with the mis-sized parameter
            redraw $name $cell $cell [dict get $spec params] $dir/layout
            set env(LAYOUT_DIR) $dir/layout
        }
        if {[dict exists $spec schematic_subst]} {
            file copy [file join $root xschem] $dir/xschem
            # the block's own schematic, or one of its parts (schematic_file)
            set sf [expr {[dict exists $spec schematic_file] ? [dict get $spec schematic_file] : "$cell.sch"}]
            subst_file $dir/xschem/$sf {*}[dict get $spec schematic_subst]
            set env(XSCHEM_DIR) $dir/xschem
        }
        set env(CACE_COND) [expr {[dict exists $spec cond] ? [dict get $spec cond] : ""}]
        set env(BUILD) $dir/build
        file mkdir $dir/build
        # the corner ranking is the main build's (the kit does not change with the fault)
        set env(CORNER_REPORT) [file join $build corners report.json]
        # the venv is shared with the main build
        set env(VENV) [file join $build venv]
        run $root/scripts/cace_run.sh $cell $src ci
        set res [file join $dir build results $cell.$src.json]
        # a fault counts as caught only by measured values past a limit, never
        # by a bench that did not run (missing or errored rows are a case error)
        package require json
        set got {}
        if {[file exists $res]} {
            set fh [open $res]; set lst [json::json2dict [read $fh]]; close $fh
            foreach e $lst { dict set got "[dict get $e param].[dict get $e result]" $e }
        }
        foreach r [dict get $spec rows] {
            set ok [dict exists $got $r]
            if {$ok} {
                set e [dict get $got $r]
                set vals [dict get $e values]
                set ok [expr {[llength $vals] > 0 && [dict get $e error] in {null ""}}]
                foreach v $vals { if {![string is double -strict $v]} { set ok 0 } }
            }
            if {!$ok} { puts "fault $name: row $r has no measured values (the bench did not run)"; exit 2 }
        }
        set rc [run tclsh $root/scripts/check_spec.tcl -block $cell -source $src -file $res \
            -rows [join [dict get $spec rows] ,]]
        if {$rc > 1} { puts "fault $name: the spec check could not run"; exit 2 }
        verdict $name "the spec check" [expr {$rc == 1}]
    }
    match {
        # draw the cell with the case's parameters, then run its matching proof
        redraw $name [dict get $spec generator] $cell [dict get $spec params] $dir/layout
        set py [file join $build venv bin python]
        set extra {}
        if {[dict exists $spec intended]} { set extra [list --intended [dict get $spec intended]] }
        set rc [run $py $root/scripts/match_check.py [dict get $spec check] $dir/layout/$cell.gds $cell \
            $dir/layout/$cell.spice $dir/match --params [dict get $spec params] {*}$extra]
        if {$rc == 3} { exit 3 }
        if {$rc == 2} { puts "fault $name: the matching proof could not run"; exit 2 }
        verdict $name "the matching proof" [expr {$rc == 1}]
    }
    default { puts "fault $name: unknown kind $kind"; exit 2 }
}
