# tests/tests.sh -- the test list, sourced by tests/run.sh (run_test NAME CMD...).
# Every kit test goes through scripts/with_kit.sh, so without a kit it
# reports `nokit` (and counts as failed), never pass.
K=scripts/with_kit.sh
CELLS=$(make -s print-LAYOUT_CELLS 2>/dev/null)
[[ -n $CELLS ]] || CELLS="nswitch nswitch_w5l1 guardring guardring_30x20 mimarray mimarray_3x3 sample_branch"

# the kit is there and known
run_test kit_present                $K true
# the nokit path itself: every kit entry point says nokit without a kit
run_test nokit_reported             bash tests/nokit.sh
# the spec check's own logic on written cases (tests/cases/spec/)
run_test spec_check_logic           bash tests/spec_check_logic.sh

# generators: bad sizes, off-grid values, unknown options fail naming the parameter
run_test gen_bad_params             $K make -s layout-badparam
# GDS built by make: every primitive at its default and one other size, and the block
run_test layout_build               $K make -s layout

for c in $CELLS; do
    run_test "drc_$c"               $K scripts/drc_klayout.sh "$BUILD/layout/$c.gds" "$BUILD/drc"
done
for c in $CELLS; do
    run_test "lvs_$c"               $K scripts/lvs_netgen.sh "$BUILD/layout/$c.gds" "$c" \
                                        "$BUILD/layout/$c.spice" "$BUILD/lvs"
done
run_test lvs_sample_branch_xschem   $K make -s lvs-xschem

# benches (CACE, short form in CI) on the schematic and on the extracted netlist
run_test cace_schematic             $K make -s cace-schematic MODE=$MODE
run_test cace_pex                   $K make -s cace-pex MODE=$MODE
# R+C extraction: the rows whose step supports resistance (spec: rcx_params)
RCX_PARAMS=$(tclsh scripts/spec_get.tcl rcx_params)
run_test cace_rcx                   $K make -s cace-rcx MODE=$MODE CACE_PARAMS="$RCX_PARAMS"
run_test spec_sample_branch_schematic tclsh scripts/check_spec.tcl -source schematic -results "$BUILD/results"
run_test spec_sample_branch_pex       tclsh scripts/check_spec.tcl -source pex -results "$BUILD/results"
run_test spec_sample_branch_rcx       tclsh scripts/check_spec.tcl -source rcx -results "$BUILD/results"

# planted faults: each sign-off step must catch its fault
for f in tests/cases/faults/*.fault; do
    n=$(basename "$f" .fault)
    run_test "fault_$n"             $K tclsh scripts/plant_fault.tcl "$f"
done

# the measured table, every row on both netlist sources
echo
tclsh scripts/datasheet.tcl -results "$BUILD/results" -out "$BUILD/docs/sample_branch.md" && cat "$BUILD/docs/sample_branch.md"
