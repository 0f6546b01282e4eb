# extract_setup.sh -- sourced by the extraction scripts (pex_named.sh,
# rcx_lumped.sh): their arguments BLOCK OUT [RUN_DIR], the paths, the kit.
#   TOOL=<name> RUNSUB=<folder under $BUILD>; . extract_setup.sh "$@"
# Sets B ROOT BUILD LAYOUT_DIR RC OUT GDS SCHEM RUN (absolute) and enters
# RUN. The schematic LVS netlist ($BUILD/netlist/schematic/B.spice, made by
# make when missing or old; SCHEM_NETLIST overrides it) gives the port order.
# Exits 2 on usage, 3 without the kit, 1 without a layout or schematic.
if [ $# -lt 2 ] || [ $# -gt 3 ]; then echo "usage: $0 BLOCK OUT [RUN_DIR]" >&2; exit 2; fi
B=$1
ROOT=$(cd "$(dirname "$0")/.." && pwd)
BUILD=${BUILD:-build}
case "$BUILD" in /*) ;; *) BUILD="$ROOT/$BUILD" ;; esac
LAYOUT_DIR=${LAYOUT_DIR:-$BUILD/layout}
case "$LAYOUT_DIR" in /*) ;; *) LAYOUT_DIR="$ROOT/$LAYOUT_DIR" ;; esac
PDK=${PDK:-sky130A}
"$ROOT/scripts/with_kit.sh" true || exit 3
RC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
OUT=$(realpath -m "$2")
GDS=$LAYOUT_DIR/$B.gds
[ -f "$GDS" ] || { echo "$TOOL: no layout $GDS" >&2; exit 1; }
SCHEM=${SCHEM_NETLIST:-}
if [ -z "$SCHEM" ]; then
    SCHEM=$BUILD/netlist/schematic/$B.spice
    make -s -C "$ROOT" BUILD="$BUILD" "$SCHEM" >/dev/null || { echo "$TOOL: no schematic netlist $SCHEM" >&2; exit 1; }
fi
SCHEM=$(realpath "$SCHEM") || exit 2
RUN=${3:-$BUILD/$RUNSUB/$B.$(date +%Y%m%d-%H%M%S).$$}
mkdir -p "$RUN" "$(dirname "$OUT")"
RUN=$(realpath "$RUN")
cd "$RUN" || exit 2
rm -rf cace_extfiles
# CACE 2.x's opening of every extraction (cace_regenerate.py
# regenerate_netlist): the layout, then the schematic's port order
READ_TCL="gds flatglob guard_ring_gen*
gds flatglob vias_gen*
gds flatglob via_stack*
gds read $GDS
load $B
readspice $SCHEM
load $B
select top cell
expand"
