#!/usr/bin/env python3
"""pex_named.py -- give magic's flat pex netlist the schematic's device names.

  pex_named.py --schem SCHEM.spice --ext FLAT.spice --block BLOCK --out OUT
               [--substrate NET]

magic names extracted devices X0, X1, ... and keeps every finger as its own
device, so benches that probe @m.x1.xcore.xm9... or instantiate the block's
subcircuits (ota_core, ota_cmfb) cannot run on CACE's own pex netlist.  This
script matches every extracted finger to one device of the flattened
schematic LVS netlist and writes
  * the top subcircuit BLOCK (magic's port order), one instance per schematic
    device named by its hierarchical path (xcore.XM9: ngspice then names it
    x1.xcore.xm9; an extra leading X would give x1.xxcore.xm9), m = fingers,
    and every parasitic capacitor line of the extraction unchanged;
  * for every subcircuit the schematic instantiates at the top, a subcircuit
    of that name cut from the same extraction: its devices under local names
    and the parasitic caps whose two nets it sees (cap_home: a cap between
    nets that are ports of both parts goes to the last, the sensing part);
    a cap no single part sees is split to the substrate node on both sides.
It fails (exit 1, naming the device) when an extracted device matches no
schematic device or devices of two different parts, or when a schematic
device's finger count is not m*nf.  Net names must agree: the layout labels
every net with its local schematic name (internal nets keep their own name,
ports take the parent's), so two parts' internal nets may not share a name.
"""
import argparse
import re
import sys
from collections import OrderedDict


class Fail(Exception):
    pass


SUFFIX = [("meg", 1e6), ("a", 1e-18), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9),
          ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)]


def num(s):
    """SPICE number (1.5, 0.3f, 2meg) -> float; ValueError if not a number."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", s.lower())
    if not m:
        raise ValueError(s)
    v, unit = float(m.group(1)), m.group(2)
    for suf, mul in SUFFIX:
        if unit.startswith(suf):
            return v * mul
    return v


def lines_of(path):
    """Lines with SPICE '+' continuations joined."""
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_elem(line):
    """'X1 a b model k=v ...' -> (name, nets, model, OrderedDict params)."""
    toks = line.split()
    pos = [t for t in toks[1:] if "=" not in t]
    par = OrderedDict()
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            par[k.lower()] = v
    return toks[0], pos[:-1], pos[-1], par


def parse_subckts(path):
    """{name_lower: {'name', 'ports', 'elems': [split_elem...]}} in file order."""
    subs, cur = OrderedDict(), None
    for line in lines_of(path):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        kw = t[0].lower()
        if kw == ".subckt":
            cur = {"name": t[1], "ports": [p for p in t[2:] if "=" not in p], "elems": []}
            subs[t[1].lower()] = cur
        elif kw == ".ends":
            cur = None
        elif cur is not None and not kw.startswith("."):
            if kw[0] != "x":
                raise Fail(f"schematic {cur['name']}: element {t[0]} is not a subcircuit "
                           "call (magic extracts no ideal elements)")
            cur["elems"].append(split_elem(line))
    return subs


def flatten(subs, top):
    """Schematic devices with hierarchical names and flat (label) net names.

    Returns (devices, parts): a device is a dict with path (list of instance
    names), nets (flat, lower case), model, par, part (top-level instance name
    or None); parts maps each top-level instance to its subcircuit and the
    nets it sees (flat lower -> local name)."""
    if top.lower() not in subs:
        raise Fail(f"schematic netlist has no .subckt {top}")
    devs, origin, parts = [], {}, OrderedDict()

    def claim(net, where):
        # a net name may come from one place only: the layout has one label for it
        key = net.lower()
        if key == "0":
            return
        if key in origin and origin[key] != where:
            raise Fail(f"net name collision: '{net}' is an internal net of "
                       f"{'.'.join(where[0]) or top} and a net of "
                       f"{'.'.join(origin[key][0]) or top}; the layout cannot label both")
        origin[key] = where

    def walk(sname, path, netmap, part):
        sc = subs[sname.lower()]
        ports = {p.lower() for p in sc["ports"]}
        for _, nets, _, _ in sc["elems"]:
            for n in nets:
                if n.lower() not in ports:
                    claim(n, (tuple(path), n.lower()))
                    netmap[n.lower()] = n.lower()
                    if part:
                        parts[part]["sees"].setdefault(n.lower(), n)
        for name, nets, model, par in sc["elems"]:
            flat = [netmap[n.lower()] for n in nets]
            if model.lower() in subs:
                if num(par.get("m", "1")) != 1:
                    raise Fail(f"subcircuit instance {'.'.join(path + [name])} has m>1 "
                               "(not supported)")
                child = subs[model.lower()]
                if len(child["ports"]) != len(nets):
                    raise Fail(f"{name}: {len(nets)} nets for {len(child['ports'])} ports of {model}")
                cmap = {p.lower(): f for p, f in zip(child["ports"], flat)}
                if not path:
                    # a top-level instance: a part of the output; it sees its
                    # ports (under the port name) and everything inside it
                    sees = {}
                    for p, f in zip(child["ports"], flat):
                        if f in sees and f != "0":
                            raise Fail(f"{name}: ports {sees[f]} and {p} share net {f}; "
                                       "the part cannot name it")
                        sees[f] = p
                    parts[name] = {"sub": child, "sees": sees, "ports": set(sees) - {"0"}}
                walk(model, path + [name], cmap, part or name)
            else:
                devs.append({"path": path + [name], "nets": flat, "model": model,
                             "par": par, "part": part})

    top_ports = subs[top.lower()]["ports"]
    for p in top_ports:
        claim(p, ((), p.lower()))
    walk(top, [], {p.lower(): p.lower() for p in top_ports}, None)
    return devs, parts


def is_mos(model, nets):
    return len(nets) == 4 and "fet" in model.lower()


def signature(model, nets, w, l):
    """What an extracted finger must share with its schematic device: model,
    W and L per finger, and the terminals (MOS: gate, bulk and the unordered
    drain/source pair; anything else, e.g. MiM caps: the ordered terminals)."""
    size = (round(w, 4), round(l, 4))
    if is_mos(model, nets):
        d, g, s, b = nets
        return (model.lower(), size, g, b, frozenset((d, s)))
    return (model.lower(), size, tuple(nets))


def dev_size(par, nf=1.0):
    return num(par.get("w", "0")) / nf, num(par.get("l", "0"))


def parse_extraction(path, block):
    """magic's netlist -> (head comment lines, .subckt line, devices, caps).
    A device: dict name, nets (lower), model, par; a cap: (name, a, b, value, line)."""
    head, subline, devs, caps, nsub = [], None, [], [], 0
    for line in lines_of(path):
        t = line.split()
        if not t:
            continue
        kw = t[0].lower()
        if kw.startswith("*"):
            if subline is None:
                head.append(line)
        elif kw == ".subckt":
            nsub += 1
            if t[1].lower() != block.lower() or nsub > 1:
                raise Fail(f"extraction has subcircuit {t[1]}: the layout of {block} must be flat")
            subline = line
        elif kw in (".ends", ".end"):
            continue
        elif kw[0] == "x":
            name, nets, model, par = split_elem(line)
            devs.append({"name": name, "nets": [n.lower() for n in nets], "model": model,
                         "par": par, "spell": nets})
        elif kw[0] == "c" and len(t) == 4:
            caps.append((t[0], t[1].lower(), t[2].lower(), num(t[3]), line))
        else:
            raise Fail(f"extraction: unexpected element line: {line}")
    if subline is None:
        raise Fail(f"extraction has no .subckt {block}")
    return head, subline, devs, caps


def match(sdevs, xdevs):
    """Assign every extracted finger to one schematic device; returns
    {id(schematic device): [(finger, flipped)]}.  Schematic devices with the
    same signature in the same part are interchangeable (parallel devices,
    e.g. unit caps on one net pair): fingers fill them in schematic order."""
    index = {}
    for sd in sdevs:
        nf = num(sd["par"].get("nf", "1"))
        w, l = dev_size(sd["par"], nf)
        sd["want"] = int(round(num(sd["par"].get("m", "1")) * nf))
        index.setdefault(signature(sd["model"], sd["nets"], w, l), []).append(sd)
    got = {id(sd): [] for sd in sdevs}
    for xd in xdevs:
        w, l = dev_size(xd["par"])
        cands = index.get(signature(xd["model"], xd["nets"], w, l))
        desc = f"{xd['name']} {' '.join(xd['nets'])} {xd['model']} w={w:g} l={l:g}"
        if not cands:
            raise Fail(f"extracted device {desc} matches no schematic device")
        if len({c["part"] for c in cands}) > 1:
            names = ", ".join(".".join(c["path"]) for c in cands)
            raise Fail(f"extracted device {desc} matches devices of different parts: {names}")
        mult = int(round(num(xd["par"].get("m", "1"))))
        sd = next((c for c in cands if len(got[id(c)]) < c["want"]), cands[-1])
        flipped = is_mos(xd["model"], xd["nets"]) and xd["nets"][0] != sd["nets"][0]
        got[id(sd)].extend([(xd, flipped)] * mult)
    for sd in sdevs:
        n = len(got[id(sd)])
        if n != sd["want"]:
            raise Fail(f"schematic device {'.'.join(sd['path'])} ({sd['model']}) has {n} "
                       f"finger(s) in the layout, schematic m*nf = {sd['want']}")
    return got


SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def merged_params(fingers):
    """Per-finger parameters of one merged device: magic's names and order,
    each the mean over the fingers (drain/source areas swapped for fingers
    extracted the other way round), m = number of fingers."""
    keys = [k for k in fingers[0][0]["par"] if k not in ("m", "mult", "mf")]
    out = []
    for k in keys:
        vals = []
        for xd, flipped in fingers:
            kk = SWAP.get(k, k) if flipped else k
            vals.append(num(xd["par"].get(kk, xd["par"].get(k))))
        out.append(f"{k}={sum(vals) / len(vals):.6g}")
    # the kit scales its mismatch by 1/sqrt(W L mult) (MOS) or sqrt(w l mf)
    # (MiM), not by the instance multiplier m: say both, as the schematic
    # netlist does (mult=16 m=16), or a merged pair draws sqrt(16) too much
    # offset
    mm = "mf" if "cap_mim" in fingers[0][0]["model"] else "mult"
    out.append(f"{mm}={len(fingers)}")
    out.append(f"m={len(fingers)}")
    return " ".join(out)


def cap_home(parts, a, b):
    """The part a parasitic cap between nets a and b goes to: of the parts
    that see both nets, one where a net is its own (internal); when both are
    ports of every part that sees them (the outputs, vcmfb: nets where a
    bench opens a loop between the parts), the last such part, the one that
    senses them (the CMFB): a loop-gain probe between the parts then opens
    the cap's path too, as it opens C1's. None when no part sees both."""
    seers = [pn for pn, p in parts.items() if a in p["sees"] and b in p["sees"]]
    if not seers:
        return None
    own = [pn for pn in seers if not {a, b} <= parts[pn]["ports"]]
    return own[0] if own else seers[-1]


def write(args):
    subs = parse_subckts(args.schem)
    sdevs, parts = flatten(subs, args.block)
    head, subline, xdevs, caps = parse_extraction(args.ext, args.block)
    got = match(sdevs, xdevs)
    spell = {}  # the extraction's spelling of each net
    for xd in xdevs:
        for n, s in zip(xd["nets"], xd["spell"]):
            spell.setdefault(n, s)
    sub = (args.substrate or "").lower()

    out = [f"* pex_named: {args.block} from magic's flat pex extraction, devices named",
           f"* after {args.schem} (scripts/pex_named.py); fingers merged (m)."]
    out += head
    out.append(subline)
    for sd in sdevs:
        nets = " ".join(spell.get(n, n) for n in sd["nets"])
        out.append(f"{'.'.join(sd['path'])} {nets} {sd['model']} {merged_params(got[id(sd)])}")
    out += [c[4] for c in caps]
    out.append(".ends")

    # parts: first instance of each subcircuit the top instantiates
    done, split = set(), []
    first_seer = {}
    for pname, p in parts.items():
        for f in p["sees"]:
            first_seer.setdefault(f, pname)
    part_caps = {pname: [] for pname in parts}
    for c in caps if parts else []:
        name, a, b, val, _ = c
        home = cap_home(parts, a, b)
        if home:
            part_caps[home].append((name, a, b, val))
        else:
            split.append(c)
            for n in (a, b):
                if n != sub and n in first_seer:
                    part_caps[first_seer[n]].append((name + "_s" + ("a" if n == a else "b"),
                                                     n, sub, val))
    for pname, p in parts.items():
        sc = p["sub"]
        if sc["name"].lower() in done:
            out.append(f"* pex_named: {pname} is a second instance of {sc['name']}; "
                       "the part is cut from the first")
            continue
        done.add(sc["name"].lower())
        sees = p["sees"]
        loc = lambda n: sees.get(n, "0") if n == sub else sees[n]
        out.append("")
        out.append(f"* part {pname} of {args.block}: subcircuit {sc['name']} cut from the "
                   "same extraction (local names)")
        out.append(f".subckt {sc['name']} {' '.join(sc['ports'])}")
        for sd in sdevs:
            if sd["part"] == pname:
                nets = " ".join(loc(n) for n in sd["nets"])
                out.append(f"{'.'.join(sd['path'][1:])} {nets} {sd['model']} "
                           f"{merged_params(got[id(sd)])}")
        for name, a, b, val in part_caps[pname]:
            out.append(f"{name} {loc(a)} {loc(b)} {val * 1e15:.6g}f")
        out.append(".ends")
    if parts:
        tot = sum(c[3] for c in split)
        out.append(f"* pex_named: {len(split)} parasitic caps seen by no single part, "
                   f"split to the substrate node '{args.substrate or '0'}' on both sides "
                   f"(0 in a part with no port on it), total {tot * 1e15:.6g} fF")
    with open(args.out, "w") as f:
        f.write("\n".join(out) + "\n")
    nfing = sum(len(v) for v in got.values())
    print(f"pex_named: {args.block}: {len(xdevs)} extracted devices ({nfing} fingers) -> "
          f"{len(sdevs)} schematic devices, {len(caps)} parasitic caps, {len(parts)} part(s), "
          f"{len(split)} split cap(s) -> {args.out}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--schem", required=True, help="schematic LVS netlist (xschem, top as .subckt)")
    ap.add_argument("--ext", required=True, help="magic's flat pex netlist of the block")
    ap.add_argument("--block", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--substrate", help="the substrate node's name in the extraction")
    args = ap.parse_args()
    try:
        write(args)
    except Fail as e:
        print(f"pex_named: {args.block}: FAIL: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
