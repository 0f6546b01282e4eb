#!/usr/bin/env python3
"""The side-by-side table of a block's generated datasheet (docs/<block>.md,
scripts/doc/<block>.py through scripts/doc/sheet.py) against the exported
results, recomputed here straight from the JSON.

usage: tests/ota_doc_check.py BUILD [BLOCK]   (BLOCK: ota when not given)

For every spec row and every netlist source (schematic, pex, rcx):
  - the source the row runs on (spec `sources`, or the row's `also`) has a
    record; one it does not run on is `n/a`; no row is dropped;
  - the worst is min(values) for a min limit, max(values) for a max limit,
    the nearer side of the two for a range (runs without a number left
    out); no number at all, or no results file: `not run`;
  - the reported corner is a run with that value;
  - the shift is extracted minus schematic (absolute and in % of the
    schematic's |worst|), only where both ran.
Then the check itself is shown to catch: a worst that takes the minimum of
a max-limited row (and the smaller side of a range), the schematic and pex
results swapped, and the shift taken the wrong way round (schematic minus
extracted); and a missing source shows as `not run` without a crash.
Planted on written results (always) and on BUILD's own where they allow.
Exit 0 when all hold, 1 otherwise.
"""
import copy
import importlib.util
import json
import math
import os
import sys
import tempfile

import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("schematic", "pex", "rcx")


def load_sheet(block):
    """the shared datasheet module, as the block's script imports it (the
    script loaded too: it must import, and table through the shared code)"""
    sp = importlib.util.spec_from_file_location(f"{block}_doc", os.path.join(ROOT, "scripts", "doc", f"{block}.py"))
    m = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(m)
    sheet = sys.modules["sheet"]
    if m.side_by_side is not sheet.side_by_side:
        sys.exit(f"scripts/doc/{block}.py tables with its own side_by_side, not scripts/doc/sheet.py's")
    return sheet


def raw_results(build, block, src):
    """{id: entry} read here, not through the datasheet's reader; None when no file"""
    f = os.path.join(build, "results", f"{block}.{src}.json")
    if not os.path.isfile(f):
        return None
    return {f"{e['param']}.{e['result']}": e for e in json.load(open(f))}


def expected_worst(row, values):
    """the set of acceptable worst values (two on an exact tie of a range), or None"""
    nums = [v for v in values or [] if isinstance(v, (int, float)) and math.isfinite(v)]
    if not nums:
        return None
    lo, hi = min(nums), max(nums)
    if "min" in row and "max" in row:
        dlo, dhi = lo - float(row["min"]), float(row["max"]) - hi
        return {lo} if dlo < dhi else {hi} if dhi < dlo else {lo, hi}
    if "min" in row:
        return {lo}
    if "max" in row:
        return {hi}
    return set(nums)  # no limit: nothing to hold it to


def runs_on(spec, row, src):
    return src in spec["sources"] or src in (row.get("also") or [])


def close(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def check(spec, raw, sbs):
    """[(kind, message)] of every way sbs differs from the recomputation"""
    errs = []
    ids = [r["id"] for r in spec["rows"]]
    got = [rec.get("id") for rec in sbs]
    if got != ids:
        errs.append(("rows", f"rows {got} != spec rows {ids} (dropped, added or reordered)"))
    byid = {rec.get("id"): rec for rec in sbs}
    for r in spec["rows"]:
        rec = byid.get(r["id"])
        if rec is None:
            continue
        want = {}
        for s in SOURCES:
            x = rec.get("src", {}).get(s)
            if x is None:
                errs.append(("rows", f"{r['id']} {s}: no record"))
                continue
            if not runs_on(spec, r, s):
                want[s] = None
                if x["status"] != "n/a":
                    errs.append(("status", f"{r['id']} {s}: status {x['status']}, the row does not run on {s} (n/a)"))
                continue
            e = (raw.get(s) or {}).get(r["id"])
            w = expected_worst(r, e["values"]) if e else None
            want[s] = w
            if w is None:
                if x["status"] != "not run":
                    errs.append(("status", f"{r['id']} {s}: status {x['status']}, no result in the JSON (not run)"))
                continue
            if x["status"] != "ok":
                errs.append(("status", f"{r['id']} {s}: status {x['status']}, the JSON has values"))
                continue
            if x["worst"] not in w:
                kind = "min" if "min" in r else ""
                kind += "max" if "max" in r else ""
                errs.append(("worst", f"{r['id']} {s}: worst {x['worst']!r}, the JSON gives {sorted(w)} ({kind} limit)"))
            i = x.get("index")
            if not isinstance(i, int) or not 0 <= i < len(e["values"]) or e["values"][i] != x["worst"]:
                errs.append(("corner", f"{r['id']} {s}: the reported run {i} does not hold the worst {x['worst']!r}"))
            else:
                c = (e.get("conditions") or [{}])[i] if i < len(e.get("conditions") or []) else {}
                if str(c.get("pvt")) not in x.get("corner", ""):
                    errs.append(("corner", f"{r['id']} {s}: corner {x.get('corner')!r} is not run {i}'s {c.get('pvt')}"))
        for s in SOURCES[1:]:
            a, b = want.get("schematic"), want.get(s)
            z = rec.get("shift", {}).get(s)
            if a is None or b is None:
                if z is not None:
                    errs.append(("shift", f"{r['id']} {s}: a shift without both sources run"))
                continue
            if len(a) > 1 or len(b) > 1:
                continue  # a tie of a range: either side is the worst
            d = next(iter(b)) - next(iter(a))
            base = next(iter(a))
            if z is None:
                errs.append(("shift", f"{r['id']} {s}: no shift, both sources ran"))
                continue
            if not close(z["abs"], d):
                errs.append(("shift", f"{r['id']} {s}: shift {z['abs']:+.6g}, {s} - schematic = {d:+.6g}"
                             + (" (sign reversed)" if close(z["abs"], -d) and d != 0 else "")))
            if base != 0 and (z["pct"] is None or not close(z["pct"], 100 * d / abs(base))):
                errs.append(("shift", f"{r['id']} {s}: shift {z['pct']}%, expected {100 * d / abs(base):+.6g}%"))
    return errs


# written results: a min row, a max row, a range whose max side is nearer,
# one rcx row; pex lower than schematic on every row, so a reversed shift shows
def written():
    spec = {"sources": ["schematic", "pex"], "rows": [
        {"id": "a.gain", "min": 60, "unit": "dB", "also": ["rcx"]},
        {"id": "a.settle", "max": 100, "unit": "ns"},
        {"id": "a.ratio", "min": 10, "max": 20},
        {"id": "a.cm", "max": 30, "unit": "mV"}]}

    def entry(rid, vals):
        p, r = rid.split(".")
        pvts = ["tt_nn_27", "ss_hh_125", "ff_ll_m40", "ss_ll_125"]
        return {"param": p, "result": r, "values": vals, "pass": True, "run": "RUN_X",
                "conditions": [{"pvt": pvts[k % 4], "vdd": "3.0" if k < 4 else "3.6"} for k in range(len(vals))]}

    sch = {"a.gain": entry("a.gain", [72.0, 70.0, 74.0]), "a.settle": entry("a.settle", [50.0, 80.0, 40.0]),
           "a.ratio": entry("a.ratio", [14.0, 18.0, 16.0]), "a.cm": entry("a.cm", [10.0, 12.0])}
    pex = {"a.gain": entry("a.gain", [71.0, 68.0, 73.0]), "a.settle": entry("a.settle", [55.0, 90.0, 45.0]),
           "a.ratio": entry("a.ratio", [13.0, 17.0, 15.0])}  # a.cm: not run
    rcx = {"a.gain": entry("a.gain", [None, 66.0, 69.0, None])}
    return spec, {"schematic": sch, "pex": pex, "rcx": rcx}


def main():
    if len(sys.argv) < 2:
        print(__doc__)
        return 2
    build = sys.argv[1]
    block = sys.argv[2] if len(sys.argv) > 2 else "ota"
    doc = load_sheet(block)
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", f"{block}.yaml")))
    fails = []

    def expect_clean(name, sp, raw, sbs):
        errs = check(sp, raw, sbs)
        print(f"{'ok  ' if not errs else 'FAIL'} {name}: {len(errs)} differences")
        for k, m in errs[:20]:
            print(f"       {k}: {m}")
        if errs:
            fails.append(name)

    def expect_caught(name, sp, raw, sbs, kinds):
        errs = check(sp, raw, sbs)
        hit = sorted({k for k, _ in errs} & set(kinds))
        print(f"{'ok  ' if hit else 'FAIL'} planted {name}: {'caught (' + ', '.join(hit) + '): ' + errs[[k for k, _ in errs].index(hit[0])][1] if hit else 'NOT caught'}")
        if not hit:
            fails.append("planted " + name)

    # 1. BUILD's results, through the datasheet's own reader, against the JSON read here
    raw = {s: raw_results(build, block, s) for s in SOURCES}
    res = {s: doc.load_results(build, block, s) for s in SOURCES}
    sbs = doc.side_by_side(spec, res)
    print("results: " + ", ".join(f"{s} {'not there' if raw[s] is None else str(len(raw[s])) + ' results'}" for s in SOURCES))
    n = {st: sum(1 for rec in sbs for s in SOURCES if rec["src"][s]["status"] == st) for st in ("ok", "not run", "n/a")}
    print(f"rows {len(sbs)}; source cells ok {n['ok']}, not run {n['not run']}, n/a {n['n/a']}")
    expect_clean("BUILD results", spec, raw, sbs)
    md = "\n".join(doc.side_by_side_md(sbs, build, block, res))
    missing = [r["id"] for r in spec["rows"] if f"| {r['id']} |" not in md]
    print(f"{'ok  ' if not missing else 'FAIL'} every row in the markdown table" + (f": missing {missing}" if missing else ""))
    if missing:
        fails.append("markdown rows")
    summ = doc.shift_summary(sbs)
    bad = [k for k, v in summ.items() if set(v) != set(SOURCES)]
    if set(summ) != {r["id"] for r in spec["rows"]} or bad:
        fails.append("summary shape")
        print(f"FAIL summary: rows {sorted(summ)} / wrong source keys {bad}")
    else:
        print(f"ok   summary ({block}_shift.json): every row, schematic / pex / rcx each")
    written_json = os.path.join(build, "docs", f"{block}_shift.json")
    if os.path.isfile(written_json) and json.load(open(written_json)) != json.loads(json.dumps(summ)):
        print(f"note {written_json} is older than the results (run scripts/doc/{block}.py {build})")

    # 2. written results: right answers, then each planted mistake caught
    wspec, wraw = written()
    wsbs = doc.side_by_side(wspec, copy.deepcopy(wraw))
    expect_clean("written results", wspec, wraw, wsbs)
    want = {("a.gain", "rcx"): 66.0, ("a.settle", "pex"): 90.0, ("a.ratio", "schematic"): 18.0, ("a.cm", "pex"): None}
    for (rid, s), v in want.items():
        x = next(rec for rec in wsbs if rec["id"] == rid)["src"][s]
        ok = x.get("worst") == v and (x["status"] == "not run") == (v is None)
        print(f"{'ok  ' if ok else 'FAIL'} written {rid} {s}: {x['status']} {x.get('worst')} (want {v})")
        if not ok:
            fails.append(f"written {rid} {s}")
    z = next(rec for rec in wsbs if rec["id"] == "a.settle")["shift"]["pex"]
    ok = z["abs"] == 10.0 and close(z["pct"], 12.5)
    print(f"{'ok  ' if ok else 'FAIL'} written a.settle pex - schematic = {z['abs']:+g} ({z['pct']:+g}%), want +10 (+12.5%)")
    if not ok:
        fails.append("written shift")

    real_worst = doc.worst_run
    real_shift = doc.shift

    def min_always(row, entry):  # the minimum whatever the limit
        v = [(x, i) for i, x in enumerate((entry or {}).get("values") or []) if x is not None]
        if not v:
            return None
        x, i = min(v)
        return i, x, doc.margin(row, x)
    for name, sp, rw in (("written", wspec, wraw), ("BUILD", spec, raw)):
        res_ = copy.deepcopy(rw)
        spread = any(("max" in r) and e and len({x for x in e["values"] if x is not None}) > 1
                     for r in sp["rows"] for s in SOURCES if runs_on(sp, r, s) for e in [(rw.get(s) or {}).get(r["id"])])
        try:
            doc.worst_run = min_always
            s1 = doc.side_by_side(sp, res_)
        finally:
            doc.worst_run = real_worst
        if spread:
            expect_caught(f"min reported for a max limit ({name})", sp, rw, s1, ["worst"])
        else:
            print(f"skip planted min-for-max ({name}): no max-limited row with two different values")
        both = any(expected_worst(r, ((rw.get("schematic") or {}).get(r["id"]) or {}).get("values"))
                   != expected_worst(r, ((rw.get("pex") or {}).get(r["id"]) or {}).get("values"))
                   for r in sp["rows"])
        if rw.get("schematic") is not None and rw.get("pex") is not None and both:
            swapped = dict(copy.deepcopy(rw), schematic=rw["pex"], pex=rw["schematic"])
            expect_caught(f"schematic and pex swapped ({name})", sp, rw, doc.side_by_side(sp, swapped), ["worst", "status"])
            expect_caught(f"shift sign of swapped sources ({name})", sp, rw, doc.side_by_side(sp, swapped), ["shift"])
            try:
                doc.shift = lambda base, other: real_shift(other, base)  # schematic - extracted
                s2 = doc.side_by_side(sp, copy.deepcopy(rw))
            finally:
                doc.shift = real_shift
            expect_caught(f"shift taken schematic - extracted ({name})", sp, rw, s2, ["shift"])
        else:
            print(f"skip planted swaps ({name}): pex not run or no row differs")
    # a range whose max side is nearer, reported by its min
    try:
        doc.worst_run = min_always
        s3 = doc.side_by_side({"sources": ["schematic"], "rows": [wspec["rows"][2]]}, wraw)
    finally:
        doc.worst_run = real_worst
    expect_caught("range reported by its lower side", {"sources": ["schematic"], "rows": [wspec["rows"][2]]}, wraw, s3, ["worst"])

    # 3. missing sources and empty results: not run, no crash, no row dropped
    with tempfile.TemporaryDirectory() as tmp:
        os.makedirs(os.path.join(tmp, "results"))
        json.dump([dict(e, values=[None, None]) for e in wraw["schematic"].values()],
                  open(os.path.join(tmp, "results", f"{block}.schematic.json"), "w"))
        open(os.path.join(tmp, "results", f"{block}.pex.json"), "w").write("[{broken")
        try:
            r4 = {s: doc.load_results(tmp, block, s) for s in SOURCES}
            s4 = doc.side_by_side(wspec, r4)
            md = "\n".join(doc.side_by_side_md(s4, tmp, block, r4))
            st = {(rec["id"], s): rec["src"][s]["status"] for rec in s4 for s in SOURCES}
            ok = (len(s4) == len(wspec["rows"]) and all(f"| {r['id']} |" in md for r in wspec["rows"])
                  and all(v == ("n/a" if not runs_on(wspec, r, s) else "not run")
                          for r in wspec["rows"] for s in SOURCES for v in [st[(r["id"], s)]])
                  and not any(rec["shift"] for rec in s4))
            print(f"{'ok  ' if ok else 'FAIL'} no numbers / unreadable / no file: every row kept, not run, no shift")
        except Exception as e:  # noqa
            ok = False
            print(f"FAIL missing sources crashed: {type(e).__name__}: {e}")
        if not ok:
            fails.append("missing sources")

    print(f"ota_doc_check {block}: {'PASS' if not fails else 'FAIL: ' + ', '.join(fails)}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
