#!/usr/bin/env python3
"""The adb's reported figures against independent estimates.

usage: adb_checks.py BUILD [SOURCE]

Each check pairs a figure of $BUILD/results/adb.<source>.json with an
estimate made another way, at the same corner (device file, temperature,
supply; the ota's figures from $BUILD/results/ota.schematic.json), and holds
their ratio to a window narrow enough that a factor of 2 either way falls
outside:
  gain      gain error (ppm) vs -(1 + K_Q)/A, A the ota's open-loop gain at
            zero output (openloop.a0_dB) at the same corner, else the
            design's a_min: the book's -mu (Table 4-1 (c)) across the OTA's
            input plus the charge the floating top plate keeps at
            reconnection, K_Q = 1.5 x 1/A (measured 1.27 at tt 27 C 3.0 V:
            313 of 247 ppm, docs/adb_design.md)                      [0.6, 1.6]
  noaz      offset without autozero (3 sigma) vs the ota's input offset
            (offset_mc.vos_3sigma_mV) at the same corner: gamma = 1/(1+mu),
            times the hold's 1 + Cp/C, the virtual ground's parasitic and
            the hold capacitor as the noise bench measures them on the same
            netlist (1.38 schematic, 1.51 extracted)              [0.8, 1.6]
  current   mean supply current vs the ota's op.idd at the same corner:
            the switches draw nothing from vdd                   [0.97, 1.03]
  thd, hd3  THD and HD3 (dB; the DFT of the held outputs in the deck) vs a
            quintic least-squares fit y = sum a_i x^i of the same held pairs
            (the deck's side file), its harmonics in closed form for
            x = vfs sin: F = a1 A + 3/4 a3 A^3 + 5/8 a5 A^5, H2 = a2 A^2/2 +
            a4 A^4/2, H3 = a3 A^3/4 + 5/16 a5 A^5, H4 = a4 A^4/8, H5 =
            a5 A^5/16 (A = vfs), each added in power to what the pairs'
            residual off the quintic puts in its bin (the neighbouring
            samples' share; on the extracted block 10-100 uV, more than the
            bow at the low-distortion corners): amplitude within +/-3 dB
            [0.71, 1.41]
  inl       INL vs the largest distance of the fitted polynomial from its
            own least-squares line over the held levels, added in power to
            the level means' largest distance from the polynomial   [0.6, 1.6]
  noise     output noise (rms) vs sqrt(2kT(C + Cp)/C^2 + vh^2): the
            equipartition of a resistive sampling loop over the hold
            capacitor C (kit MiM at the corner's R/C, not the bench's) and
            the virtual ground's Cp (the bench's cp_fF), rss the ota's
            hold-configuration noise vh (noise.vout_uVrms) at the same
            corner; the bench is higher by the OTA's excess noise while it
            samples and the hold switches' physical noise (~1.08)  [0.95, 1.2]
and reports (gating nothing) the offset suppression against the book's
mu/(1+mu)^2 and the slope of the autozeroed offset over the other, and the
linearity bench's cubic-only HD3 (a3 A^2 / (4 a1)). "worst is the worst":
each row's reported worst must equal the min (or max) of its values. Then
every check is run again on planted figures (x2, x0.5, sign; for a figure in
dB: +6.02 dB, -6.02 dB and the sign) and must fail each time; the gain, thd
and noise checks' plants start from a copy whose figures are the estimate
itself (which must pass), so that they prove the window whatever the real
figure is; the noise plants are x2 and x0.5 of the noise power (x1.41, x0.71
of the rms) and the noisiest and quietest corners' figures swapped; a row's
worst planted as the other end of its values must be caught. Exit 1 on any
miss.
"""
import glob
import json
import math
import os
import sys

import numpy as np
import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from verdict import ROOT, bad, check, within  # noqa: E402
import corners  # noqa: E402
import devices  # noqa: E402

KB = 1.380649e-23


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


def held_pairs(build, src):
    """{(dev, temp, vdd): (x, y)} of the linearity bench's side files (held
    input and output per sample, columns 2 and 4) in the newest CACE run"""
    runs = sorted(glob.glob(os.path.join(build, "cace", "adb", "runs", src, "RUN_*")))
    out = {}
    for cf in glob.glob(os.path.join(runs[-1], "parameters", "linearity", "run_*", "conditions.yaml")) if runs else []:
        c = yaml.safe_load(open(cf))
        held = glob.glob(os.path.join(os.path.dirname(cf), "*.held"))
        if held:
            d = np.loadtxt(held[0], ndmin=2)
            out[key(c["pvt"], c["vdd"])] = (d[:, 1], d[:, 3])
    return out


def poly_estimate(x, y, vfs, k):
    """(THD dB, HD3 dB, INL V, cubic-only HD3 dB) of the held pairs: the
    static bow in closed form from a least-squares quintic of y over x, plus
    what the pairs leave off it (the neighbouring samples' share, the
    extracted block's scatter), taken apart: the residual's DFT at each
    harmonic's bin (x_j = vfs sin(2 pi k j / n), j in sample order) added in
    power to the quintic's harmonic, and the residual of the level means
    added in power to the quintic's own INL"""
    a = np.polynomial.polynomial.polyfit(x, y, 5)
    A = vfs
    f = a[1] * A + 0.75 * a[3] * A ** 3 + 0.625 * a[5] * A ** 5
    h = [a[2] * A ** 2 / 2 + a[4] * A ** 4 / 2, a[3] * A ** 3 / 4 + 5 * a[5] * A ** 5 / 16,
         a[4] * A ** 4 / 8, a[5] * A ** 5 / 16]
    p = np.polynomial.polynomial.polyval(x, a)
    r = y - p
    ph = 2 * math.pi * k * np.arange(len(x)) / len(x)
    rh = [2 * abs(np.mean(r * np.exp(-1j * hh * ph))) for hh in range(2, 6)]
    hs = [math.hypot(hp, hr) for hp, hr in zip(h, rh)]
    thd = 10 * math.log10(sum(v * v for v in hs) / f ** 2)
    hd3 = 20 * math.log10(hs[1] / abs(f))
    # INL of the polynomial itself: its distance from its least-squares line
    # at the held levels (the sine's weighting, as the deck's); the level
    # means' distance from the polynomial
    line = np.polyfit(x, p, 1)
    inl_p = float(np.max(np.abs(p - np.polyval(line, x))))
    lm = np.array([np.mean(r[np.abs(x - xi) < 1e-6]) for xi in x])
    inl = math.hypot(inl_p, float(np.max(np.abs(lm))))
    a3 = np.polynomial.polynomial.polyfit(x, y, 3)
    return thd, hd3, inl, 20 * math.log10(abs(a3[3] * A ** 2 / (4 * a3[1])))


def lin_estimates(held, vfs, k):
    """{(dev, temp, vdd): poly_estimate} of every corner with held pairs"""
    return {key_: poly_estimate(x, y, vfs, k) for key_, (x, y) in held.items()}


# the top plate's charge term of the gain error in units of 1/A (docstring)
K_Q = 1.5


def gain_estimate(a):
    """the gain error (ppm) for an OTA gain a: -(1 + K_Q)/a"""
    return -1e6 * (1 + K_Q) / a


def noise_estimates(res, ota, design):
    """[(condition, figure, estimate)] of noise.vout_uVrms (uV): see the
    module text; None as estimate where a part is missing"""
    byid = {f"{e['param']}.{e['result']}": e for e in res}
    e, cp = byid.get("noise.vout_uVrms"), byid.get("noise.cp_fF")
    if not e or not e["values"] or not cp:
        return []
    vh = by_corner(ota, "noise.vout_uVrms")
    hold = design["capacitors"]["adb_hold"]
    out = []
    for c, v in zip(e["conditions"], e["values"]):
        p = corners.parse_pvt(c["pvt"])
        cps = [x for cc, x in zip(cp["conditions"], cp["values"]) if cc == c]
        k = key(c["pvt"], c["vdd"])
        if not cps or cps[0] is None or k not in vh:
            out.append((c, v, None))
            continue
        cap = hold["units"] * mim_cap(hold["w_um"], hold["l_um"], p["rc"])
        cpar = cps[0] * 1e-15
        samp = 2 * KB * (p["temp"] + 273.15) / cap * (1 + cpar / cap)
        out.append((c, v, math.sqrt(samp + (vh[k] * 1e-6) ** 2) * 1e6))
    return out


_MIM = {}


def mim_cap(w, l, rc):
    """one MiM unit at an R/C corner, from the kit (analysis/devices.py)"""
    if (w, l, rc) not in _MIM:
        _MIM[(w, l, rc)] = devices.mim_unit_cap(w, l, rc)
    return _MIM[(w, l, rc)]


def noaz_estimates(res, ota):
    """{(dev, temp, vdd): the ota's input offset (3 sigma, mV) x (1 + Cp/C)}
    with Cp and C the noise bench's (cp_fF, c_fF) at the same device and
    temperature: without the autozero the branch stores vin - vcm and the
    hold puts the OTA's offset on C and the virtual ground's Cp"""
    vos = by_corner(ota, "offset_mc.vos_3sigma_mV")
    cp, c = by_corner(res, "noise.cp_fF"), by_corner(res, "noise.c_fF")
    return {k: v * (1 + cp[k] / c[k]) for k, v in vos.items() if k in cp and k in c}


def per_corner(out, name, byid, rid, est, missing, compare):
    """append compare(value, estimate, where) for every corner of result
    `rid`, its estimate est[(dev, temp, vdd)]; a missing row or estimate is
    a failed check"""
    e = byid.get(rid)
    if not e or not e["values"]:
        out.append((False, f"{name}: no {rid} reported"))
        return
    for c, v in zip(e["conditions"], e["values"]):
        k = key(c["pvt"], c["vdd"])
        if k not in est:
            out.append((False, f"{name}: {missing} at {c['pvt']} {c['vdd']} V"))
            continue
        out.append(compare(v, est[k], f"{c['pvt']} @ {c['vdd']} V"))


def checks(res, ota, design, spec, lin=None):
    """list of (ok, text) for every check on the figures in `res`"""
    out = []
    byid = {f"{e['param']}.{e['result']}": e for e in res}
    a0 = by_corner(ota, "openloop.a0_dB")
    a_min = design["ota_gain"]["a_min"]
    # gain error vs -(1 + K_Q)/A
    e = byid.get("tran.gain_err_ppm")
    if not e or not e["values"]:
        out.append((False, "gain: no gain error reported"))
    else:
        for c, v in zip(e["conditions"], e["values"]):
            k = key(c["pvt"], c["vdd"])
            a, src = (10 ** (a0[k] / 20), "ota a0") if k in a0 else (a_min, "design a_min")
            out.append(within("gain", v, gain_estimate(a), 0.6, 1.6,
                              f"{c['pvt']} @ {c['vdd']} V (-(1 + K_Q)/A, A {a:.0f} from {src})"))
    # offset without autozero vs the ota's input offset; supply current vs
    # the ota's operating point (the switches draw nothing)
    per_corner(out, "noaz", byid, "offset_mc.offset_noaz_3sigma_mV", noaz_estimates(res, ota),
               "no ota offset_mc.vos_3sigma_mV or bench cp_fF/c_fF",
               lambda v, x, where: within("noaz", v, x, 0.8, 1.6, f"{where} (ota vos 3 sigma x (1 + Cp/C))"))
    per_corner(out, "current", byid, "tran.idd_uA", by_corner(ota, "op.idd"), "no op.idd of the ota",
               lambda v, x, where: within("current", v, x, 0.97, 1.03, f"{where} (ota op.idd)"))
    # the linearity bench's DFT against the polynomial fit, harmonic
    # amplitudes compared (10^(dB/20)); the INL against the polynomial's own
    lin = lin or {}
    for name, rid, i, lo, hi in (("thd", "linearity.thd_dB", 0, 0.71, 1.41),
                                 ("hd3", "linearity.hd3_dB", 1, 0.71, 1.41),
                                 ("inl", "linearity.inl_uV", 2, 0.6, 1.6)):
        if name == "inl":
            cmp = lambda v, x, where: within("inl", v, x[2] * 1e6, 0.6, 1.6, f"{where} (the quintic's INL rss the level means' residual, uV)")
        else:
            cmp = lambda v, x, where, name=name, i=i, lo=lo, hi=hi: within(
                name, 10 ** (v / 20), 10 ** (x[i] / 20), lo, hi,
                f"{where} (amplitude of {v:.2f} dB vs the quintic's rss the residual's {x[i]:.2f} dB)")
        per_corner(out, name, byid, rid, lin, "no held pairs of the linearity bench", cmp)
    # output noise vs equipartition + the ota's hold noise
    est = noise_estimates(res, ota, design)
    if not est:
        out.append((False, "noise: no noise.vout_uVrms and cp_fF reported"))
    for c, v, x in est:
        where = f"{c['pvt']} @ {c['vdd']} V"
        out.append((False, f"noise {where}: no ota noise.vout_uVrms or bench cp_fF at this corner") if x is None
                   else within("noise", v, x, 0.95, 1.2, f"{where} (2kT(C+Cp)/C^2 rss the ota's hold noise)"))
    # worst is the worst
    for r in spec["rows"]:
        e = byid.get(r["id"])
        if not e or not e["values"] or e.get("worst") is None or ("min" in r and "max" in r):
            continue
        want = min(e["values"]) if "min" in r else max(e["values"])
        out.append((math.isclose(e["worst"], want, rel_tol=1e-9),
                    f"worst of {r['id']}: reported {e['worst']}, {'min' if 'min' in r else 'max'} of the values {want}"))
    return out


def report_lin(res, lin):
    """the cubic-only HD3 beside the DFT's (printed, gating nothing)"""
    e = next((e for e in res if e["param"] == "linearity" and e["result"] == "hd3_dB"), None)
    for c, v in zip(e["conditions"], e["values"]) if e else []:
        k = key(c["pvt"], c["vdd"])
        if k in lin and v is not None:
            print(f"info  hd3 {c['pvt']} @ {c['vdd']} V: DFT {v:.2f} dB, quintic {lin[k][1]:.2f} dB, "
                  f"cubic alone a3 A^2/(4 a1) {lin[k][3]:.2f} dB")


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
    """a copy of the results with figure `rid` planted: x2, x0.5, sign
    (negated), p2 / p0.5 (the power doubled / halved: the rms x sqrt 2 /
    sqrt 0.5), swap (its largest and smallest values exchanged), applied to
    `base` values when given; a figure in dB is an amplitude: x2 adds 20
    log10(2) dB. "worst_other": the row's worst made the other end of its
    values (min for max)"""
    new = json.loads(json.dumps(res))
    for e in new:
        if f"{e['param']}.{e['result']}" == rid:
            v = list(base if base is not None else e["values"])
            if how == "worst_other":
                e["worst"] = min(v) if e["worst"] == max(v) else max(v)
                continue
            if how == "swap":
                i, j = v.index(max(v)), v.index(min(v))
                v[i], v[j] = v[j], v[i]
            else:
                f = {"x2": 2.0, "x0.5": 0.5, "sign": -1.0, "as_is": 1.0, "p2": math.sqrt(2), "p0.5": math.sqrt(0.5)}[how]
                if e.get("unit") == "dB" and how in ("x2", "x0.5"):
                    v = [x + 20 * math.log10(f) for x in v]
                else:
                    v = [x * f for x in v]
            e["values"] = v
    return new


def main():
    build = sys.argv[1]
    src = sys.argv[2] if len(sys.argv) > 2 else "schematic"
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "adb.yaml")))
    design = yaml.safe_load(open(os.path.join(ROOT, "spec", "interp_l2_design.yaml")))
    res = json.load(open(os.path.join(build, "results", f"adb.{src}.json")))
    ota_f = os.path.join(build, "results", "ota.schematic.json")
    ota = json.load(open(ota_f)) if os.path.isfile(ota_f) else []
    lin = lin_estimates(held_pairs(build, src), spec["operating"]["vfs"], spec["operating"]["lin_k"])
    for ok, what in checks(res, ota, design, spec, lin):
        check(ok, what)
    report(res, ota)
    report_lin(res, lin)
    real = len(bad)

    def fails(r, name):
        return any(not ok for ok, what in checks(r, ota, design, spec, lin) if what.startswith(name))
    # the gain check's window, from figures equal to the estimate
    g = next((e for e in res if e["param"] == "tran" and e["result"] == "gain_err_ppm"), None)
    if g is None:
        check(False, "planted: no tran.gain_err_ppm to plant on")
    else:
        a0 = by_corner(ota, "openloop.a0_dB")
        est = []
        for c in g["conditions"]:
            k = key(c["pvt"], c["vdd"])
            est.append(gain_estimate(10 ** (a0[k] / 20) if k in a0 else design["ota_gain"]["a_min"]))
        check(not fails(planted(res, "tran.gain_err_ppm", "as_is", est), "gain"),
              "planted: gain errors equal to the estimate pass the gain check")
        for how in ("x2", "x0.5", "sign"):
            check(fails(planted(res, "tran.gain_err_ppm", how, est), "gain"),
                  f"planted: a gain error of {how} times the estimate is caught by the gain check")
    for rid, name in (("offset_mc.offset_noaz_3sigma_mV", "noaz"), ("tran.idd_uA", "current")):
        for how in ("x2", "x0.5"):
            check(fails(planted(res, rid, how), name), f"planted: {rid} {how} is caught by the {name} check")
    # the linearity checks' windows, from figures equal to the polynomial
    # estimate (dB figures: +/-6.02 dB of harmonic amplitude, and the sign)
    for rid, name, i, sc, hows in (("linearity.thd_dB", "thd", 0, 1, ("x2", "x0.5", "sign")),
                                   ("linearity.hd3_dB", "hd3", 1, 1, ("x2", "x0.5", "sign")),
                                   ("linearity.inl_uV", "inl", 2, 1e6, ("x2", "x0.5", "sign"))):
        e = next((e for e in res if f"{e['param']}.{e['result']}" == rid), None)
        ks = [key(c["pvt"], c["vdd"]) for c in e["conditions"]] if e else []
        if not ks or any(k not in lin for k in ks):
            check(False, f"planted: no {rid} with held pairs to plant on")
            continue
        est = [lin[k][i] * sc for k in ks]
        check(not fails(planted(res, rid, "as_is", est), name), f"planted: {rid} equal to the polynomial estimate passes the {name} check")
        for how in hows:
            check(fails(planted(res, rid, how, est), name), f"planted: {rid} {how} of the polynomial estimate is caught by the {name} check")
    # worst is the worst: the other end of a row's values planted as its worst
    for rid in ("linearity.thd_dB", "linearity.inl_uV"):
        e = next((e for e in res if f"{e['param']}.{e['result']}" == rid), None)
        if not e or len(set(e["values"])) < 2:
            check(False, f"planted: {rid} has no two different values to plant a wrong worst on")
            continue
        check(fails(planted(res, rid, "worst_other"), f"worst of {rid}"),
              f"planted: {rid}'s worst reported as the other end of its values is caught")
    # the noise check's window, from figures equal to the estimate
    nest = [x for c, v, x in noise_estimates(res, ota, design)]
    if nest and None not in nest:
        rid = "noise.vout_uVrms"
        check(not fails(planted(res, rid, "as_is", nest), "noise"), "planted: output noise equal to the estimate passes the noise check")
        for how, what in (("p2", "twice the noise power"), ("p0.5", "half the noise power"),
                          ("swap", "the noisiest and quietest corners swapped")):
            check(fails(planted(res, rid, how, nest), "noise"), f"planted: output noise at {what} is caught by the noise check")
        check(fails(planted(res, rid, "worst_other"), f"worst of {rid}"),
              f"planted: {rid} reporting its smallest value as the worst is caught")
    else:
        check(False, "planted: no noise estimate to plant against")
    print(f"adb checks: {real} figures off their estimate, {len(bad) - real} planted cases not caught")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
