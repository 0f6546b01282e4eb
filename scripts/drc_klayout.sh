#!/usr/bin/env bash
# KLayout sign-off DRC with the kit's sky130A_mr.drc deck.
#   scripts/drc_klayout.sh GDS REPORT_DIR
# Prints "DRC <cell>: N errors" (+ per-rule counts when N>0).
# Exit 0 iff N==0; 2 on usage/tool error; 3 (prints "nokit") without the kit.
set -u
if [ $# -ne 2 ]; then echo "usage: $0 GDS REPORT_DIR" >&2; exit 2; fi
PDK=${PDK:-sky130A}
# no default kit path: without $PDK_ROOT the script reports nokit
"$(dirname "$0")/with_kit.sh" true || exit 3
DECK=$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc
if [ ! -f "$DECK" ]; then echo "nokit"; exit 3; fi
[ -f "$1" ] || { echo "DRC: no such GDS: $1" >&2; exit 2; }
gds=$(realpath "$1")
cell=$(basename "$gds" .gds)
mkdir -p "$2"
rep=$(realpath "$2")/$cell.lyrdb
log=$(realpath "$2")/$cell.drc.log
rm -f "$rep"
# thr: keep to 2 threads so several checks can share the machine.
klayout -b -r "$DECK" -rd input="$gds" -rd top_cell="$cell" -rd report="$rep" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr="${DRC_THREADS:-2}" >"$log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -f "$rep" ]; then
    echo "DRC $cell: klayout failed (rc=$rc), see $log"; exit 2
fi
# Each violation is one <item> in the lyrdb; its <category> names the rule.
python3 - "$rep" "$cell" <<'PY'
import sys, collections, xml.etree.ElementTree as ET
rep, cell = sys.argv[1], sys.argv[2]
items = ET.parse(rep).getroot().find('items')
cnt = collections.Counter()
for it in (items if items is not None else []):
    cnt[(it.findtext('category') or '?').strip("'")] += 1
n = sum(cnt.values())
print(f"DRC {cell}: {n} errors")
for rule, k in sorted(cnt.items()):
    print(f"  {rule}: {k}")
sys.exit(0 if n == 0 else 1)
PY
