#!/usr/bin/env bash
# Run the CACE characterisation of one block on one netlist source.
#   scripts/cace_run.sh BLOCK SOURCE MODE
#     BLOCK:  a name of mk/blocks.mk (cace/BLOCK.yaml, spec/BLOCK.yaml, xschem/)
#     SOURCE: schematic | pex | rcx | layout
#     MODE:   full | ci   (datasheet written by scripts/cace_datasheet.py)
# Environment (set by mk/cace.mk): BUILD, VENV, CACE_JOBS, PDK_ROOT, PDK, LAYOUT_DIR,
#   CACE_PARAMS (optional list of parameters to run, default all),
#   CACE_COND (optional PARAM.NAME=VALUE condition overrides, planted faults),
#   CORNER_REPORT (optional: the corner report to use).
# Everything generated goes below $BUILD: workspace $BUILD/cace/BLOCK/ws/<source>,
# runs $BUILD/cace/BLOCK/runs/<source>, export $BUILD/results/BLOCK.<source>.json.
# Exit: 0 = all rows pass; CACE's code (1 error, 2 spec fail, ...) or 1 from the export otherwise.
set -u
NAME=${1:?block}
SRC=${2:?source}
MODE=${3:-full}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
BUILD=${BUILD:-build}
case "$BUILD" in /*) ;; *) BUILD="$ROOT/$BUILD" ;; esac
VENV=${VENV:-$BUILD/venv}
case "$VENV" in /*) ;; *) VENV="$ROOT/$VENV" ;; esac
LAYOUT_DIR=${LAYOUT_DIR:-$BUILD/layout}
case "$LAYOUT_DIR" in /*) ;; *) LAYOUT_DIR="$ROOT/$LAYOUT_DIR" ;; esac
CACE_JOBS=${CACE_JOBS:-3}
export PDK=${PDK:-sky130A}
# no default kit path: without the kit this reports nokit
"$(dirname "$0")/with_kit.sh" true || exit 3
for f in "$ROOT/cace/$NAME.yaml" "$ROOT/spec/$NAME.yaml"; do
  [ -f "$f" ] || { echo "cace_run: block $NAME has no $f" >&2; exit 2; }
done
WS=$BUILD/cace/$NAME/ws/$SRC
RUNS=$BUILD/cace/$NAME/runs/$SRC
OUT=$BUILD/results/$NAME.$SRC.json

# fresh workspace copy (CACE writes netlists and testbench files next to its inputs)
rm -rf "$WS"
mkdir -p "$WS/cace/templates" "$RUNS" "$BUILD/results"
# XSCHEM_DIR: an alternative schematic dir (planted faults use one)
cp -r "${XSCHEM_DIR:-$ROOT/xschem}" "$WS/xschem"
cp -r "$ROOT/cace/templates/$NAME" "$WS/cace/templates/$NAME"
[ -d "$ROOT/cace/scripts" ] && cp -r "$ROOT/cace/scripts" "$WS/cace/"
# limits, operating point, timing and corners from spec/ (the one source),
# slowest/fastest from the measured corner report; the PVT includes are
# written into the workspace. Extracted sources also get the MiM strip
# overcount (magic/mim_strip_cap.tcl). CACE_COND: extra --cond overrides.
CORNERS=${CORNER_REPORT:-$BUILD/corners/report.json}
[ -f "$CORNERS" ] || "$VENV/bin/python" "$ROOT/scripts/corners.py" report "$ROOT/spec/corners.yaml" "$CORNERS" || exit 1
DSARGS=(--mode "$MODE" --source "$SRC" --spec "$ROOT/spec/$NAME.yaml" --corners "$CORNERS" --pvt-dir "$WS/cace/templates/$NAME/pvt")
if [ "$SRC" != schematic ]; then
  OVER=$BUILD/mimstrip/$NAME/mim_strip.json
  [ -f "$OVER" ] || BUILD=$BUILD LAYOUT_DIR=$LAYOUT_DIR "$ROOT/scripts/mim_strip.sh" "$NAME" || exit 1
  DSARGS+=(--overcount "$OVER" --layout-netlist "$LAYOUT_DIR/$NAME.spice")
fi
for c in ${CACE_COND:-}; do DSARGS+=(--cond "$c"); done
"$VENV/bin/python" "$ROOT/scripts/cace_datasheet.py" "$ROOT/cace/$NAME.yaml" "$WS/cace/$NAME.yaml" "${DSARGS[@]}" || exit 1
# layout for pex/rcx/layout: the workspace gds dir points at the layout build
ln -s "$LAYOUT_DIR" "$WS/gds"
if [ "$SRC" != schematic ] && [ ! -f "$LAYOUT_DIR/$NAME.gds" ] && [ ! -f "$LAYOUT_DIR/$NAME.gds.gz" ]; then
  echo "cace_run: no layout $LAYOUT_DIR/$NAME.gds (build the layout first)" >&2
fi
# pex with the schematic's device names (spec key pex_named: true; PEX_NAMED=1
# forces it): CACE skips its own extraction when netlist/pex/<block>.spice is
# newer than the layout, and this one comes from the same magic commands but
# with the benches' device names and the block's subcircuits (scripts/pex_named.sh).
# tcllib's yaml reads `true` as 1. rcx stays CACE's own extraction.
if [ "$SRC" = pex ]; then
  PN=${PEX_NAMED:-$(tclsh "$ROOT/scripts/spec_get.tcl" "$NAME" pex_named)}
  case "$PN" in
    1|true|yes)
      BUILD=$BUILD LAYOUT_DIR=$LAYOUT_DIR "$ROOT/scripts/pex_named.sh" "$NAME" "$WS/netlist/pex/$NAME.spice" || exit 1
      touch "$WS/netlist/pex/$NAME.spice" ;;
  esac
fi
# rcx with the supply nets' resistance left out (spec key rcx_lumped: the
# nets; scripts/rcx_lumped.sh says why), the same way: CACE then skips its own
if [ "$SRC" = rcx ] && [ -n "$(tclsh "$ROOT/scripts/spec_get.tcl" "$NAME" rcx_lumped)" ]; then
  BUILD=$BUILD LAYOUT_DIR=$LAYOUT_DIR "$ROOT/scripts/rcx_lumped.sh" "$NAME" "$WS/netlist/rcx/$NAME.spice" || exit 1
  touch "$WS/netlist/rcx/$NAME.spice"
fi

ARGS=("$WS/cace/$NAME.yaml" -s "$SRC" -j "$CACE_JOBS" --run-path "$RUNS" --no-progress-bar --no-plot --max-runs 5)
if [ -n "${CACE_PARAMS:-}" ]; then ARGS+=(-p $CACE_PARAMS); fi
T0=$(date +%s)
( cd "$WS" && "$VENV/bin/cace" "${ARGS[@]}" )
RC=$?
echo "cace_run: CACE ($NAME, $SRC, $MODE) exit $RC after $(( $(date +%s) - T0 )) s"
"$VENV/bin/python" "$ROOT/scripts/cace_export.py" "$WS/cace/$NAME.yaml" "$RUNS" "$OUT" --source "$SRC"
ERC=$?
if [ $RC -ne 0 ]; then exit $RC; fi
exit $ERC
