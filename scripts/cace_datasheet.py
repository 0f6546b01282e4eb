#!/usr/bin/env python3
"""Write the CACE datasheet that a run uses, from the committed one and spec/.

usage: cace_datasheet.py SRC.yaml OUT.yaml --mode ci|full --spec SPEC.yaml
                         --corners REPORT.json --pvt-dir DIR
                         [--overcount MIM_STRIP.json --layout-netlist CELL.spice]
                         [--cond PARAM.NAME=VALUE ...] [--source SRC]

spec/ is the one source. From it this script fills
  - every result's limits (a number in the committed datasheet is an error);
  - the operating point and clock timing (spec `operating`, `timing`, ns -> s);
  - each bench's corners for the form (spec `benches`: PVT points, clock
    levels, sample counts), with `slowest`/`fastest` taken from the measured
    corner report (scripts/corners.py), and writes the PVT include of every
    point used into --pvt-dir;
  - c_over_<net>: with --overcount, the units of the layout netlist whose top
    plate is <net> times the one-unit MiM strip overcount (0 without).
  - each spec `nodes` entry: the name of a net inside the block for the
    netlist --source (schematic, pex, rcx);
--cond overrides one condition of one parameter (planted faults use it).
"""
import argparse
import json
import os
import re
import sys

import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corners  # noqa: E402

NS = 1e-9
CORNERS_SPEC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec", "corners.yaml")


def fail(msg):
    sys.exit(f"cace_datasheet: {msg}")


def apply_limits(ds, spec):
    rows = {r["id"]: r for r in spec["rows"]}
    used = set()
    for pname, p in ds["parameters"].items():
        for rname, r in (p.get("spec") or {}).items():
            rid = f"{pname}.{rname}"
            for side in ("minimum", "maximum"):
                v = (r.get(side) or {}).get("value", "any")
                if v != "any":
                    fail(f"{rid}: CACE datasheet holds its own {side} {v}; limits live in spec/")
            if rid not in rows:
                continue
            row = rows[rid]
            used.add(rid)
            if row.get("unit") != r.get("unit"):
                fail(f"{rid}: unit {r.get('unit')} in CACE, {row.get('unit')} in spec/")
            for key, side in (("min", "minimum"), ("max", "maximum")):
                if key in row:
                    r[side] = {"value": row[key], "fail": True}
    missing = set(rows) - used
    if missing:
        fail(f"spec rows with no CACE result: {sorted(missing)}")


def set_typical(conds, name, value):
    if name not in conds:
        fail(f"condition {name} is filled from spec/ but the datasheet does not declare it")
    if "typical" in conds[name]:
        fail(f"condition {name} holds its own value {conds[name]['typical']}; it comes from spec/")
    conds[name]["typical"] = value


def apply_operating(ds, spec):
    """every key of spec `operating` and `timing` (ns -> s); the level (spec
    `level`, default vh: the clock high level, or the supply) at the middle
    of the shared levels; the typical PVT point"""
    dc = ds["default_conditions"]
    for k, v in spec["operating"].items():
        set_typical(dc, k, v)
    tim = spec["timing"]
    if tim.get("unit") != "ns":
        fail("spec timing must be given in ns")
    for k, v in tim.items():
        if k == "unit":
            continue
        set_typical(dc, k, float(f"{float(v) * NS:.6g}"))
    vh = yaml.safe_load(open(CORNERS_SPEC))["corners"]["vh"]
    set_typical(dc, spec.get("level", "vh"), vh[len(vh) // 2])
    set_typical(dc, "pvt", corners.pvt_name("tt", "nn", 27))


def apply_nodes(ds, spec, source):
    """spec `nodes`: a bench's name for a net inside the block, per netlist
    source (the schematic keeps the block's hierarchy, x1.x1.vcmfb; the
    extracted netlists are flat, x1.vcmfb)"""
    for k, per in (spec.get("nodes") or {}).items():
        if source not in per:
            fail(f"spec nodes.{k} names no net for source {source}")
        set_typical(ds["default_conditions"], k, per[source])


def apply_corners(ds, spec, form, rep):
    used = set()
    for pname, p in ds["parameters"].items():
        if pname not in spec["benches"]:
            fail(f"parameter {pname} has no bench plan in spec/ (benches)")
        pvts, vhs, extra = corners.bench_plan(spec, pname, form, rep)
        cond = p.setdefault("conditions", {})
        if cond:
            fail(f"{pname}: the committed datasheet sets conditions {sorted(cond)}; they come from spec/")
        cond["pvt"] = {"enumerate": pvts}
        cond[spec.get("level", "vh")] = {"unit": "V", "enumerate": vhs}
        for k, v in extra.items():
            if k == "samples":
                cond["iterations"] = {"enumerate": list(range(1, int(v) + 1))}
            elif k == "nsamp":
                cond["nsamp"] = {"display": "Held samples, transient noise", "typical": int(v)}
            else:
                fail(f"benches.{pname}.{form}: unknown key {k}")
        used.update(pvts)
    used.add(ds["default_conditions"]["pvt"]["typical"])
    return sorted(used)


def mim_units(netlist, net):
    """MiM units whose first terminal (top plate) is `net` in a generator netlist"""
    n = 0
    for line in open(netlist):
        f = line.split()
        if len(f) > 3 and f[0][0] in "Xx" and "cap_mim_m3" in f[3] and f[1] == net:
            mult = re.search(r"\bm=(\d+)", line)
            n += int(mult.group(1)) if mult else 1
    return n


def apply_overcount(ds, overcount, netlist):
    dc = ds["default_conditions"]
    per_unit = 0.0
    if overcount:
        per_unit = json.load(open(overcount))["overcount_F"]
    for name in [k for k in dc if k.startswith("c_over_")]:
        n = mim_units(netlist, name[len("c_over_"):]) if overcount else 0
        if overcount and n == 0:
            fail(f"{name}: no MiM unit on net {name[7:]} in {netlist}")
        set_typical(dc, name, n * per_unit)


def apply_overrides(ds, conds):
    for c in conds:
        m = re.fullmatch(r"(\w+)\.(\w+)=(\S+)", c)
        if not m:
            fail(f"--cond {c}: want PARAM.NAME=VALUE")
        pname, name, value = m.groups()
        if pname not in ds["parameters"]:
            fail(f"--cond {c}: no parameter {pname}")
        cond = ds["parameters"][pname]["conditions"]
        if name not in ds["default_conditions"] and name not in cond:
            fail(f"--cond {c}: no condition {name}")
        cond[name] = dict(cond.get(name, {}), typical=float(value))
        cond[name].pop("enumerate", None)


def check_filled(ds):
    for k, v in ds["default_conditions"].items():
        if "typical" not in v and "enumerate" not in v:
            fail(f"condition {k} has no value after filling from spec/")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("src")
    ap.add_argument("out")
    ap.add_argument("--mode", choices=["ci", "full"], default="full")
    ap.add_argument("--spec", required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--pvt-dir", required=True)
    ap.add_argument("--overcount")
    ap.add_argument("--layout-netlist")
    ap.add_argument("--cond", action="append", default=[])
    ap.add_argument("--source", default="schematic")
    a = ap.parse_args()
    ds = yaml.safe_load(open(a.src))
    spec = yaml.safe_load(open(a.spec))
    rep = corners.load_report(a.corners)
    apply_limits(ds, spec)
    apply_operating(ds, spec)
    apply_nodes(ds, spec, a.source)
    used = apply_corners(ds, spec, a.mode, rep)
    if a.overcount and not a.layout_netlist:
        fail("--overcount needs --layout-netlist")
    apply_overcount(ds, a.overcount, a.layout_netlist)
    apply_overrides(ds, a.cond)
    check_filled(ds)
    corners.write_pvt(a.pvt_dir, used)
    if a.mode == "ci":
        ds["description"] = ds.get("description", "") + " [CI form]"
    with open(a.out, "w") as f:
        f.write(f"# GENERATED by scripts/cace_datasheet.py ({a.mode}) from {a.src} and {a.spec}\n")
        yaml.safe_dump(ds, f, sort_keys=False, default_flow_style=None, width=120)


if __name__ == "__main__":
    main()
