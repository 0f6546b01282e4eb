# Batch driver: generate one norgen cell.
#   NORGEN_CELL   nswitch | guardring | mimarray | sample_branch
#   NORGEN_PARAMS Tcl dict overriding the defaults (may be empty)
#   NORGEN_NAME   output cell name (default: NORGEN_CELL)
#   NORGEN_OUT    output directory (default: build/layout)
# Writes NAME.mag, NAME.gds, NAME.spice; exits 1 with the error on stderr.
proc _norgen_env {k d} {
    if {[info exists ::env($k)] && $::env($k) ne ""} { return $::env($k) }
    return $d
}
set _rc [catch {
    source [file join [file dirname [file normalize [info script]]] norgen norgen.tcl]
    set cell [_norgen_env NORGEN_CELL ""]
    if {$cell eq ""} { error "gen_cell: NORGEN_CELL is not set" }
    set name [_norgen_env NORGEN_NAME $cell]
    set out  [_norgen_env NORGEN_OUT build/layout]
    set base [norgen::make_cell $cell $name [_norgen_env NORGEN_PARAMS {}] $out]
    puts stdout "gen_cell: wrote $base.{mag,gds,spice}"
} _msg]
if {$_rc} {
    puts stderr "ERROR: $_msg"
    if {[info exists ::env(NORGEN_DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}
quit -noprompt
