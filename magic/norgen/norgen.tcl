# norgen: sky130 layout generators for the sampling branch.
# Source this file inside magic (sky130A tech loaded); it pulls in the rule
# table, helpers and one file per device.

set _norgen_dir [file dirname [file normalize [info script]]]
foreach _f {rules util guardring mosarray mosgroup nswitch diffpair mirror mimarray mimratio clkbus sample_branch ota adb} {
    source [file join $_norgen_dir $_f.tcl]
}
unset _f _norgen_dir

# Generate one cell: clear/create it, draw, save .mag/.gds and the netlist.
proc norgen::make_cell {dev name params outdir} {
    if {[info commands ::norgen::${dev}_draw] eq ""} {
        error "norgen: unknown cell type '$dev' ([join [lsort [lmap c [info commands ::norgen::*_draw] {string range [namespace tail $c] 0 end-5}]] { }])"
    }
    # validate before touching the layout database
    ${dev}_check $params
    file mkdir $outdir
    set outdir [file normalize $outdir]
    cd $outdir
    # start from an empty cell even if an old $name.mag is on disk
    file delete -force $name.mag
    magic::load $name -silent
    variable xform {1 0 0 0 1 0}
    variable labels_on 1
    set res [${dev}_draw $params]
    magic::select clear
    magic::save $name
    magic::gds write $name.gds
    write_netlist [file join $outdir $name.spice] $name [dict get $res pins] [dict get $res lines]
    return [file join $outdir $name]
}
