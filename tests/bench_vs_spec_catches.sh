#!/usr/bin/env bash
# The bench-vs-spec comparison must see a difference: against a copy of a
# block's spec whose track window is 0.1 ns shorter than the decks ran (the
# delay block's plan: whose autozero falls 0.1 ns earlier), it fails.
#   bench_vs_spec_catches.sh BLOCK
cd "$(dirname "$0")/.." || exit 1
BLOCK=${1:?block}
BUILD=${BUILD:-build}
T=$BUILD/tests/bench_vs_spec_catches
mkdir -p "$T"
PY=$BUILD/venv/bin/python
# the key changed and what the comparison must then report
kc=$($PY - "$T/$BLOCK.yaml" "spec/$BLOCK.yaml" <<'PYEOF'
import sys, yaml
s = yaml.safe_load(open(sys.argv[2]))
tim = s["timing"]
if "t_track" in tim:
    tim["t_track"] -= 0.1
    print("t_track phi")
else:
    tim["t_bp"] += 0.1
    print("t_bp clock az off the plan")
yaml.safe_dump(s, open(sys.argv[1], "w"))
PYEOF
) || exit 2
read -r key what <<<"$kc"
# the copy sits beside a copy of the design file, which the comparison reads too
cp spec/interp_l2_design.yaml "$T/"
out=$($PY tests/bench_vs_spec.py "$T/$BLOCK.yaml" "$BUILD" schematic 2>&1); rc=$?
echo "$out" | grep -m 3 WRONG
if ((rc == 1)) && grep -q "WRONG .*$what" <<<"$out"; then
    echo "$key 0.1 ns off in spec/ is reported ($what)"; exit 0
fi
echo "NOT caught: rc $rc"; exit 1
