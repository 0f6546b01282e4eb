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
both through the tools' Python ($PYTHON_EXE, which has klayout). The
parts every block's datasheet shares are in scripts/doc/sheet.py.
"""
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import yaml  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import (ROOT, SOURCES, head_md, layout_md, load_results, rows_md, run_form, save_png,  # noqa: E402
                   side_by_side, side_by_side_md, write_shift_json)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from cace_runs import optable, runs_of, side  # noqa: E402

BLOCK = "ota"


def main():
    build = sys.argv[1]
    src = sys.argv[2] if len(sys.argv) > 2 else "schematic"
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ota.yaml")))
    # every source's results read once: the main table is the `src` one
    results = {s_: load_results(build, BLOCK, s_) for s_ in SOURCES}
    byid, rform = results.get(src), run_form(build, BLOCK, src)
    if byid is None or rform is None:
        sys.exit(f"ota.py: no {src} run in {build} (results or CACE datasheet missing)")
    L = head_md(BLOCK, "telescopic OTA with wide-swing bias and SC CMFB", src, rform) + rows_md(spec, byid)
    # every row on each netlist source side by side, and the shift the extraction brings
    sbs = side_by_side(spec, results)
    L += side_by_side_md(sbs, build, BLOCK, results)
    write_shift_json(build, BLOCK, sbs)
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
    save_png(fig, "ota_loops.png")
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
    save_png(fig, "ota_settling.png")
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
    save_png(fig, "ota_noise.png")
    vos = byid.get("offset_mc.vos")
    if vos and vos["values"]:
        fig, ax = plt.subplots(figsize=(6, 3))
        groups = {}
        for c, v in zip(vos["conditions"], vos["values"]):
            groups.setdefault(c["pvt"], []).append(v)
        ax.hist(list(groups.values()), bins=12, label=list(groups), stacked=False)
        ax.set_xlabel("input-referred offset (mV)"); ax.set_ylabel("samples"); ax.legend(fontsize=7)
        ax.set_title(f"ota: offset over {len(vos['values'])} fixed-seed mismatch samples", fontsize=9)
        save_png(fig, "ota_offset.png")
    L += ["", "![loop gains](ota_loops.png)", "", "![settling](ota_settling.png)", "",
          "![noise](ota_noise.png)", "", "![offset](ota_offset.png)", ""]
    L += layout_md(build, BLOCK, "Floorplan, guard rings and the input pair's common centroid") + [""]
    open(os.path.join(ROOT, "docs", "ota.md"), "w").write("\n".join(L) + "\n")
    print("docs/ota.md, its plots and build/docs/ota_shift.json written")


if __name__ == "__main__":
    main()
