#!/usr/bin/env python3
"""docs/adb.md and its plots from the newest CACE runs of the delay block.

usage: scripts/doc/adb.py BUILD [SOURCE]   (make datasheet runs it)

Reads BUILD/results/adb.<source>.json of every netlist source, spec/adb.yaml
(rows, limits, brief figures, the clock plan), the tran bench's side files
(.wave: time, vod, time, vid of each corner run; cace/templates/adb/tran.sch)
and the sign-off reports (BUILD/netlist, BUILD/drc, BUILD/lvs, the layout
check). Writes docs/adb.md with the status of every sign-off step, each
row's worst on SOURCE and schematic / pex / rcx side by side with the
extraction's shift; docs/adb_held.png (the held output against the input
samples), docs/adb_offset.png (the offset samples with and without
autozero on each source), docs/adb_layout.png; BUILD/docs/adb_shift.json.
The parts every block's datasheet shares: scripts/doc/sheet.py.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import yaml  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import (ROOT, SOURCES, corner, head_md, layout_check, layout_md, load_results, rows_md,  # noqa: E402
                   run_form, save_png, side_by_side, side_by_side_md, status_md, write_shift_json)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from cace_runs import runs_of, side  # noqa: E402

BLOCK = "adb"
TIME_UNIT = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
PNG_MAX = 100_000  # bytes: every committed picture of this sheet


def reads(spec):
    """[(t_read, t_sample)] of the tran bench's judged outputs, periods 1 to
    n_periods-1 (spec/adb.yaml clock plan): the output of phase B of period
    m, read t_edge + t_window after the phase starts, is the sample taken in
    phase A of period 5 floor((m-1)/5) (mid-phase: the input is held there)"""
    tim = spec["timing"]
    u = TIME_UNIT[tim["unit"]]
    tph, T = tim["t_phase"] * u, 2 * tim["t_phase"] * u
    return [(m * T + tph + (tim["t_edge"] + tim["t_window"]) * u, 5 * ((m - 1) // 5) * T + tph / 2)
            for m in range(1, int(spec["operating"]["n_periods"]))]


def held_plot(build, src, spec, results):
    """docs/adb_held.png: the held output over the run at src's typical
    corner, and every corner's read error against its sample on each source
    that ran the tran bench; markdown lines about it"""
    rd = reads(spec)
    tr, tx = np.array([a for a, _ in rd]), np.array([b for _, b in rd])
    m = np.arange(1, len(tr) + 1)
    waves = {s: [(c, f) for c, d in runs_of(build, BLOCK, s, "tran") for f in [side(d, ".wave")] if f] for s in SOURCES}
    if not waves[src]:
        return ["", "## Held output", "", f"No tran side files (.wave) in the newest {src} run."]
    vlo = min(float(c["vdd"]) for c, _ in waves[src])
    typ = next((c for c, _ in waves[src] if c["pvt"].startswith("tt_") and float(c["vdd"]) == vlo), waves[src][0][0])
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.4), gridspec_kw={"height_ratios": [3, 2]})
    colour = {}  # one colour per corner on every source
    styles = ", ".join(f"{s} {ls}" for s, ls in zip(SOURCES, ("solid", "dashed", "dotted")) if waves[s])
    L = ["", "## Held output", "",
         f"The tran bench's pseudo-random sequence ({spec['operating']['n_periods']} samples, seed "
         f"{spec['operating']['seq_seed']}) through the block. Top: the held input and the output at {corner(typ)} "
         f"({src}) with the reads the rows judge. Bottom: every corner run's read minus the sample the clock plan "
         f"names, periods 1 to {len(tr)} (the reads of one sample are its taps 1-5); {styles}.", ""]
    for s, ls in zip(SOURCES, ("-", "--", ":")):
        worst = (0.0, None)
        for c, f in waves[s]:
            a = np.loadtxt(f)
            t, vod, vid = a[:, 0], a[:, 1], a[:, 3]
            err = (np.interp(tr, t, vod) - np.interp(tx, t, vid)) * 1e3
            if np.max(np.abs(err)) > worst[0]:
                worst = (float(np.max(np.abs(err))), corner(c))
            k = corner(c)
            new = k not in colour
            colour.setdefault(k, f"C{len(colour) % 10}")
            if s == src and c == typ:
                ax[0].plot(t * 1e6, vid, color="0.6", lw=0.8, label="input vid (held per period)")
                ax[0].plot(t * 1e6, vod, color="C0", lw=0.8, label=f"output vod, {k}")
                ax[0].plot(tr * 1e6, np.interp(tr, t, vod), "o", ms=3, color="C3", label="reads (phase B, t_bp before the hold opens)")
                ax[0].plot(tx * 1e6, np.interp(tx, t, vid), "x", ms=4, color="k", label="the sample each read holds")
            ax[1].plot(m, err, marker="o", ls=ls, ms=2, lw=0.7, color=colour[k], label=k if new else None)
        if worst[1] is None:
            continue
        # the read points here against the deck's own: the same largest error
        e = (results.get(s) or {}).get("tran.err_max_mV") or {}
        bench = max((v for v in e.get("values") or [] if v is not None), default=None)
        L.append(f"- {s}: largest |read - sample| recomputed from the waves {worst[0]:.3g} mV at {worst[1]}"
                 + ("" if bench is None else f"; the bench's own (tran.err_max_mV) {bench:.3g} mV"))
        if bench is not None and abs(bench - worst[0]) > 0.01 * max(bench, 1e-3):
            print(f"adb.py: {s} read errors from the waves ({worst[0]:.4g} mV) differ from tran.err_max_mV "
                  f"({bench:.4g} mV): the read points here and in tran.sch disagree", file=sys.stderr)
            L[-1] += " (**differs: the read points here and the deck's disagree**)"
    ax[0].set_ylabel("differential (V)"); ax[0].set_xlabel("time (us)", fontsize=8)
    ax[0].legend(fontsize=6, ncol=2, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    ax[1].set_ylabel("read - sample (mV)")
    ax[1].set_xlabel(f"output period m (taps 1-5 of samples 0, 5, 10); {styles}", fontsize=8)
    ax[1].axhline(0, color="k", lw=0.5); ax[1].legend(fontsize=5, ncol=3); ax[1].set_xticks(m)
    fig.suptitle(f"adb: held output of the tran bench, input samples of seed {spec['operating']['seq_seed']}", fontsize=9)
    save_png(fig, "adb_held.png")
    return L + ["", "![held output](adb_held.png)"]


def offset_plot(spec, results):
    """docs/adb_offset.png: offset_mc's per-sample offsets with and without
    autozero on each source that ran it, the rows' limits beside them"""
    lim = {r["id"]: r for r in spec["rows"]}
    fig, ax = plt.subplots(1, 2, figsize=(6, 2.8))
    L = ["", "## Offset", ""]
    for k, (res, row, title) in enumerate((("offset_mc.vos_az", "offset_mc.offset_3sigma_mV", "with autozero"),
                                           ("offset_mc.vos_noaz", "offset_mc.offset_noaz_3sigma_mV", "autozero off"))):
        ran = {s: (results.get(s) or {}).get(res) for s in SOURCES}
        vals = {s: [x for x in (e or {}).get("values") or [] if x is not None] for s, e in ran.items()}
        vals = {s: v for s, v in vals.items() if v}
        bins = np.histogram_bin_edges(sum(vals.values(), []), bins=12) if vals else 12  # one set: the sources compare
        for s, v in vals.items():
            e = ran[s]
            ax[k].hist(v, bins=bins, histtype="step", lw=1.2, label=f"{s} ({len(v)})")
            L.append(f"- {s}, {title}: {len(v)} samples of {', '.join(sorted({c['pvt'] for c in e['conditions']}))} pooled, "
                     f"mean {np.mean(v):+.3g} {e['unit']}, sigma {np.std(v, ddof=1):.3g} {e['unit']}")
        r = lim[row]
        x = float(r["max"] if "max" in r else r["min"])
        for sgn in (1, -1):
            ax[k].axvline(sgn * x, color="r", ls="--", lw=0.6)
        ax[k].set_title(f"{title}: {row.split('.')[1]} {'<=' if 'max' in r else '>='} {x:g} {r.get('unit', '')} (red)", fontsize=7)
        ax[k].set_xlabel(f"output offset ({r.get('unit', '')})", fontsize=8)
        ax[k].legend(fontsize=6)
    ax[0].set_ylabel("samples")
    fig.suptitle("adb: output offset over fixed-seed mismatch samples (input 0, one sample-hold cycle)", fontsize=8)
    save_png(fig, "adb_offset.png")
    return L + ["", "The red lines are the rows' limits on |mean| + 3 sigma, drawn at +/- for scale "
                "(a single sample is not judged).", "", "![offset](adb_offset.png)"]


def main():
    build = sys.argv[1]
    src = sys.argv[2] if len(sys.argv) > 2 else "schematic"
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", f"{BLOCK}.yaml")))
    results = {s_: load_results(build, BLOCK, s_) for s_ in SOURCES}
    byid, rform = results.get(src), run_form(build, BLOCK, src)
    if byid is None or rform is None:
        sys.exit(f"adb.py: no {src} run in {build} (results or CACE datasheet missing)")
    sbs = side_by_side(spec, results)
    check = layout_check(build, BLOCK) if os.path.isfile(os.path.join(build, "layout", f"{BLOCK}.gds")) else None
    status = ["## Status", "", *status_md(build, BLOCK, spec, sbs, results, check), "", f"## Rows ({src})", ""]
    L = head_md(BLOCK, "autozeroed mismatch-free delay block, two rotating hold branches per side "
                "(book Fig. 4-3(c), lines 1440-1478; Fig. 6-4, line 1985)", src, rform, status)
    L += rows_md(spec, byid)
    L += side_by_side_md(sbs, build, BLOCK, results)
    write_shift_json(build, BLOCK, sbs)
    L += held_plot(build, src, spec, results)
    L += offset_plot(spec, results)
    # the picture portrait as the block (about 1 : 1.4), every size under PNG_MAX tried in turn
    L += layout_md(build, BLOCK, "Guard rings, clock-bus shield and floorplan", check=check, png_max=PNG_MAX,
                   sizes=((700, 980), (560, 784), (420, 588), (350, 490))) + [""]
    open(os.path.join(ROOT, "docs", f"{BLOCK}.md"), "w").write("\n".join(L) + "\n")
    print(f"docs/{BLOCK}.md, its plots and {build}/docs/{BLOCK}_shift.json written")


if __name__ == "__main__":
    main()
