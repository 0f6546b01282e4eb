#!/usr/bin/env python3
"""Matching proof of a MOS group primitive from its C-extracted netlist.

usage: match_check.py KIND GDS CELL REF_SPICE RUN_DIR [--params "GENERATOR PARAMS"]

The device type and the intended ratios come from the generator's parameter
dict (type, default n; ratios, default 1 1), read by tclsh.

KIND diffpair: pins (ga gb da db s b) in the generator netlist's order. Devices
  off (gates at the source), drains 1 V from the source; 1 MHz AC on one node,
  every other pin AC-grounded: C = Im(I) / (2 pi f). Drain A against drain B
  and gate A against gate B must agree within 1% or 0.2 fF, whichever is larger.
KIND mirror: pins (s g gc d0 .. dn b). Reference current 20 uA into d0 with
  g tied to d0 (the reference branch's diode, through its cascode), gc 0.5 V
  beyond g (wide-swing bias); every other branch's drain held at V(d0) by a
  bench VCVS: I(d_i)/I(d0) must equal ratios[i]/ratios[0] within 0.5%. The
  same with the other drains 1 V above d0 is printed: the cascode's job.
KIND mimtops: a mimratio array whose capacitors have top plates of their own
  (parameters caps and tops): each capacitor's C between its two plates over
  the average unit's against its unit count (0.5%), and the parasitic C of
  each top plate to everything but its own bottom plate, capacitors of equal
  count alike within 1% or 0.2 fF (the virtual-ground side: it sets the
  feedback factor of a delay block's branch).
The corner is fixed: tt, 27 C (scripts/corners.py include). Extraction by
magic/pex_cell.tcl (capacitance and coupling, cthresh 0), as sample_branch's.
Exit 0 when the check passes, 1 when it fails, 2 on a tool error, 3 nokit.
"""
import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import corners  # noqa: E402

VDD = 3.3
PAIR_REL, PAIR_ABS = 0.01, 0.2e-15   # diffpair: 1% or 0.2 fF, whichever is larger
MIRROR_TOL = 0.005                   # mirror ratio error
RATIO_TOL = 0.005                    # MiM ratio where the hand analysis names no tolerance


def pair_ok(ca, cb):
    """(passes, tolerance): A and B capacitances within 1% or 0.2 fF"""
    tol = max(PAIR_REL * max(ca, cb), PAIR_ABS)
    return abs(ca - cb) <= tol * (1 + 1e-12), tol


def ratio_ok(err, tol):
    return abs(err) <= tol * (1 + 1e-12)


def tcl_get(params, key, default):
    """a key of a Tcl parameter dict (the generators' form), or default"""
    script = "set p [lindex $argv 0]; puts [expr {[dict exists $p [lindex $argv 1]] ? [dict get $p [lindex $argv 1]] : [lindex $argv 2]}]"
    r = subprocess.run(["tclsh", "/dev/stdin", params, key, default], input=script, capture_output=True, text=True)
    if r.returncode:
        print(f"match_check: bad parameter dict {params!r}: {r.stderr}")
        sys.exit(2)
    return r.stdout.strip()


def extract(gds, cell, run):
    env = dict(os.environ, NORGEN_GDS=os.path.abspath(gds), NORGEN_NAME=cell, NORGEN_OUT=run)
    rc = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech", "magic",
                      os.environ.get("PDK", "sky130A") + ".magicrc")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(ROOT, "magic", "pex_cell.tcl")],
                       cwd=run, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    out = os.path.join(run, cell + ".pex.spice")
    if r.returncode or not os.path.isfile(out):
        print(r.stdout[-2000:], r.stderr[-2000:])
        sys.exit(2)
    # the substrate node magic names VSUBS is ground; left floating it makes
    # ngspice's operating point singular (a pMOS cell's well is not the substrate)
    text = open(out).read()
    tied = re.sub(r"\bVSUBS\b", "0", text)
    with open(out, "w") as f:
        f.write(tied)
    return out


def pins_of(spice, cell):
    for line in open(spice):
        f = line.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    print(f"match_check: no .subckt {cell} in {spice}")
    sys.exit(2)


def ngspice(run, name, deck):
    with open(os.path.join(run, "pvt.spice"), "w") as f:
        f.write(corners.pvt_text("tt_nn_27"))
    p = os.path.join(run, name + ".spice")
    with open(p, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", p], cwd=run, capture_output=True, text=True)
    vals = {m.group(1): float(m.group(2)) for m in re.finditer(r"^MEAS (\S+) (\S+)$", r.stdout + r.stderr, re.M)}
    if not vals:
        print((r.stdout + r.stderr)[-2000:])
        sys.exit(2)
    return vals


def diffpair(pex, cell, pins, typ, run):
    ga, gb, da, db, s, b = pins
    rail = 0.0 if typ == "n" else VDD
    vd = rail + (1.0 if typ == "n" else -1.0)
    bias = {ga: rail, gb: rail, s: rail, b: rail, da: vd, db: vd}
    nodes = [da, db, ga, gb]
    src = "\n".join(f"V{n} {n} 0 dc {bias[n]} ac 0" for n in pins)
    ctl = []
    for i, n in enumerate(nodes):
        ctl.append(f"alter @V{n}[acmag] = 1")
        ctl.append("ac lin 1 1meg 1meg")
        ctl.append(f"let c{i} = imag(-i(V{n})) / (2 * pi * 1e6)")
        ctl.append(f"set c{i} = $&c{i}")
        ctl.append(f"alter @V{n}[acmag] = 0")
    ctl += [f"echo MEAS {n} $c{i}" for i, n in enumerate(nodes)]
    deck = (f"* matching: {cell}\n.include pvt.spice\n.include {pex}\nX1 {' '.join(pins)} {cell}\n{src}\n"
            ".control\nset num_threads=1\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    v = ngspice(run, "diffpair_caps", deck)
    ok = True
    for a, bb, what in ((da, db, "drain"), (ga, gb, "gate")):
        ca, cb = v[a], v[bb]
        good, tol = pair_ok(ca, cb)
        ok &= good
        print(f"{what}: C({a}) = {ca * 1e15:.3f} fF, C({bb}) = {cb * 1e15:.3f} fF, difference "
              f"{(ca - cb) * 1e15:+.3f} fF ({(ca - cb) / max(ca, cb) * 100:+.2f}%), tolerance {tol * 1e15:.3f} fF: "
              f"{'PASS' if good else 'FAIL'}")
    return ok


def mirror(pex, cell, pins, typ, ratios, run):
    s, g, gc, *rest = pins
    ds, b = rest[:-1], rest[-1]
    if len(ratios) != len(ds):
        print(f"match_check: {len(ratios)} ratios for {len(ds)} branches")
        sys.exit(2)
    rail = 0.0 if typ == "n" else VDD
    sgn = 1 if typ == "n" else -1
    iref = 20e-6
    # wide-swing bias: the cascode gate sits 0.5 V beyond the mirror gate
    # (a bench VCVS), so the mirror devices keep about 0.4 V of Vds and the
    # cascodes stay saturated; the current source pushes iref into d0
    # (nMOS) or pulls it out (pMOS)
    lines = [f"Vs {s} 0 {rail}", f"Vb {b} 0 {rail}",
             f"Egc {gc} gco {g} 0 1", f"Vgco gco 0 {sgn * 0.5}", f"Vdg {ds[0]} {g} 0",
             (f"Iref 0 {ds[0]} {iref}" if typ == "n" else f"Iref {ds[0]} 0 {iref}"),
             "Voff off 0 0"]
    for i, d in enumerate(ds[1:], 1):
        lines.append(f"E{i} {d} m{i} {ds[0]} 0 1")
        lines.append(f"Vm{i} m{i} off 0")
    ctl = ["op"]
    for i in range(1, len(ds)):
        ctl += [f"let r{i} = abs(i(vm{i})) / {iref}", f"echo MEAS r{i} $&r{i}"]
    ctl += [f"alter voff dc = {sgn * 1.0}", "op"]
    for i in range(1, len(ds)):
        ctl += [f"let q{i} = abs(i(vm{i})) / {iref}", f"echo MEAS q{i} $&q{i}"]
    deck = (f"* matching: {cell}\n.include pvt.spice\n.include {pex}\nX1 {' '.join(pins)} {cell}\n"
            + "\n".join(lines) + "\n.control\nset num_threads=1\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    v = ngspice(run, "mirror_ratio", deck)
    ok = True
    for i in range(1, len(ds)):
        want = ratios[i] / ratios[0]
        got = v[f"r{i}"]
        err = got / want - 1
        good = ratio_ok(err, MIRROR_TOL)
        ok &= good
        print(f"branch {i}: I({ds[i]})/I({ds[0]}) = {got:.5f}, intended {want:.5f}, error {err * 100:+.3f}% "
              f"(limit 0.5%): {'PASS' if good else 'FAIL'}; with {ds[i]} 1 V {'above' if typ == 'n' else 'below'} "
              f"{ds[0]}: {v[f'q{i}']:.5f} ({(v[f'q{i}'] / want - 1) * 100:+.3f}%, printed)")
    return ok


def mimratio(pex, cell, pins, intended, ref, run, tol_file):
    """each capacitor's extracted C (bottom net <- common top) over the average
    unit's, against its unit count; centroid offsets from the generator's
    placement comments; parasitic of each bottom net to its neighbours"""
    *bots, top = pins
    caps = [b for b in bots if b in intended]
    if sorted(caps) != sorted(intended):
        print(f"match_check: capacitors {sorted(intended)} are not the cell's pins {bots}")
        sys.exit(2)
    tol = {}
    if tol_file and os.path.isfile(tol_file):
        import yaml
        tol = (yaml.safe_load(open(tol_file)).get("capacitors") or {}).get("ratio_tolerance") or {}
    src = "\n".join(f"V{n} {n} 0 dc 0 ac {1 if n == top else 0}" for n in pins)
    ctl = ["ac lin 1 1meg 1meg"]
    for n in bots:
        ctl += [f"let c = imag(i(V{n})) / (2 * pi * 1e6)", f"echo MEAS c_{n} $&c"]
    # each bottom net's capacitance to everything but the top (its neighbours)
    for n in bots:
        ctl += [f"alter @V{top}[acmag] = 0", f"alter @V{n}[acmag] = 1", "ac lin 1 1meg 1meg",
                f"let t = imag(-i(V{n})) / (2 * pi * 1e6) - imag(i(V{top})) / (2 * pi * 1e6)",
                f"echo MEAS p_{n} $&t", f"alter @V{n}[acmag] = 0"]
    deck = (f"* ratios: {cell}\n.include pvt.spice\n.include {pex}\nX1 {' '.join(pins)} {cell}\n{src}\n"
            ".control\nset num_threads=1\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    v = ngspice(run, "mim_ratios", deck)
    # placement: '* unit R C CAP' comments of the generator netlist
    pos = {}
    for line in open(ref):
        f = line.split()
        if len(f) == 5 and f[:2] == ["*", "unit"]:
            pos.setdefault(f[4], []).append((int(f[2]), int(f[3])))
    rows = [r for r, c in sum(pos.values(), [])]
    cols = [c for r, c in sum(pos.values(), [])]
    cy, cx = (max(rows) + min(rows)) / 2, (max(cols) + min(cols)) / 2
    total_c = sum(v[f"c_{n}"] for n in caps)
    unit = total_c / sum(intended.values())
    ok = True
    print(f"unit (average) {unit * 1e15:.3f} fF; tolerance per capacitor: the hand analysis' 1 dB image cost "
          f"where it names the capacitor, else 0.5%")
    for n in caps:
        c = v[f"c_{n}"]
        want = intended[n]
        ratio = c / unit
        err = ratio / want - 1
        t = float(tol.get(n, RATIO_TOL))
        good = ratio_ok(err, t)
        ok &= good
        ps = pos.get(n, [])
        off = (math.hypot(sum(cc for r, cc in ps) / len(ps) - cx, sum(r for r, cc in ps) / len(ps) - cy)
               if ps else float("nan"))
        print(f"{n}: C = {c * 1e15:9.3f} fF, ratio {ratio:8.4f} for {want} units, error {err * 100:+.4f}% "
              f"(tolerance {t * 100:.4f}%), centroid offset {off:.3f} pitch, parasitic to neighbours "
              f"{v[f'p_{n}'] * 1e15:.3f} fF: {'PASS' if good else 'FAIL'}")
    return ok


def mimtops(pex, cell, pins, caps, tops, run):
    """independent capacitors: plate-to-plate C against the unit counts, and
    the top plates' parasitics alike"""
    missing = [n for n in list(caps) + list(tops.values()) if n not in pins]
    if missing:
        print(f"match_check: nets {missing} are not the cell's pins {pins}")
        sys.exit(2)
    src = "\n".join(f"V{n} {n} 0 dc 0 ac 0" for n in pins)
    ctl = ["ac lin 1 1meg 1meg"]
    for b, t in tops.items():
        # top driven: the current out of the bottom's source is C(b, t); the
        # top's own source current less that is its parasitic to the rest
        ctl += [f"alter @V{t}[acmag] = 1", "ac lin 1 1meg 1meg",
                f"let cb = imag(i(V{b})) / (2 * pi * 1e6)", f"echo MEAS c_{b} $&cb",
                f"let ct = imag(-i(V{t})) / (2 * pi * 1e6) - cb", f"echo MEAS p_{t} $&ct",
                f"alter @V{t}[acmag] = 0"]
    deck = (f"* own-top capacitors: {cell}\n.include pvt.spice\n.include {pex}\nX1 {' '.join(pins)} {cell}\n{src}\n"
            ".control\nset num_threads=1\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    v = ngspice(run, "mim_tops", deck)
    unit = sum(v[f"c_{b}"] for b in caps) / sum(caps.values())
    ok = True
    print(f"unit (average) {unit * 1e15:.3f} fF; ratio tolerance {RATIO_TOL * 100:.1f}%, top parasitics of equal capacitors within 1% or 0.2 fF")
    for b, n in caps.items():
        c = v[f"c_{b}"]
        err = c / unit / n - 1
        good = ratio_ok(err, RATIO_TOL)
        ok &= good
        print(f"{b} -> {tops[b]}: C = {c * 1e15:9.3f} fF for {n} units, error {err * 100:+.4f}%, "
              f"top parasitic {v[f'p_{tops[b]}'] * 1e15:.3f} fF: {'PASS' if good else 'FAIL'}")
    for cnt in sorted(set(caps.values())):
        same = [tops[b] for b, n in caps.items() if n == cnt]
        ps = [v[f"p_{t}"] for t in same]
        if len(ps) > 1:
            good, tol = pair_ok(max(ps), min(ps))
            ok &= good
            print(f"top parasitics of the {cnt}-unit capacitors {same}: spread {(max(ps) - min(ps)) * 1e15:.3f} fF "
                  f"(tolerance {tol * 1e15:.3f} fF): {'PASS' if good else 'FAIL'}")
    return ok


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=["diffpair", "mirror", "mimratio", "mimtops"])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("ref")
    ap.add_argument("run")
    ap.add_argument("--params", default="")
    ap.add_argument("--intended", help="mimratio, mimtops: the intended unit counts (default: the params' caps)")
    a = ap.parse_args()
    a.type = tcl_get(a.params, "type", "n")
    a.ratios = tcl_get(a.params, "ratios", "1 1")
    if a.type not in ("n", "p"):
        print(f"match_check: type {a.type}")
        return 2
    corners.kit_dir()
    os.makedirs(a.run, exist_ok=True)
    run = os.path.abspath(a.run)
    pex = extract(a.gds, a.cell, run)
    pins = pins_of(a.ref, a.cell)
    print(f"match {a.cell} ({a.kind}{', ' + a.type + 'MOS' if not a.kind.startswith('mim') else ''}, tt 27 C, C-extracted)")
    if a.kind == "mimtops":
        cnt = (a.intended or tcl_get(a.params, "caps", "")).split()
        tp = tcl_get(a.params, "tops", "").split()
        ok = mimtops(pex, a.cell, pins, {cnt[i]: int(cnt[i + 1]) for i in range(0, len(cnt), 2)},
                     {tp[i]: tp[i + 1] for i in range(0, len(tp), 2)}, run)
    elif a.kind == "mimratio":
        cnt = (a.intended or tcl_get(a.params, "caps", "")).split()
        intended = {cnt[i]: int(cnt[i + 1]) for i in range(0, len(cnt), 2)}
        ok = mimratio(pex, a.cell, pins, intended, a.ref, run, os.path.join(ROOT, "spec", "interp_l2_design.yaml"))
    elif a.kind == "diffpair":
        ok = diffpair(pex, a.cell, pins, a.type, run)
    else:
        ok = mirror(pex, a.cell, pins, a.type, [int(x) for x in a.ratios.split()], run)
    print(f"match {a.cell}: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
