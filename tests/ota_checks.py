#!/usr/bin/env python3
"""The ota's reported figures against independent estimates.

usage: ota_checks.py BUILD [SOURCE]

Each check pairs a figure of $BUILD/results/ota.<source>.json with an
estimate made another way, at the same corner, and holds their ratio to a
window narrow enough that a factor of 2 either way falls outside:
  gain      open-loop gain (DC transfer) vs gm1 / (gds1 gds3/gm3 + gds5 gds7/gm5)
            from the operating point of the same corner (no body effect)  [0.75, 1.6]
  ugf       open-loop unity-gain frequency (median of the tt mismatch
            samples) vs gm1 / (2 pi (c_l + C1 + C2/2)), gm1 from the tt
            operating point, c_l the kit's MiM                      [0.7, 1.4]
  settling  settling time vs slewing plus one pole: (2 vfs - SR tau)/SR +
            tau ln(SR tau / tol), tau = 1/(2 pi fu) with fu the measured
            loop bandwidth and SR the measured slew, same corner   [0.6, 1.5]
  noise     1 MHz input density vs sqrt(2 x 8kT gamma/(3 gm1)), gamma
            the bench's 1 + gm_load/gm_in                           [0.9, 1.6]
  psrr      sign and trend: every PSRR and the CMRR positive (rejection),
            none rising by more than 3 dB from 10 kHz to 1 MHz
  offset    offset sigma vs Pelgrom from the kit's mismatch parameters
            (sw_mm_vth0 of both devices, models_global.spice): pair and
            loads (referred by gm7/gm1)                             [0.6, 1.6]
and "worst" is the worst: each row's reported worst must equal the min (or
max) of its values. Then every check is run again on planted figures (x2,
x0.5, and the best corner's value reported for the worst) and must fail
each time. Exit 1 on any miss.
"""
import json
import math
import os
import re
import statistics
import sys

import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from verdict import ROOT, bad, check, within  # noqa: E402
import corners  # noqa: E402
import devices  # noqa: E402
from cace_runs import optable, runs_of, side  # noqa: E402

KB = 1.380649e-23


def optables(build, src):
    """(dev, temp, vdd) -> the op bench's table of that point"""
    out = {}
    for cond, d in runs_of(build, "ota", src, "op"):
        f = side(d, ".optable")
        if f:
            out[key(cond["pvt"], cond["vdd"])] = optable(f)
    return out


def key(pvt, vdd):
    """a PVT point and supply as (device corner, temperature, supply): the
    mismatch and R/C variants of a point share its operating point"""
    p = corners.parse_pvt(pvt)
    return p["dev"], p["temp"], float(vdd)


TT = ("tt", 27, 3.0)


def kit_figures(spec):
    """what the estimates take from the kit and the schematic, read once: the
    load and CMFB capacitance, the Vth mismatch coefficients, device sizes"""
    opr = spec["operating"]
    c_l = devices.mim_unit_cap(opr["cl_w"], opr["cl_w"], rc="nn")
    c_u = devices.mim_unit_cap(4.0, 4.0, rc="nn")
    glob_f = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                          "libs.tech", "combined", "continuous", "models_global.spice")
    txt = open(glob_f).read()
    avt = {k: float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{k}_g5v0d10v5\s*=\s*(\S+)", txt).group(1))
           for k in ("pfet", "nfet")}
    sch = open(os.path.join(ROOT, "xschem", "ota_core.sch")).read()
    size = {n: (float(w), float(l), int(m)) for n, w, l, m in
            re.findall(r"\{name=(M\w+)\nW=(\S+)\nL=(\S+)\nnf=1\nmult=(\d+)", sch)}
    return dict(c_tot=c_l + 3 * c_u + 6 * c_u / 2, avt=avt, size=size)


def checks(res, op, spec, kit):
    """list of (ok, text) for every check on the figures in `res`"""
    out = []
    byid = {f"{e['param']}.{e['result']}": e for e in res}
    # gain vs gm ro
    e = byid["openloop.a0_dB"]
    for c, v in zip(e["conditions"], e["values"]):
        t = op.get(key(c["pvt"], c["vdd"]))
        if not t:
            out.append((False, f"gain: no operating point for {c['pvt']} {c['vdd']}"))
            continue
        g = lambda d, k: t[d][k]  # noqa: E731
        gout = g("xm1", "gds") * g("xm3", "gds") / g("xm3", "gm") + g("xm5", "gds") * g("xm7", "gds") / g("xm5", "gm")
        est = g("xm1", "gm") / gout
        out.append(within("gain", 10 ** (v / 20), est, 0.75, 1.6, f"{c['pvt']} @ {c['vdd']} V"))
    # ugf vs gm / C
    e = byid["offset_mc.fu_mc"]
    tt = [v for c, v in zip(e["conditions"], e["values"]) if c["pvt"].startswith("tt_")]
    t = op.get(TT)
    opr = spec["operating"]
    if tt and t:
        est = t["xm1"]["gm"] / (2 * math.pi * kit["c_tot"])
        out.append(within("ugf", statistics.median(tt) * 1e6, est, 0.7, 1.4, "tt (median of the samples)"))
    else:
        out.append((False, "ugf: no tt samples or operating point"))
    # settling vs slew + one pole, paired with the loop gain at the same corner
    ts, sr, fu = byid["settling.t_settle_ns"], byid["settling.slew_Vus"], byid["loopgain.fu_MHz"]
    fus = {(c["pvt"], float(c["vdd"])): v for c, v in zip(fu["conditions"], fu["values"])}
    vfs, tol = opr["vfs"], opr["tol"]
    for c, v, s in zip(ts["conditions"], ts["values"], sr["values"]):
        f = fus.get((c["pvt"], float(c["vdd"])))
        if f is None:
            out.append((False, f"settling: no loop bandwidth at {c['pvt']}"))
            continue
        tau = 1 / (2 * math.pi * f * 1e6)
        slew = s * 1e6
        vlin = min(slew * tau, 2 * vfs)
        est = (2 * vfs - vlin) / slew + tau * math.log(vlin / tol)
        out.append(within("settling", v * 1e-9, est, 0.6, 1.5, f"{c['pvt']} @ {c['vdd']} V"))
    # noise vs 8kT gamma / (3 gm)
    en, gam = byid["noise.en_1m_nV"], byid["noise.gamma"]
    for c, v, gm_ in zip(en["conditions"], en["values"], gam["values"]):
        t = op.get(key(c["pvt"], c["vdd"]))
        if not t:
            out.append((False, f"noise: no operating point for {c['pvt']}"))
            continue
        temp = corners.parse_pvt(c["pvt"])["temp"] + 273.15
        est = math.sqrt(2 * 8 * KB * temp * gm_ / (3 * t["xm1"]["gm"]))
        out.append(within("noise", v * 1e-9, est, 0.9, 1.6, f"{c['pvt']} @ {c['vdd']} V"))
    # psrr: sign and trend
    rej = {k: byid[f"offset_mc.{k}"] for k in
           ("psrr_vdd_10k_dB", "psrr_vdd_1m_dB", "psrr_gnd_10k_dB", "psrr_gnd_1m_dB", "cmrr_dB")}
    for k, e in rej.items():
        out.append((all(v > 0 for v in e["values"]), f"psrr sign: {k} {e['values']} all > 0 dB"))
    for a, b in (("psrr_vdd_10k_dB", "psrr_vdd_1m_dB"), ("psrr_gnd_10k_dB", "psrr_gnd_1m_dB")):
        for lo_f, hi_f in zip(rej[a]["values"], rej[b]["values"]):
            out.append((hi_f <= lo_f + 3, f"psrr trend: {b} {hi_f:.1f} dB <= {a} {lo_f:.1f} dB + 3"))
    # offset sigma vs Pelgrom
    avt, size = kit["avt"], kit["size"]
    sig = byid["offset_mc.vos_sigma_mV"]
    for c, v in zip(sig["conditions"], sig["values"]):
        t = op.get(key(c["pvt"], c["vdd"])) or op.get(TT)
        w, l, m = size["M1"]
        sp = math.sqrt(2) * avt["pfet"] / math.sqrt(w * l * m)
        w, l, m = size["M7"]
        sn = math.sqrt(2) * avt["nfet"] / math.sqrt(w * l * m) * t["xm7"]["gm"] / t["xm1"]["gm"]
        est = math.hypot(sp, sn)
        out.append(within("offset sigma", v * 1e-3, est, 0.6, 1.6, f"{c['pvt']} ({len(byid['offset_mc.vos']['values'])} samples in all)"))
    # worst is the worst
    rows = {r["id"]: r for r in spec["rows"]}
    for rid, r in rows.items():
        e = byid.get(rid)
        if not e or not e["values"] or e.get("worst") is None or ("min" in r and "max" in r):
            continue
        want = min(e["values"]) if "min" in r else max(e["values"])
        out.append((math.isclose(e["worst"], want, rel_tol=1e-9), f"worst of {rid}: reported {e['worst']}, {'min' if 'min' in r else 'max'} of the values {want}"))
    return out


def planted(res, rid, how):
    """a copy of the results with figure `rid` planted: x2, x0.5 (+/-6.02 dB
    for a figure in dB), sign (negated), or swap (the best value reported as
    the worst)"""
    new = json.loads(json.dumps(res))
    for e in new:
        if f"{e['param']}.{e['result']}" == rid:
            v = e["values"]
            if how in ("x2", "x0.5"):
                f = 2 if how == "x2" else 0.5
                e["values"] = [x + 20 * math.log10(f) for x in v] if rid.endswith("_dB") else [x * f for x in v]
            elif how == "sign":
                e["values"] = [-x for x in v]
            else:
                e["worst"] = max(v) if e["worst"] == min(v) else min(v)
    return new


def main():
    build = sys.argv[1]
    src = sys.argv[2] if len(sys.argv) > 2 else "schematic"
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ota.yaml")))
    res = json.load(open(os.path.join(build, "results", f"ota.{src}.json")))
    op = optables(build, src)
    kit = kit_figures(spec)
    for ok, what in checks(res, op, spec, kit):
        check(ok, what)
    real = len(bad)

    def caught(rid, how, name):
        return any(not ok for ok, what in checks(planted(res, rid, how), op, spec, kit) if what.startswith(name))
    # the planted figures: each must make its check fail
    for rid, name in (("openloop.a0_dB", "gain"), ("offset_mc.fu_mc", "ugf"), ("settling.t_settle_ns", "settling"),
                      ("noise.en_1m_nV", "noise"), ("offset_mc.vos_sigma_mV", "offset sigma")):
        for how in ("x2", "x0.5"):
            check(caught(rid, how, name), f"planted: {rid} {how} is caught by the {name} check")
    check(caught("settling.t_settle_ns", "swap", "worst of settling"),
          "planted: the best settling reported for the worst is caught")
    check(caught("offset_mc.psrr_vdd_1m_dB", "sign", "psrr"), "planted: a PSRR of the wrong sign is caught")
    print(f"ota checks: {real} figures off their estimate, {len(bad) - real} planted cases not caught")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
