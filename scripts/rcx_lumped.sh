#!/usr/bin/env bash
# R+C netlist with the supply nets' resistance left out.
#   scripts/rcx_lumped.sh BLOCK OUT [RUN_DIR]
# CACE 2.x's rcx recipe (cace_regenerate.py regenerate_netlist: flatten,
# extract do resistance, ext2spice extresist on, cthresh 0.01), word for word,
# plus `extresist ignore NET` for every net of the spec key rcx_lumped
# (spec/BLOCK.yaml). Why: a block of ringed MOS groups has its supplies on
# guard rings contacted every 0.34 um; their resistor meshes (the OTA: 14,300
# of its 14,900 resistors, on vdd and vss) carry DC only in the benches
# (ideal supplies at the pins) and drop under 1.5 mV (rules.tcl, ota_rail_w),
# yet make a settling transient take over 5 min a corner instead of 45 s.
# Their capacitance stays; every other net keeps its resistance.
# Run folder: RUN_DIR, default $BUILD/rcx/runs/BLOCK.<time>.<pid>.
# Exit 0 written; 1 extraction failed; 2 usage; 3 nokit.
set -u
TOOL=rcx_lumped RUNSUB=rcx/runs
. "$(dirname "$0")/extract_setup.sh"
NETS=$(tclsh "$ROOT/scripts/spec_get.tcl" "$B" rcx_lumped)
IGN=""
for n in $NETS; do IGN="${IGN}extresist ignore $n
"; done
cat > extract.tcl <<TCL
$READ_TCL
flatten ${B}_flat
load ${B}_flat
select top cell
cellname delete $B
cellname rename ${B}_flat $B
extract path cace_extfiles
extract do unique
extract do resistance
${IGN}extract all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist on
ext2spice -p cace_extfiles -o $OUT
quit -noprompt
TCL
rm -f "$OUT"
magic -dnull -noconsole -rcfile "$RC" < extract.tcl > extract.log 2>&1
if [ ! -s "$OUT" ]; then
    echo "rcx_lumped: $B: extraction failed, see $RUN/extract.log" >&2; exit 1
fi
echo "rcx_lumped: $B: $(grep -c '^R' "$OUT") resistors, $(grep -c '^C' "$OUT") capacitors, resistance of $NETS left out -> $OUT"
