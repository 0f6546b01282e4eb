#!/usr/bin/env bash
# Without a kit ($PDK_ROOT unset, or pointing at no kit, or an unknown $PDK)
# every kit entry point must say `nokit` and not succeed.
cd "$(dirname "$0")/.." || exit 1
T=$(mktemp -d); trap 'rm -rf "$T"' EXIT
bad=0
check() {  # check LABEL ENV... -- CMD...
    local label=$1; shift
    local envs=(); while [[ $1 != -- ]]; do envs+=("$1"); shift; done; shift
    local out rc
    out=$(env "${envs[@]}" "$@" 2>&1); rc=$?
    if ((rc != 0)) && grep -q nokit <<<"$out"; then
        echo "ok    $label (rc $rc)"
    else
        echo "WRONG $label: rc $rc, output: $(tail -n 2 <<<"$out")"; bad=1
    fi
}
for how in "-u PDK_ROOT" "PDK_ROOT=$T/nokit" "PDK=nokit"; do
    read -r -a e <<<"$how"
    check "with_kit [$how]"      "${e[@]}" -- scripts/with_kit.sh true
    check "drc [$how]"           "${e[@]}" -- scripts/drc_klayout.sh tests/cases/none.gds "$T/drc"
    check "lvs [$how]"           "${e[@]}" -- scripts/lvs_netgen.sh tests/cases/none.gds x tests/cases/none.spice "$T/lvs"
    check "plant_fault [$how]"   "${e[@]}" -- tclsh scripts/plant_fault.tcl tests/cases/faults/drc_m1_space_past.fault
    check "make layout [$how]"   "${e[@]}" BUILD="$T/build" -- make -s layout
    check "make cace [$how]"     "${e[@]}" BUILD="$T/build" -- make -s cace-schematic MODE=ci
    check "make corners [$how]"  "${e[@]}" BUILD="$T/build" -- make -s corners
    check "corners.py [$how]"    "${e[@]}" -- python3 scripts/corners.py report spec/corners.yaml "$T/r.json"
    check "cace_run.sh [$how]"   "${e[@]}" BUILD="$T/build" -- scripts/cace_run.sh sample_branch schematic ci
    check "findings [$how]"      "${e[@]}" -- python3 tests/findings.py "$T/build"
    check "match_check [$how]"   "${e[@]}" -- python3 scripts/match_check.py diffpair tests/cases/none.gds x tests/cases/none.spice "$T/m"
    check "pex_named [$how]"     "${e[@]}" BUILD="$T/build" -- scripts/pex_named.sh sample_branch "$T/p.spice" "$T/pn"
    check "rcx_lumped [$how]"    "${e[@]}" BUILD="$T/build" -- scripts/rcx_lumped.sh ota "$T/r.spice" "$T/rl"
done
exit $bad
