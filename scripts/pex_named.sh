#!/usr/bin/env bash
# Pex netlist with the schematic's device names (for benches that probe
# @m.x1.xcore.xm9... or call the block's subcircuits).
#   scripts/pex_named.sh BLOCK OUT [RUN_DIR]
# Extracts $LAYOUT_DIR/BLOCK.gds with magic exactly as CACE 2.x does for
# source pex (cace_regenerate.py regenerate_netlist: same commands, same
# order, so the parasitics are CACE's own), then scripts/pex_named.py names
# and merges the fingers and cuts the top-level subcircuits (see there).
# The schematic LVS netlist ($BUILD/netlist/schematic/BLOCK.spice, made here
# by make when missing or old; SCHEM_NETLIST overrides it) gives the port
# order (readspice, as CACE) and the names.
# Run folder: RUN_DIR, default $BUILD/pexnames/runs/BLOCK.<time>.<pid>; it
# keeps magic's raw netlist (BLOCK.flat.spice) and log.
# Exit 0 written; 1 extraction or naming failed; 2 usage; 3 nokit.
set -u
TOOL=pex_named RUNSUB=pexnames/runs
. "$(dirname "$0")/extract_setup.sh"
rm -f "$B.flat.spice"

# CACE's pex recipe, word for word (only the output path differs)
cat > extract.tcl <<TCL
$READ_TCL
extract path cace_extfiles
extract do unique
extract all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice -p cace_extfiles -o $RUN/$B.flat.spice
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$RC" < extract.tcl > extract.log 2>&1
if [ ! -s "$B.flat.spice" ]; then
    echo "pex_named: $B: extraction failed, see $RUN/extract.log" >&2; exit 1
fi
# the substrate node: magic gives it the name of the net it touches (vss
# through the p+ taps) or, when none, the magicrc's global ($SUB = VSUBS)
SUBNODE=$(sed -n 's/^substrate "\([^"]*\)".*/\1/p' "cace_extfiles/$B.ext" | head -1)
python3 "$ROOT/scripts/pex_named.py" --schem "$SCHEM" --ext "$RUN/$B.flat.spice" \
    --block "$B" --out "$OUT" ${SUBNODE:+--substrate "$SUBNODE"} || exit 1
echo "pex_named: run folder $RUN"
