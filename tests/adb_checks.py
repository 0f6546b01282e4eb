#!/usr/bin/env python3
"""The adb's reported figures against independent estimates.

usage: adb_checks.py BUILD [SOURCE]

Each check pairs a figure of $BUILD/results/adb.<source>.json with an
estimate made another way, at the same corner (device file, temperature,
supply; the ota's figures from $BUILD/results/ota.schematic.json), and holds
their ratio to a window narrow enough that a factor of 2 either way falls
outside:
  gain      gain error (ppm) vs -1/A, A the ota's open-loop gain at zero
            output (openloop.a0_dB) at the same corner, else the design's
            a_min: book Table 4-1 (c), -mu                          [0.6, 1.6]
  noaz      offset without autozero (3 sigma) vs the ota's input offset
            (offset_mc.vos_3sigma_mV) at the same corner: gamma = 1/(1+mu),
            times the hold's 1 + Cp/C for the virtual ground's parasitic
            (~1.3-1.5)                                             [0.8, 2.0]
  current   mean supply current vs the ota's op.idd at the same corner:
            the switches draw nothing from vdd                   [0.97, 1.03]
and reports (gating nothing) the offset suppression against the book's
mu/(1+mu)^2 and the slope of the autozeroed offset over the other. "worst is
the worst": each row's reported worst must equal the min (or max) of its
values. Then every check is run again on planted figures (x2, x0.5, sign)
and must fail each time; the gain check's plants start from a copy whose
gain errors are the estimate itself (which must pass), so that they prove
the window whatever the real figure is. Exit 1 on any miss.
"""
import json
import math
import os
import sys

import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from verdict import ROOT, bad, check, within  # noqa: E402
import corners  # noqa: E402


def key(pvt, vdd):
    """a PVT point and supply as (device corner, temperature, supply): the
    mismatch and R/C variants of a point share the ota's figures"""
    p = corners.parse_pvt(pvt)
    return p["dev"], p["temp"], float(vdd)


def by_corner(res, rid):
    """{(dev, temp, vdd): value} of one result of an exported results list"""
    for e in res:
        if f"{e['param']}.{e['result']}" == rid:
            return {key(c["pvt"], c.get("vdd", c.get("vh"))): v
                    for c, v in zip(e["conditions"], e["values"]) if v is not None}
    return {}


def checks(res, ota, design, spec):
    """list of (ok, text) for every check on the figures in `res`"""
    out = []
    byid = {f"{e['param']}.{e['result']}": e for e in res}
    a0 = by_corner(ota, "openloop.a0_dB")
    a_min = design["ota_gain"]["a_min"]
    # gain error vs -1/A
    e = byid.get("tran.gain_err_ppm")
    if not e or not e["values"]:
        out.append((False, "gain: no gain error reported"))
    else:
        for c, v in zip(e["conditions"], e["values"]):
            k = key(c["pvt"], c["vdd"])
            a, src = (10 ** (a0[k] / 20), "ota a0") if k in a0 else (a_min, "design a_min")
            out.append(within("gain", v, -1e6 / a, 0.6, 1.6, f"{c['pvt']} @ {c['vdd']} V (-1/A, A {a:.0f} from {src})"))
    # offset without autozero vs the ota's input offset; supply current vs
    # the ota's operating point (the switches draw nothing)
    for name, rid, ref, oref, lo, hi in (
            ("noaz", "offset_mc.offset_noaz_3sigma_mV", "ota vos 3 sigma", "offset_mc.vos_3sigma_mV", 0.8, 2.0),
            ("current", "tran.idd_uA", "ota op.idd", "op.idd", 0.97, 1.03)):
        est = by_corner(ota, oref)
        e = byid.get(rid)
        if not e or not e["values"]:
            out.append((False, f"{name}: no {rid} reported"))
            continue
        for c, v in zip(e["conditions"], e["values"]):
            k = key(c["pvt"], c["vdd"])
            if k not in est:
                out.append((False, f"{name}: no {oref} of the ota at {c['pvt']} {c['vdd']} V"))
                continue
            out.append(within(name, v, est[k], lo, hi, f"{c['pvt']} @ {c['vdd']} V ({ref})"))
    # worst is the worst
    for r in spec["rows"]:
        e = byid.get(r["id"])
        if not e or not e["values"] or e.get("worst") is None or ("min" in r and "max" in r):
            continue
        want = min(e["values"]) if "min" in r else max(e["values"])
        out.append((math.isclose(e["worst"], want, rel_tol=1e-9),
                    f"worst of {r['id']}: reported {e['worst']}, {'min' if 'min' in r else 'max'} of the values {want}"))
    return out


def report(res, ota):
    """the offset suppression against the book's factor (printed, gating nothing)"""
    byid = {f"{e['param']}.{e['result']}": e for e in res}
    a0 = by_corner(ota, "openloop.a0_dB")
    sup, slope = byid.get("offset_mc.suppression"), byid.get("offset_mc.leak_slope")
    if not sup:
        print("info  suppression: not reported")
        return
    for i, (c, v) in enumerate(zip(sup["conditions"], sup["values"])):
        k = key(c["pvt"], c["vdd"])
        if k not in a0 or v is None:
            print(f"info  suppression {c['pvt']}: {v} (no ota gain at this corner)")
            continue
        mu = 10 ** (-a0[k] / 20)
        book = mu / (1 + mu) ** 2
        sl = slope["values"][i] if slope and i < len(slope["values"]) else float("nan")
        print(f"info  suppression {c['pvt']} @ {c['vdd']} V: 3-sigma ratio {v:.4g}, slope {sl:.3g}; "
              f"book mu/(1+mu)^2 {book:.3g} (A {1 / mu:.0f}): {v / book:.0f}x the book's factor - "
              f"what the autozero leaves is the switches' charge injection, not the OTA's offset")


def planted(res, rid, how, base=None):
    """a copy of the results with figure `rid` planted: x2, x0.5 or sign
    (negated), applied to `base` values when given"""
    new = json.loads(json.dumps(res))
    for e in new:
        if f"{e['param']}.{e['result']}" == rid:
            v = base if base is not None else e["values"]
            f = {"x2": 2.0, "x0.5": 0.5, "sign": -1.0, "as_is": 1.0}[how]
            e["values"] = [x * f for x in v]
    return new


def main():
    build = sys.argv[1]
    src = sys.argv[2] if len(sys.argv) > 2 else "schematic"
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "adb.yaml")))
    design = yaml.safe_load(open(os.path.join(ROOT, "spec", "interp_l2_design.yaml")))
    res = json.load(open(os.path.join(build, "results", f"adb.{src}.json")))
    ota_f = os.path.join(build, "results", "ota.schematic.json")
    ota = json.load(open(ota_f)) if os.path.isfile(ota_f) else []
    for ok, what in checks(res, ota, design, spec):
        check(ok, what)
    report(res, ota)
    real = len(bad)

    def fails(r, name):
        return any(not ok for ok, what in checks(r, ota, design, spec) if what.startswith(name))
    # the gain check's window, from figures equal to the estimate
    g = next(e for e in res if e["param"] == "tran" and e["result"] == "gain_err_ppm")
    a0 = by_corner(ota, "openloop.a0_dB")
    est = []
    for c in g["conditions"]:
        k = key(c["pvt"], c["vdd"])
        est.append(-1e6 / (10 ** (a0[k] / 20) if k in a0 else design["ota_gain"]["a_min"]))
    check(not fails(planted(res, "tran.gain_err_ppm", "as_is", est), "gain"),
          "planted: gain errors equal to -1/A pass the gain check")
    for how in ("x2", "x0.5", "sign"):
        check(fails(planted(res, "tran.gain_err_ppm", how, est), "gain"),
              f"planted: a gain error of {how} times -1/A is caught by the gain check")
    for rid, name in (("offset_mc.offset_noaz_3sigma_mV", "noaz"), ("tran.idd_uA", "current")):
        for how in ("x2", "x0.5"):
            check(fails(planted(res, rid, how), name), f"planted: {rid} {how} is caught by the {name} check")
    print(f"adb checks: {real} figures off their estimate, {len(bad) - real} planted cases not caught")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
