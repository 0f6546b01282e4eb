#!/usr/bin/env python3
"""pex_named_check.py BUILD [BLOCK ...] -- checks of scripts/pex_named.{sh,py}.

1. The hand-written hierarchical case (tests/cases/pex_named: schem.spice,
   flat.spice): the output is checked (below), ngspice finds the devices
   under their bench names (x1.xa.xm1, m = fingers) and the parts as
   subcircuits, and planted cases fail naming their fault: one finger
   removed, a device on an unlabelled net, two parts' internal nets with
   one name, a finger that fits devices of two parts.
2. Every BLOCK given (laid-out blocks): scripts/pex_named.sh on its layout,
   the output checked, and magic's raw netlist with one finger removed must
   make the writer fail.
Output checks, from the schematic flattened here independently of the
writer: every schematic device in the top subcircuit under its dotted path
with m = m*nf, each part (first top-level instance of each subcircuit) with
its devices under local names, the top ports in the schematic's order, and
the parasitic C conserved: every top cap in exactly one part, or split into
halves of its own value, sum(top) = sum(parts) + sum(split) (and the writer's
split comment agrees).  Prints one line per check; exit 1 on any failure.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "pex_named")
WRITER = os.path.join(ROOT, "scripts", "pex_named.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from pex_named import num, lines_of  # SPICE number and '+' line reader only

fails = 0


def check(ok, what):
    global fails
    print(("ok   " if ok else "FAIL ") + what)
    fails += 0 if ok else 1
    return ok


def subckts(path):
    """{name_lower: (ports, [element token lists])}"""
    subs, cur = {}, None
    for line in lines_of(path):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = subs[t[1].lower()] = ([p.lower() for p in t[2:]], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur[1].append(t)
    return subs


def mult(toks, keys):
    """product of the given parameters (m, nf) of one element, 1 if absent"""
    v = 1.0
    for t in toks:
        k, _, val = t.partition("=")
        if k.lower() in keys:
            v *= num(val)
    return int(round(v))


def expected(schem, block):
    """From the schematic: top ports, {path: fingers}, {top instance: (subckt, {local path: fingers})}"""
    subs = subckts(schem)

    def devices(name, prefix):
        out = {}
        for t in subs[name][1]:
            model = [x for x in t[1:] if "=" not in x][-1].lower()
            path = prefix + [t[0].lower()]
            if model in subs:
                out.update(devices(model, path))
            else:
                out[".".join(path)] = mult(t, ("m", "nf"))
        return out

    parts, conn = {}, {}
    for t in subs[block][1]:
        model = [x for x in t[1:] if "=" not in x][-1].lower()
        if model in subs and model not in [p[0] for p in parts.values()]:
            parts[t[0].lower()] = (model, devices(model, []))
            # the part's ports as the top names them (its instance's nets)
            conn[model] = dict(zip([p.lower() for p in subs[model][0]], [n.lower() for n in t[1:1 + len(subs[model][0])]]))
    return subs[block][0], devices(block, []), parts, conn


def check_output(out, schem, block, tag):
    ports, want, parts, conn = expected(schem, block)
    subs = subckts(out)
    top = subs.get(block.lower())
    if not check(top is not None, f"{tag}: top subcircuit {block} written"):
        return

    def devs_caps(sc, nets=None):
        devs, caps = {}, {}
        for t in sc[1]:
            if t[0][0].lower() == "x":
                devs[t[0].lower()] = mult(t, ("m",))
            elif t[0][0].lower() == "c":
                caps[t[0].lower()] = num(t[3])
                if nets is not None:
                    nets[t[0].lower()] = (t[1].lower(), t[2].lower())
        return devs, caps

    check(top[0] == ports, f"{tag}: top ports in the schematic's order ({' '.join(top[0])})")
    tnets = {}
    tdevs, tcaps = devs_caps(top, tnets)
    check(tdevs == want, f"{tag}: top has every schematic device with its m*nf ({len(want)} devices)"
          + ("" if tdevs == want else f": got {tdevs}, want {want}"))
    placed, split, halves_ok = 0.0, {}, True
    seen = {c: 0 for c in tcaps}
    # the top nets some part sees (its ports as its instance names them, its
    # internal nets by their own names): a cap between two nets no part sees
    # stays in the top alone (the block's own devices outside its parts)
    part_nets = set()
    for inst, (sname, pwant) in parts.items():
        sc = subs.get(sname)
        if not check(sc is not None, f"{tag}: part {inst} written as subcircuit {sname}"):
            continue
        check(sc[0] == subckts(schem)[sname][0], f"{tag}: part {sname} ports as the schematic's")
        pnets = {}
        pdevs, pcaps = devs_caps(sc, pnets)
        m = conn.get(sname, {})
        part_nets |= {m.get(n, n) for ab in pnets.values() for n in ab} | set(m.values())
        check(pdevs == pwant, f"{tag}: part {sname} has its devices (local names) with m*nf"
              + ("" if pdevs == pwant else f": got {pdevs}, want {pwant}"))
        for name, val in pcaps.items():
            base = re.sub(r"_s[ab]$", "", name)
            if base not in tcaps:
                check(False, f"{tag}: part cap {name} has no top cap {base}")
            elif base != name:  # a half of a split cap: the cap's own value
                halves_ok &= abs(val - tcaps[base]) <= 1e-6 * tcaps[base]
                split[base] = tcaps[base]
            else:
                placed += val
                seen[base] += 1
    if parts:
        check(halves_ok, f"{tag}: split halves carry their cap's value")
        # (the substrate node, which the writer never splits to, counts as unseen)
        sub = re.search(r"split to the substrate node '([^']*)'", open(out).read())
        sub = sub.group(1).lower() if sub else "0"
        alone = {c: v for c, v in tcaps.items() if not seen[c] and c not in split
                 and not ((set(tnets[c]) - {sub}) & part_nets)}
        once = all(seen[c] + (c in split) + (c in alone) == 1 for c in tcaps)
        check(once, f"{tag}: every top cap placed in exactly one part, split, or between nets no part sees")
        tot = sum(tcaps.values())
        rest = sum(split.values()) + sum(alone.values())
        check(abs(tot - placed - rest) <= 1e-9 * max(tot, 1e-18),
              f"{tag}: parasitic C conserved: top {tot * 1e15:.4f} fF = parts {placed * 1e15:.4f}"
              f" + split {sum(split.values()) * 1e15:.4f} + top only {sum(alone.values()) * 1e15:.4f} fF"
              f" ({len(tcaps)} caps, {len(split)} split, {len(alone)} top only)")
        m = re.search(r"pex_named: (\d+) parasitic caps .* total ([0-9.e+-]+) fF", open(out).read())
        check(m is not None and int(m.group(1)) == len(split) + len(alone)
              and abs(float(m.group(2)) - rest * 1e15) < 1e-3,
              f"{tag}: the writer's split comment agrees (no single part sees the split and top-only caps)")
    else:
        check(len(subs) == 1, f"{tag}: flat block, no parts written")


def writer(schem, flat, block, out, sub="vss"):
    r = subprocess.run([sys.executable, WRITER, "--schem", schem, "--ext", flat, "--block", block,
                        "--out", out, "--substrate", sub], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def planted(tag, schem, flat, block, d, must):
    """a planted fault: the writer must exit nonzero with `must` in its message"""
    rc, msg = writer(schem, flat, block, os.path.join(d, "planted.spice"))
    check(rc != 0 and must in msg, f"{tag}: writer fails: {msg.strip().splitlines()[-1][:150]}")


def edit(src, dst, fn):
    with open(dst, "w") as f:
        f.write(fn(open(src).read()))
    return dst


def ngspice_case(d, out):
    """the bench names ngspice gives the case's devices, and the parts as subcircuits"""
    lib = os.path.join(os.environ.get("PDK_ROOT", ""), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "ngspice", "sky130.lib.spice")
    if not os.path.isfile(lib):
        check(False, "case: ngspice smoke: no kit model library")
        return
    pf, nf = "msky130_fd_pr__pfet_g5v0d10v5", "msky130_fd_pr__nfet_g5v0d10v5"
    probes = [f"@m.x1.xa.xm1.{pf}[m]", f"@m.x1.xb.xm1.{nf}[m]", f"@m.x1.xmt.{nf}[m]",
              f"@m.xpa.xm1.{pf}[m]", f"@m.xpb.xm1.{nf}[m]"]
    deck = os.path.join(d, "smoke.spice")
    with open(deck, "w") as f:
        f.write(f"* pex_named case smoke\n.lib {lib} tt\n.include {out}\n"
                "x1 in out vdd 0 bias top\nxpa in mid vdd 0 bias half_a\nxpb mid out2 vdd 0 half_b\n"
                "vdd vdd 0 3.3\nvin in 0 1.5\nib vdd bias 1u\n.control\nset num_threads=1\nop\n"
                + "".join(f"print {p}\n" for p in probes) + ".endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=d)
    got = dict(re.findall(r"^(@\S+) = (\S+)", r.stdout, re.M))
    vals = [float(got.get(p, "nan")) for p in probes]
    check(vals == [4, 3, 1, 4, 3], f"case: ngspice names x1.xa.xm1 (m=4), x1.xb.xm1 (m=3), x1.xmt, "
          f"parts as subcircuits: {vals}")


def case(build):
    d = os.path.join(build, "pexnames", "check_case")
    os.makedirs(d, exist_ok=True)
    schem, flat = os.path.join(CASE, "schem.spice"), os.path.join(CASE, "flat.spice")
    out = os.path.join(d, "top.spice")
    rc, msg = writer(schem, flat, "top", out)
    if not check(rc == 0, f"case: writer runs ({msg.strip()[:150]})"):
        return
    check_output(out, schem, "top", "case")
    ngspice_case(d, out)
    planted("case, finger X2 removed", schem,
            edit(flat, os.path.join(d, "nofinger.spice"), lambda s: re.sub(r"^X2 .*\n", "", s, flags=re.M)),
            "top", d, "xa.XM1 (sky130_fd_pr__pfet_g5v0d10v5) has 3 finger(s) in the layout, schematic m*nf = 4")
    planted("case, unlabelled gate net", schem,
            edit(flat, os.path.join(d, "unlabelled.spice"), lambda s: s.replace("X12 y y", "X12 y a_10_20#")),
            "top", d, "X12 y a_10_20# vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 matches no schematic device")
    planted("case, internal net name in two parts",
            edit(schem, os.path.join(d, "collide.spice"), lambda s: re.sub(r"\by\b", "x", s)),
            flat, "top", d, "net name collision: 'x'")
    both = os.path.join(d, "ambiguous_schem.spice")
    edit(schem, both, lambda s: s.replace(
        "XC2 o vn", "XM3 o vp vn vn sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1\nXC2 o vn").replace(
        "XM3 y y", "XM4 a vp vn vn sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1\nXM3 y y"))
    planted("case, finger fits devices of two parts", both,
            edit(flat, os.path.join(d, "ambiguous.spice"), lambda s: s.replace(
                "C0 ", "X14 mid vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
                       "X15 mid vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\nC0 ")),
            "top", d, "matches devices of different parts: xa.XM3, xb.XM4")


def block(build, b):
    d = os.path.join(build, "pexnames", "check_" + b)
    run, out = os.path.join(d, "run"), os.path.join(d, b + ".spice")
    os.makedirs(d, exist_ok=True)
    r = subprocess.run([os.path.join(ROOT, "scripts", "pex_named.sh"), b, out, run],
                       capture_output=True, text=True, env=dict(os.environ, BUILD=build))
    if not check(r.returncode == 0, f"{b}: pex_named.sh runs on the layout: "
                 f"{(r.stdout + r.stderr).strip().splitlines()[0][:200] if (r.stdout + r.stderr).strip() else ''}"):
        print(r.stdout + r.stderr)
        return
    schem = os.path.join(build, "netlist", "schematic", b + ".spice")
    check_output(out, schem, b, b)
    flat = os.path.join(run, b + ".flat.spice")
    text = open(flat).read()
    # the top keeps magic's cap lines unchanged and all of its fingers
    raw_caps = sorted(l for l in text.splitlines() if re.match(r"C\d+ ", l))
    top_caps, in_top, fingers = [], False, 0
    for l in open(out).read().splitlines():
        in_top = (in_top or l.lower().startswith(".subckt " + b.lower() + " ")) and l != ".ends"
        if in_top and re.match(r"C\d+ ", l):
            top_caps.append(l)
        if in_top and l[:1].lower() == "x":
            fingers += mult(l.split(), ("m",))
    check(sorted(top_caps) == raw_caps, f"{b}: top keeps magic's {len(raw_caps)} cap lines unchanged")
    nraw = len(re.findall(r"^X\d+ ", text, re.M))
    check(fingers == nraw, f"{b}: top sum of m = magic's {nraw} devices (fingers)")
    gone = re.search(r"^X\d+ .*$", text, re.M).group(0)
    planted(f"{b}, one finger removed ({gone.split()[0]})", schem,
            edit(flat, os.path.join(d, "nofinger.spice"), lambda s: s.replace(gone + "\n", "", 1)),
            b, d, "finger(s) in the layout")


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    build = os.path.abspath(sys.argv[1])
    case(build)
    for b in sys.argv[2:]:
        block(build, b)
    print(f"pex_named_check: {'PASS' if fails == 0 else f'{fails} FAILED'}")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
