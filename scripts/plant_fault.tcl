#!/usr/bin/env tclsh
# plant_fault.tcl CASE -- build the faulty view a fault case describes under
# $BUILD/faults/<case>/ and run the sign-off step that must catch it.
# Exit 0 only when the step reports the fault (DRC errors, LVS mismatch, or a
# spec row that misses); exit 1 when the fault slips through; 3 = nokit.
#
# Case files (tests/cases/faults/*.fault) are Tcl dicts:
#   kind drc|lvs|spec
#   edit {magic Tcl run on the loaded block; `label NAME` -> {layer x1 y1 x2 y2}}
#   params {generator overrides}        (spec faults drawn by the generator)
#   schematic_subst {regexp replacement} (spec faults in the xschem schematic)
#   source pex|schematic, cace_params {..}, rows {spec rows that must miss}
set root [file dirname [file dirname [file normalize [info script]]]]
set case [lindex $argv 0]
set name [file rootname [file tail $case]]
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set fc [open $case]; set spec [read $fc]; close $fc
# comments are for people; the rest is a dict
regsub -all -line {^\s*#.*$} $spec {} spec
set cell sample_branch
set dir [file join $build faults $name]
file delete -force $dir
file mkdir $dir
if {![info exists env(PDK)]} { set env(PDK) sky130A }
if {[catch {exec $root/scripts/with_kit.sh true} msg]} { puts $msg; exit 3 }
set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).magicrc

proc run {args} {
    # run a command, echo its output, return its exit code
    set rc [catch {exec {*}$args 2>@1} out opts]
    puts $out
    if {$rc} {
        set ec [lindex [dict get $opts -errorcode] 0]
        return [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
    }
    return 0
}

set kind [dict get $spec kind]
puts "fault $name ($kind)"
switch $kind {
    drc - lvs {
        # start from the signed-off layout, apply the edit, write GDS
        foreach f [glob -directory [file join $build layout] $cell.mag] { file copy $f $dir }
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
        if {$kind eq "drc"} {
            set rc [run $root/scripts/drc_klayout.sh [file join $dir $cell.gds] [file join $dir drc]]
        } else {
            set rc [run $root/scripts/lvs_netgen.sh [file join $dir $cell.gds] $cell \
                [file join $build layout $cell.spice] [file join $dir lvs]]
        }
        if {$rc == 3} { exit 3 }
        if {$rc == 0} { puts "fault $name: NOT caught by $kind"; exit 1 }
        puts "fault $name: caught by $kind"
        exit 0
    }
    spec {
        set src [dict get $spec source]
        set env(CACE_PARAMS) [dict get $spec cace_params]
        if {[dict exists $spec params]} {
            # redraw the block with the mis-sized parameter
            set env(NORGEN_CELL) $cell; set env(NORGEN_NAME) $cell
            set env(NORGEN_PARAMS) [dict get $spec params]; set env(NORGEN_OUT) $dir/layout
            file mkdir $dir/layout
            if {[run sh -c "magic -dnull -noconsole -rcfile $magicrc $root/magic/gen_cell.tcl </dev/null"]} {
                puts "fault $name: generator refused the parameters"; exit 2
            }
            set env(LAYOUT_DIR) $dir/layout
        }
        if {[dict exists $spec schematic_subst]} {
            file copy [file join $root xschem] $dir/xschem
            set f $dir/xschem/$cell.sch
            set fh [open $f]; set t [read $fh]; close $fh
            lassign [dict get $spec schematic_subst] re sub
            set n [regsub -all -line $re $t $sub t]
            if {$n == 0} { puts "fault $name: substitution matched nothing"; exit 2 }
            set fh [open $f w]; puts -nonewline $fh $t; close $fh
            set env(XSCHEM_DIR) $dir/xschem
        }
        set env(BUILD) $dir/build
        file mkdir $dir/build
        # the venv is shared with the main build
        set env(VENV) [file join $build venv]
        run $root/scripts/cace_run.sh $src ci
        set res [file join $dir build results $cell.$src.json]
        set rc [run tclsh $root/scripts/check_spec.tcl -source $src -file $res \
            -rows [join [dict get $spec rows] ,] -expect-fail]
        if {$rc == 0} { puts "fault $name: caught by the spec check"; exit 0 }
        puts "fault $name: NOT caught by the spec check"
        exit 1
    }
    default { puts "fault $name: unknown kind $kind"; exit 2 }
}
