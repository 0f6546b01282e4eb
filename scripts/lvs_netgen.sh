#!/usr/bin/env bash
# Magic extraction + netgen LVS.
#   scripts/lvs_netgen.sh GDS_OR_MAG CELL REF_SPICE REPORT_DIR
# Each call gets its own run folder REPORT_DIR/<cell>.<timestamp>.<pid>.
# netgen always exits 0, so the verdict is read from its report: PASS needs
# "Circuits match uniquely." and no "Property errors".
# Prints "LVS <cell>: match" / "LVS <cell>: MISMATCH (...)"; exit 0/1,
# 2 on usage/tool error, 3 (prints "nokit") without the kit.
set -u
if [ $# -ne 4 ]; then echo "usage: $0 GDS_OR_MAG CELL REF_SPICE REPORT_DIR" >&2; exit 2; fi
PDK=${PDK:-sky130A}
# no default kit path: without $PDK_ROOT the script reports nokit
"$(dirname "$0")/with_kit.sh" true || exit 3
RC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
SETUP=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
if [ ! -f "$RC" ] || [ ! -f "$SETUP" ]; then echo "nokit"; exit 3; fi
lay=$(realpath "$1") || exit 2
cell=$2
ref=$(realpath "$3") || exit 2
[ -f "$lay" ] && [ -f "$ref" ] || { echo "LVS $cell: missing input" >&2; exit 2; }
mkdir -p "$4"
run=$(realpath "$4")/$cell.$(date +%Y%m%d-%H%M%S).$$
mkdir -p "$run"
cd "$run" || exit 2

case "$lay" in
    *.gds|*.gds.gz) readcmd="gds read $lay" ;;
    *.mag) readcmd="addpath [file dirname $lay]" ;;
    *) echo "LVS $cell: layout must be .gds or .mag" >&2; exit 2 ;;
esac
cat > extract.tcl <<TCL
$readcmd
load $cell
select top cell
extract path $run
extract all
ext2spice lvs
ext2spice scale off
ext2spice -p $run -o $run/layout.spice
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$RC" extract.tcl >extract.log 2>&1
if [ ! -s layout.spice ]; then
    echo "LVS $cell: MISMATCH (extraction failed, see $run/extract.log)"; exit 1
fi
netgen -batch lvs "layout.spice $cell" "$ref $cell" "$SETUP" report.out -json \
    >netgen.log 2>&1
if [ ! -f report.out ]; then
    echo "LVS $cell: MISMATCH (netgen produced no report, see $run/netgen.log)"; exit 1
fi
if grep -q "Circuits match uniquely\." report.out netgen.log \
   && ! grep -q "Property errors" report.out netgen.log; then
    echo "LVS $cell: match"
    exit 0
fi
# A device-less cell (e.g. a bare guard ring) never gets "match uniquely":
# netgen only compares its pins.  Accept that case when the pins agree and
# neither netlist has a device line.
if grep -q "has no elements" report.out && grep -q "Cell pin lists are equivalent" report.out \
   && ! grep -qi '^[xmrcdq]' layout.spice && ! grep -qi '^[xmrcdq]' "$ref"; then
    echo "LVS $cell: match (no devices; pin lists equivalent)"
    exit 0
fi
why=$(grep -h -m3 -E "Netlists do not match|Property errors|Cell pin lists|mismatch|do not match|unique" report.out netgen.log \
      | tr -s ' \n' ' ' | cut -c1-200)
echo "LVS $cell: MISMATCH (${why:-see $run/report.out})"
exit 1
