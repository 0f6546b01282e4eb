# tests/tests.sh -- the test list, sourced by tests/run.sh (run_test NAME CMD...).
# Every kit test goes through scripts/with_kit.sh, so without a kit it
# reports `nokit` (and counts as failed), never pass.
K=scripts/with_kit.sh
CELLS=$(make -s print-LAYOUT_CELLS 2>/dev/null)
[[ -n $CELLS ]] || { echo "tests: make print-LAYOUT_CELLS gave no cell list" >&2; CELLS=none; }

# the kit is there and known
run_test kit_present                $K true
# the pinned Python packages the project imports (build/venv)
run_test python_venv                make -s cace-venv
# the nokit path itself: every kit entry point says nokit without a kit
run_test nokit_reported             bash tests/nokit.sh
# the spec check's own logic on written cases (tests/cases/spec/)
run_test spec_check_logic           bash tests/spec_check_logic.sh
# every spec row as a gate: one least step past each limit fails, one inside passes
run_test spec_gates                 tclsh tests/spec_gates.tcl

# the Milestone 1 hand analysis: committed copy fresh, its figures checked independently,
# the binding limits against the brief
PY=$BUILD/venv/bin/python
run_test hand_analysis_fresh        $K bash tests/hand_analysis_fresh.sh
run_test hand_analysis_checks       $K $PY tests/hand_analysis_checks.py "$BUILD"
run_test filter_limits              python3 tests/filter_limits.py spec/filter.yaml

# generators: bad sizes, off-grid values, unknown options fail naming the parameter
run_test gen_bad_params             $K make -s layout-badparam
# GDS built by make: every primitive at its default and one other size, and the block
run_test layout_build               $K make -s layout
# the kit's corner files ranked by measurement (the benches' corner lists come from it)
run_test corner_report              $K make -s corners
# what extraction adds to one MiM unit for its own top-plate strip (Cs raw vs corrected)
run_test mim_strip_overcount        $K make -s mim-strip

for c in $CELLS; do
    run_test "drc_$c"               $K scripts/drc_klayout.sh "$BUILD/layout/$c.gds" "$BUILD/drc"
done
for c in $CELLS; do
    run_test "lvs_$c"               $K scripts/lvs_netgen.sh "$BUILD/layout/$c.gds" "$c" \
                                        "$BUILD/layout/$c.spice" "$BUILD/lvs"
done
BLOCKS=$(make -s print-BLOCKS 2>/dev/null)
for b in $(make -s print-LAID_OUT 2>/dev/null); do
    run_test "lvs_${b}_xschem"      $K make -s lvs-xschem-$b
done
# pex netlist with the schematic's device names and subcircuits (scripts/pex_named.sh):
# a hand-written hierarchical case and the blocks below; devices and m, C conserved,
# planted missing finger / unlabelled net / name collision / two-part match must fail
# (the laid-out blocks whose spec asks for it: pex_named: true)
PN_BLOCKS=$(for b in $(make -s print-LAID_OUT 2>/dev/null); do
    case "$(tclsh scripts/spec_get.tcl $b pex_named 2>/dev/null)" in 1|true|yes) echo $b ;; esac; done)
run_test pex_named                  $K $PY tests/pex_named_check.py "$BUILD" $PN_BLOCKS
# geometric sign-off: clock-bus shield coverage and guard rings (spec/layout_checks.yaml)
for c in $(make -s print-CHECK_CELLS 2>/dev/null); do
    run_test "layout_check_$c"      $K make -s check-$c
done
# the matching and ratio proofs' limits as gates (one least step past fails, inside passes)
run_test match_gates                $BUILD/venv/bin/python tests/match_gates.py
# matching proof of the MOS group primitives from their C-extracted netlists
for c in $(make -s print-MATCH_CELLS 2>/dev/null); do
    run_test "match_$c"             $K make -s match-$c
done

# benches (CACE, short form in CI) of every block on each netlist source its
# spec names (schematic; pex for laid-out blocks; rcx for the rows of rcx_params)
for b in $BLOCKS; do
    srcs="$(tclsh scripts/spec_get.tcl $b sources)"
    [[ -n $(tclsh scripts/spec_get.tcl $b rcx_params) ]] && srcs="$srcs rcx"
    for s in $srcs; do
        run_test "cace_${b}_$s"     $K make -s cace-$b-$s MODE=$MODE
        run_test "spec_${b}_$s"     tclsh scripts/check_spec.tcl -block $b -source $s -results "$BUILD/results"
    done
    # limits, corners, temperatures, supplies and clock timing the decks ran = spec/
    run_test "bench_vs_spec_$b"     $K $PY tests/bench_vs_spec.py spec/$b.yaml "$BUILD" $srcs
done
# ... and the comparison sees a 0.1 ns change of the track window
run_test bench_vs_spec_catches      $K bash tests/bench_vs_spec_catches.sh sample_branch
# the tool and model quirks of docs/FINDINGS.md are still there (their workarounds still needed)
run_test findings                   $K $PY tests/findings.py "$BUILD"
# the OTA's figures against independent estimates (gm ro, gm/C, slew + one pole,
# 8kT gamma/3gm, PSRR sign and trend, Pelgrom), and planted x2 / x0.5 / swapped cases caught
run_test ota_checks                 $K $PY tests/ota_checks.py "$BUILD" schematic
# ... and on the C-extracted layout (the same estimates from the pex operating points)
run_test ota_checks_pex             $K $PY tests/ota_checks.py "$BUILD" pex
# the datasheet's schematic / pex / rcx side by side: each worst recomputed from the
# results, the shift's sign, planted min-for-max and swapped-source cases caught
run_test ota_doc_check              $PY tests/ota_doc_check.py "$BUILD"
# ... and the delay block's datasheet the same way
run_test adb_doc_check              $PY tests/ota_doc_check.py "$BUILD" adb
# the OTA benches' Tian loop-gain probe against a loop of known gain (both modes)
run_test tian_probe                 $K python3 tests/tian_probe.py
# the delay block's schematic sizes (hold capacitors, switches and their dummies) = the design file
run_test adb_vs_design              $PY tests/adb_vs_design.py
# the delay block's figures against independent estimates (-(1+K_Q)/A, the ota's offset and
# current, the held pairs' polynomial, equipartition + the ota's hold noise), planted cases caught
run_test adb_checks                 $K $PY tests/adb_checks.py "$BUILD" schematic
run_test adb_checks_pex             $K $PY tests/adb_checks.py "$BUILD" pex
# the OTA's spec (operating point, hold network, load, clock plan, gain limits) = the design file
run_test ota_vs_design              $K $PY tests/ota_vs_design.py
# sample_branch's settling and Cs against closed forms from the kit models
run_test sample_branch_checks       $K $PY tests/sample_branch_checks.py "$BUILD" schematic pex rcx

# planted faults: each sign-off step must catch its fault (just past its limit
# where the limit is a rule); gate cases just inside a limit must pass
for f in tests/cases/faults/*.fault; do
    n=$(basename "$f" .fault)
    run_test "fault_$n"             $K tclsh scripts/plant_fault.tcl "$f"
done
for f in tests/cases/gates/*.fault; do
    n=$(basename "$f" .fault)
    run_test "gate_$n"              $K tclsh scripts/plant_fault.tcl "$f"
done

# what CI shows besides the verdicts: the corner ranking the benches use, the
# spec gate cases, and the measured table (every row on every netlist source)
echo
[[ -f $LOGS/corner_report.log ]] && sed -n '/^Corner report/,$p' "$LOGS/corner_report.log"
echo
[[ -f $LOGS/spec_gates.log ]] && { echo "Spec rows as gates (tests/spec_gates.tcl):"; cat "$LOGS/spec_gates.log"; }
echo
for b in $BLOCKS; do
    tclsh scripts/datasheet.tcl -block $b -results "$BUILD/results" -out "$BUILD/docs/$b.md" && cat "$BUILD/docs/$b.md"
done
