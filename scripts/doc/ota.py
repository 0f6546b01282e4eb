#!/usr/bin/env python3
"""docs/ota.md and its plots from the newest CACE run of the ota block.

usage: scripts/doc/ota.py BUILD [SOURCE]   (make datasheet runs it)

Reads $BUILD/results/ota.<source>.json (every row: worst corner, margin),
the per-run side files the benches write next to their data (.optable:
Vds, Vdsat, margin of every saturated device; .bode: loop gain and phase;
.wave: the settling step) and spec/ota.yaml (limits, brief and design
figures). Writes docs/ota.md, docs/ota_loops.png, docs/ota_settling.png.

Also, side by side, every row's worst value on each netlist source the
spec runs it on (schematic, pex, rcx for the rows with `also: [rcx]`) and
the shift of the extracted worst from the schematic's, in docs/ota.md and
as BUILD/docs/ota_shift.json; and the layout: docs/ota_layout.png rendered
from BUILD/layout/ota.gds and the floorplan lines of scripts/layout_check.py,
both through the tools' Python ($PYTHON_EXE, which has klayout).
"""
import json
import math
import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import yaml  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from cace_runs import optable, runs_of, side  # noqa: E402

BLOCK = "ota"
SOURCES = ("schematic", "pex", "rcx")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
PNG_MAX = 300_000  # bytes: docs/ota_layout.png is committed


def margin(row, v):
    """distance of v to the row's nearest limit, negative when it misses
    (spec_lib.tcl `margin`, as datasheet.tcl and cace_export.py judge)"""
    m = math.inf
    if "max" in row:
        m = min(m, float(row["max"]) - v)
    if "min" in row:
        m = min(m, v - float(row["min"]))
    return m


def worst_run(row, entry):
    """(index, value, margin) of the entry's value nearest the row's limit:
    the smallest for a min limit, the largest for a max limit, the nearer
    side for both; the first such run on a tie. None when no run gave a number."""
    best = None
    for i, v in enumerate((entry or {}).get("values") or []):
        if v is None or not math.isfinite(v):
            continue
        m = margin(row, v)
        if best is None or m < best[2]:
            best = (i, v, m)
    return best


def corner(c):
    """a run's conditions as `pvt @ vdd V` (plus the mismatch sample)"""
    if not isinstance(c, dict):
        return "?"
    t = str(c.get("pvt", "?"))
    try:
        t += f" @ {float(c['vdd']):g} V"
    except (KeyError, TypeError, ValueError):
        pass
    if "iterations" in c:
        t += f" #{c['iterations']}"
    return t


def cond_at(entry, i):
    c = entry.get("conditions") or []
    return c[i] if 0 <= i < len(c) else None


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']} .. {row['max']}"
    if "min" in row:
        return f">= {row['min']}"
    if "max" in row:
        return f"<= {row['max']}"
    return ""


def applies(spec, row, src):
    """the row runs on src: a source of every row, or one the row adds (`also`)"""
    return src in spec.get("sources", []) or src in (row.get("also") or [])


def load_results(build, src):
    """{"param.result": entry} of build/results/ota.<src>.json; None when the
    file is not there or not readable (every row of that source: not run)"""
    f = os.path.join(build, "results", f"{BLOCK}.{src}.json")
    try:
        return {f"{e['param']}.{e['result']}": e for e in json.load(open(f))}
    except (OSError, ValueError, KeyError, TypeError) as e:
        if os.path.exists(f):
            print(f"ota.py: {f} unreadable ({e}); its rows show as not run", file=sys.stderr)
        return None


def run_form(build, src):
    """`ci` or `full`: the form the source's CACE datasheet was written for"""
    try:
        head = open(os.path.join(build, "cace", BLOCK, "ws", src, "cace", f"{BLOCK}.yaml")).readline()
    except OSError:
        return None
    return "ci" if "(ci)" in head else "full"


def shift(base, other):
    """other - base, absolute and in % of |base| (None where base is 0)"""
    d = other - base
    return d, (100.0 * d / abs(base) if base != 0 else None)


def all_valued(vals):
    """every run of a row gave a number"""
    return all(x is not None and math.isfinite(x) for x in vals)


def side_by_side(spec, results):
    """one record per spec row: for every source the row runs on its worst
    run (value, corner, margin, pass) or status `not run`; sources the row
    does not run on have status `n/a`; the shift of each extracted source's
    worst from the schematic's. results: {source: load_results() or None}."""
    out = []
    for r in spec["rows"]:
        rec = {"id": r["id"], "unit": r.get("unit", ""), "limit": limit_text(r), "src": {}, "shift": {}}
        for s in SOURCES:
            if not applies(spec, r, s):
                rec["src"][s] = {"status": "n/a"}
                continue
            e = (results.get(s) or {}).get(r["id"])
            w = worst_run(r, e)
            if w is None:
                rec["src"][s] = {"status": "not run"}
                continue
            i, v, m = w
            vals = e["values"]
            # judged against spec/ (the one source), not CACE's verdict at run
            # time: every run has a value and the worst is inside the limit
            rec["src"][s] = {"status": "ok", "worst": v, "index": i, "margin": m, "corner": corner(cond_at(e, i)),
                             "pass": m >= 0 and all_valued(vals),
                             "runs": len(vals), "no_value": sum(1 for x in vals if x is None or not math.isfinite(x)),
                             "run": e.get("run")}
        base = rec["src"]["schematic"]
        for s in SOURCES[1:]:
            o = rec["src"][s]
            if base["status"] == "ok" and o["status"] == "ok":
                d, p = shift(base["worst"], o["worst"])
                rec["shift"][s] = {"abs": d, "pct": p}
        out.append(rec)
    return out


def shift_summary(sbs):
    """row -> {source: {status, worst, corner, margin, pass, unit, limit
    [, shift_abs, shift_pct]}} for build/docs/ota_shift.json; status `ok`,
    `not run` (worst null) or `n/a` (the row does not run on that source)"""
    out = {}
    for rec in sbs:
        d = {}
        for s in SOURCES:
            x = rec["src"][s]
            d[s] = {"status": x["status"], "worst": x.get("worst"), "corner": x.get("corner"),
                    "margin": x.get("margin"), "pass": x.get("pass"), "unit": rec["unit"], "limit": rec["limit"]}
            if s in rec["shift"]:
                d[s]["shift_abs"] = rec["shift"][s]["abs"]
                d[s]["shift_pct"] = rec["shift"][s]["pct"]
        out[rec["id"]] = d
    return out


def side_by_side_md(sbs, build, results):
    def val(x, unit):
        if x["status"] != "ok":
            return x["status"] if x["status"] == "not run" else "–"
        t = f"{x['worst']:.4g} {unit}".strip()
        if x["no_value"]:
            t += f" ({x['no_value']}/{x['runs']} runs no value)"
        return t

    def sh(rec, s):
        z = rec["shift"].get(s)
        if not z:
            return "not run" if rec["src"][s]["status"] != "n/a" else "–"
        return f"{z['abs']:+.3g}" + ("" if z["pct"] is None else f" ({z['pct']:+.3g}%)")

    def pf(x):
        return {"ok": "PASS" if x.get("pass") else "FAIL", "not run": "not run"}.get(x["status"], "–")

    runs = []
    forms = set()
    for s in SOURCES:
        f = run_form(build, s)
        if results.get(s) is None:
            runs.append(f"{s}: not run")
            continue
        rn = sorted({e.get("run") for e in results[s].values() if e.get("run")})
        forms.add(f)
        runs.append(f"{s}: {', '.join(rn) or '?'} ({'CI form' if f == 'ci' else 'full form' if f == 'full' else 'form ?'})")
    L = ["", "## Schematic and extracted side by side", "",
         "Each row's worst run (the value nearest its limit: smallest for a min limit, largest for a max limit, "
         "the nearer side for a range) on the schematic, on the C-extracted layout (pex) and, for the rows that "
         "also run on the R+C extraction, on rcx; the shift is the extracted worst minus the schematic worst "
         "(in % of the schematic's), so a negative shift lowers the figure. The worst corners may differ between "
         "sources (last column). `not run`: no result for a source the row runs on (`make check` fails it); "
         "`–`: the row does not run on that source. " + "; ".join(runs) + ".", ""]
    if len(forms) > 1:
        L += ["**The sources ran different forms (CI and full): the shifts mix corner sets.**", ""]
    L += ["| row | limit | schematic | pex | pex − sch | rcx | rcx − sch | pass sch / pex / rcx | worst corner sch / pex / rcx |",
          "|---|---|---|---|---|---|---|---|---|"]
    for rec in sbs:
        u = rec["unit"]
        x = rec["src"]
        cs = " / ".join(x[s].get("corner", "–" if x[s]["status"] == "n/a" else "not run") for s in SOURCES)
        L.append(f"| {rec['id']} | {(rec['limit'] + ' ' + u).strip()} | {val(x['schematic'], u)} | {val(x['pex'], u)} | {sh(rec, 'pex')} | "
                 f"{val(x['rcx'], u)} | {sh(rec, 'rcx')} | {' / '.join(pf(x[s]) for s in SOURCES)} | {cs} |")
    return L


def layout_md(build):
    """docs/ota_layout.png from the GDS (KLayout through $PYTHON_EXE) and the
    output of scripts/layout_check.py; a missing GDS or tool is said, not fatal"""
    gds = os.path.abspath(os.path.join(build, "layout", f"{BLOCK}.gds"))
    png = os.path.join(ROOT, "docs", f"{BLOCK}_layout.png")
    L = ["", "## Layout", ""]
    if not os.path.isfile(gds):
        return L + [f"No layout: {os.path.relpath(gds, ROOT)} is not there (`make build/layout/ota.gds`)."]
    render = ("import sys, klayout.lay as lay\n"
              "lv = lay.LayoutView(); lv.load_layout(sys.argv[1], 0); lv.max_hier(); lv.zoom_fit()\n"
              "lv.save_image(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))\n")
    drawn = False
    for w, h in ((900, 1800), (700, 1400), (500, 1000), (350, 700)):
        try:
            r = subprocess.run([PYTHON_EXE, "-c", render, gds, png, str(w), str(h)], capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as e:
            r = None
            print(f"ota.py: layout picture not drawn ({e})", file=sys.stderr)
            break
        if r.returncode != 0 or not os.path.isfile(png):
            print(f"ota.py: layout picture not drawn: {r.stderr.strip()[-400:]}", file=sys.stderr)
            break
        if os.path.getsize(png) < PNG_MAX:
            drawn = True
            break
    if drawn:
        L += [f"Every layer of {os.path.relpath(gds, ROOT)}, all hierarchy levels (KLayout, {w} x {h} px).", "",
              f"![layout]({BLOCK}_layout.png)", ""]
    else:
        L += [f"(The picture could not be drawn with {PYTHON_EXE}; see the message of scripts/doc/ota.py.)", ""]
    cmd = [PYTHON_EXE, os.path.join(ROOT, "scripts", "layout_check.py"), gds, BLOCK]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, timeout=600)
        out, rc = (r.stdout + r.stderr).rstrip().splitlines(), r.returncode
    except (OSError, subprocess.TimeoutExpired) as e:
        out, rc = [f"not run: {e}"], None
    L += ["Floorplan, guard rings and the input pair's common centroid: the output of "
          f"`$PYTHON_EXE scripts/layout_check.py {os.path.relpath(gds, ROOT)} {BLOCK}` (exit {rc}).", "", "```"]
    L += out + ["```"]
    return L




def main():
    build = sys.argv[1]
    src = sys.argv[2] if len(sys.argv) > 2 else "schematic"
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ota.yaml")))
    # every source's results read once: the main table is the `src` one
    results = {s_: load_results(build, s_) for s_ in SOURCES}
    byid, rform = results.get(src), run_form(build, src)
    if byid is None or rform is None:
        sys.exit(f"ota.py: no {src} run in {build} (results or CACE datasheet missing)")
    form = "CI form (typical and the two measured extremes)" if rform == "ci" else "full form (all corners)"
    L = ["# ota: telescopic OTA with wide-swing bias and SC CMFB", "",
         f"GENERATED by scripts/doc/ota.py from the {src} run, {form}; `make datasheet` rewrites it.", "",
         "Design notes: docs/ota_design.md. Rows: spec/ota.yaml. Each row's worst corner (device_RC_temp @ supply)",
         "and its margin to the limit; `brief` is the design or issue figure beside it.", "",
         "| row | worst | corner | limit | margin | pass | brief / design |", "|---|---|---|---|---|---|---|"]
    for r in spec["rows"]:
        e = byid.get(r["id"])
        w = worst_run(r, e)
        if w is None:
            L.append(f"| {r['id']} | not run | | {limit_text(r)} | | FAIL | {r.get('brief', '')} |")
            continue
        i, v, margin_ = w
        L.append(f"| {r['id']} | {v:.4g} {r.get('unit', '')} | {corner(cond_at(e, i))} | {limit_text(r)} | "
                 f"{margin_:.3g} | {'PASS' if margin_ >= 0 and all_valued(e['values']) else 'FAIL'} | {r.get('brief', '')} |")
    # every row on each netlist source side by side, and the shift the extraction brings
    sbs = side_by_side(spec, results)
    L += side_by_side_md(sbs, build, results)
    os.makedirs(os.path.join(build, "docs"), exist_ok=True)
    with open(os.path.join(build, "docs", "ota_shift.json"), "w") as fh:
        json.dump(shift_summary(sbs), fh, indent=1)
    # operating-point table: every saturated device, its worst margin over the corners run
    worst = {}
    for cond, d in runs_of(build, BLOCK, src, "op"):
        f = side(d, ".optable")
        if not f:
            continue
        for name, t in optable(f).items():
            if name not in worst or t["mg"] < worst[name][2]:
                worst[name] = (t["vds"], t["vdsat"], t["mg"], t["id"], f"{cond['pvt']} @ {float(cond['vdd']):g} V", t["kind"])
    L += ["", "## Operating point: Vds - Vdsat of every saturated device (worst corner)", "",
          "Switches of the CMFB and the neutralisation capacitors MN1/MN2 (channel off) are not in saturation by design.", "",
          "| device | type | Vds (V) | Vdsat (V) | Vds - Vdsat (V) | Id (uA) | corner |", "|---|---|---|---|---|---|---|"]
    for name in sorted(worst, key=lambda k: worst[k][2]):
        vds, vdsat, mg, idd, where, kind = worst[name]
        L.append(f"| {name[1:].upper()} | {kind} | {vds:.3f} | {vdsat:.3f} | {mg:.3f} | {abs(idd) * 1e6:.1f} | {where} |")
    # the noise budget: the hold configuration's output noise against the
    # filter's 250 uVrms and the hand analysis' figure for the same part
    nz = byid.get("noise.vout_uVrms")
    if nz and nz["values"]:
        des = yaml.safe_load(open(os.path.join(ROOT, "spec", "interp_l2_design.yaml")))
        comp = des["noise"]["components_half_v2"]
        hand = math.sqrt(2 * (comp["adb_sw"] + comp["adb_ota"])) * 1e6
        w = des["noise"]["adb_weight"]
        lim = float(des["noise"]["limit_uvrms"])
        worst = max(nz["values"])
        share = 2 * w * (worst * 1e-6) ** 2 / 2 / (lim * 1e-6) ** 2
        L += ["", "## Noise against the budget", "",
              f"Hold-configuration output noise (switches and OTA, 100 kHz - 10 GHz): worst {worst:.0f} uVrms "
              f"differential; the hand analysis' figure for the same part (adb_sw + adb_ota, 27 C) is {hand:.0f} uVrms. "
              f"Weighted as the filter weighs a delay block ({w:.2f}), it takes {100 * share:.0f}% of the "
              f"{lim:.0f} uVrms budget in power (the delay blocks' allocation, kT/C included, is 45%). "
              f"gamma = 1 + gm_load/gm_in measured {min(byid['noise.gamma']['values']):.2f}-"
              f"{max(byid['noise.gamma']['values']):.2f} (hand analysis 1.6)."]
    # static HD3 from each corner's DC transfer: the input a closed loop of
    # feedback factor beta needs for output y is vid(y)/beta; its third
    # harmonic over a full-scale sine is the distortion the gain's fall
    # toward the edges adds (the reason for the edge-gain limit)
    L += ["", "## Static HD3 from the open-loop DC transfer", "",
          "A full-scale sine (1 V amplitude, differential) through the measured transfer, closed at feedback factor beta "
          "(0.87: delay-block hold; 0.39: accumulator). Static only: settling adds its own.", "",
          "| corner | edge gain (dB) | HD3 beta 0.87 (dB) | HD3 beta 0.39 (dB) |", "|---|---|---|---|"]
    edge = byid.get("openloop.a_edge_dB")
    for n, (cond, d) in enumerate(runs_of(build, BLOCK, src, "openloop")):
        f = side(d, ".transfer")
        if not f:
            continue
        a = np.loadtxt(f)
        vid, vod = 2 * a[:, 0], a[:, 1]
        y = float(spec["operating"]["vfs"]) * np.sin(2 * np.pi * np.arange(1024) / 1024)
        hd = []
        for beta in (0.87, 0.39):
            e = np.interp(y, vod, vid) / beta
            h3 = abs(np.fft.rfft(e)[3]) / 512
            hd.append(20 * np.log10(max(h3, 1e-15) / float(spec["operating"]["vfs"])))
        eg = ""
        if edge:
            for c, v in zip(edge["conditions"], edge["values"]):
                if c["pvt"] == cond["pvt"] and float(c["vdd"]) == float(cond["vdd"]):
                    eg = f"{v:.1f}"
        L.append(f"| {cond['pvt']} @ {float(cond['vdd']):g} V | {eg} | {hd[0]:.1f} | {hd[1]:.1f} |")
    # plots: both loops at the typical point, the settling step at every corner run
    fig, ax = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for param, lab in (("loopgain", "differential"), ("cmfb_loop", "CMFB")):
        for cond, d in runs_of(build, BLOCK, src, param):
            if cond["pvt"].startswith("tt_") and float(cond["vdd"]) == 3.0 and side(d, ".bode"):
                a = np.loadtxt(side(d, ".bode"))
                ax[0].semilogx(a[:, 0], a[:, 1], label=f"{lab} ({cond['pvt']})")
                ax[1].semilogx(a[:, 0], a[:, 3], label=f"{lab} ({cond['pvt']})")
    ax[0].set_ylabel("loop gain (dB)"); ax[0].axhline(0, color="k", lw=0.5); ax[0].legend(fontsize=7)
    ax[1].set_ylabel("phase (deg)"); ax[1].set_xlabel("frequency (Hz)")
    fig.suptitle("ota: loop gains, Tian probe, hold configuration, 3.0 V", fontsize=9)
    fig.tight_layout(); fig.savefig(os.path.join(ROOT, "docs", "ota_loops.png"), dpi=80); plt.close(fig)
    # settling: every corner in grey, the typical point and the slowest in colour
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    t_step = float(spec["timing"]["t_step"]) * 1e-9
    t_win = float(spec["timing"]["t_window"])
    ts = byid.get("settling.t_settle_ns")
    slow = None
    if ts and ts["values"]:
        c = ts["conditions"][int(np.argmax(ts["values"]))]
        slow = (c["pvt"], float(c["vdd"]))
    for cond, d in runs_of(build, BLOCK, src, "settling"):
        f = side(d, ".wave")
        if not f:
            continue
        a = np.loadtxt(f)
        t, v = (a[:, 0] - t_step) * 1e9, a[:, 1]
        err = np.abs(v - v[t > t[-1] - 50].mean())
        key = (cond["pvt"], float(cond["vdd"]))
        hot = key == slow or (cond["pvt"].startswith("tt_") and "_27" in cond["pvt"] and key[1] == 3.0)
        kw = dict(lw=1.0, zorder=3, label=f"{key[0]} @ {key[1]:g} V" + (" (slowest)" if key == slow else "")) if hot \
            else dict(lw=0.5, color="0.75")
        ax[0].plot(t, v, **kw)
        ax[1].semilogy(t, np.maximum(err, 1e-6), **kw)
    for x in ax:
        x.axvline(t_win, color="k", ls="--", lw=0.6)
    ax[1].axhline(float(spec["operating"]["tol"]), color="r", lw=0.6)
    ax[0].set_ylabel("vod (V)"); ax[0].legend(fontsize=7)
    ax[1].set_ylabel("|vod - final| (V)"); ax[1].set_ylim(1e-5, 3)
    ax[1].set_xlim(-10, 200); ax[1].set_xlabel("time after branch B closes (ns); window dashed, tol red")
    fig.suptitle("ota: full-scale step in the hold configuration, every corner run (grey)", fontsize=9)
    fig.tight_layout(); fig.savefig(os.path.join(ROOT, "docs", "ota_settling.png"), dpi=80); plt.close(fig)
    # noise spectrum (input-referred) at the typical point, and the offset histogram
    fig, ax = plt.subplots(figsize=(6, 3))
    for cond, d in runs_of(build, BLOCK, src, "noise"):
        f = side(d, ".spectrum")
        if f and (cond["pvt"].startswith("tt_") or cond["pvt"] == byid["noise.en_1m_nV"]["conditions"][
                int(np.argmax(byid["noise.en_1m_nV"]["values"]))]["pvt"]) and float(cond["vdd"]) == 3.0:
            a = np.loadtxt(f)
            ax.loglog(a[:, 0], a[:, 1] * 1e9, label=f"{cond['pvt']} @ 3 V")
    ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("input noise (nV/sqrt(Hz))"); ax.legend(fontsize=7)
    ax.set_title("ota: input-referred noise, differential", fontsize=9); ax.grid(True, which="both", lw=0.3)
    fig.tight_layout(); fig.savefig(os.path.join(ROOT, "docs", "ota_noise.png"), dpi=80); plt.close(fig)
    vos = byid.get("offset_mc.vos")
    if vos and vos["values"]:
        fig, ax = plt.subplots(figsize=(6, 3))
        groups = {}
        for c, v in zip(vos["conditions"], vos["values"]):
            groups.setdefault(c["pvt"], []).append(v)
        ax.hist(list(groups.values()), bins=12, label=list(groups), stacked=False)
        ax.set_xlabel("input-referred offset (mV)"); ax.set_ylabel("samples"); ax.legend(fontsize=7)
        ax.set_title(f"ota: offset over {len(vos['values'])} fixed-seed mismatch samples", fontsize=9)
        fig.tight_layout(); fig.savefig(os.path.join(ROOT, "docs", "ota_offset.png"), dpi=80); plt.close(fig)
    L += ["", "![loop gains](ota_loops.png)", "", "![settling](ota_settling.png)", "",
          "![noise](ota_noise.png)", "", "![offset](ota_offset.png)", ""]
    L += layout_md(build) + [""]
    open(os.path.join(ROOT, "docs", "ota.md"), "w").write("\n".join(L) + "\n")
    print("docs/ota.md, its plots and build/docs/ota_shift.json written")


if __name__ == "__main__":
    main()
