#!/usr/bin/env python3
"""Geometric sign-off checks that RC extraction cannot see.

usage: layout_check.py GDS CELL [--desc spec/layout_checks.yaml]

The description names, per cell, its clock bus (clock nets by label glob,
the shield net, the bus layer) and its guard rings (net). Connectivity comes
from KLayout's LayoutToNetlist over the sky130 stack (tap/diff/poly - licon
- li - mcon - m1 - via - m2 - ... - m5), nets found by their labels.

clock bus, for every clock net (label globs, one or a list):
  - its line (its shapes on the bus layer over the shield's metal1; its wiring
    on that layer elsewhere in a block is not the bus) lies inside the
    shield net's metal1 shrunk by
    clk_shield_ovh (rules.tcl), except within clk_exit + clk_shield_ovh of
    either end of the line (where it leaves the bus);
  - printed: coverage of the line's length by the shield in %, the worst
    overhang (largest d with the line inside the shield shrunk by d);
  - the metal1 under the bus is the shield net itself (connected to the
    shield pin; a sheet whose via chain is cut floats and fails).
guard ring, for every ring net:
  - the net's tap is one closed loop (a polygon with a hole), and so are the
    li and metal1 over it; a gap shows as an open loop, its width printed;
  - contacted along its length: every point of the tap within
    gr_cont_pitch / 2 of a licon;
  - every device of the cell (poly over diff, MiM top plates) lies inside.
group rings (a block of MOS groups, each ringed), for the ring nets given:
  - every tap loop of those nets is closed and contacted as above;
  - every nMOS gate lies inside a p+ ring, every pMOS gate inside an n+ ring
    in an n-well.
centroid (a differential pair): the area-weighted centroids of the pair's
  gates of net a and of net b (fingers with a source on net s) at most
  limit_um apart in x and in y.
floorplan: bounding box area (area_max_um2) and aspect printed; each pin
  label nearest the edge (left/right/top/bottom) it is listed under.
Exit 0 when every check passes, 1 on a miss, 2 on a usage or tool error.
"""
import argparse
import fnmatch
import os
import subprocess
import sys

import yaml

try:
    import klayout.db as db
except ImportError:  # the tools' Python ($PYTHON_EXE) has it
    print("layout_check: no klayout.db in this Python (use $PYTHON_EXE)")
    sys.exit(2)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
          "m5": (72, 20), "capm": (89, 44)}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
# "sd": diffusion minus gates (source and drain apart, so a MOS does not
# short its nets)
STACK = [("tap", "licon", "li"), ("sd", "licon", "li"), ("poly", "licon", "li"), ("li", "mcon", "m1"),
         ("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m3", "via3", "m4"), ("m4", "via4", "m5")]


def rules():
    """the rule table of magic/norgen/rules.tcl, read by tclsh"""
    r = subprocess.run(["tclsh"], input=f"source {ROOT}/magic/norgen/rules.tcl\nputs $norgen::rules\n",
                       capture_output=True, text=True)
    w = r.stdout.split()
    return {w[i]: float(w[i + 1]) for i in range(0, len(w) - 1, 2)}


class Layout:
    def __init__(self, gds, cell):
        self.ly = db.Layout()
        self.ly.read(gds)
        self.top = self.ly.cell(cell)
        if self.top is None:
            print(f"layout_check: no cell {cell} in {gds}")
            sys.exit(2)
        self.dbu = self.ly.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.ly, self.top, []))
        self.lay = {}
        for n, (l, d) in LAYERS.items():
            self.lay[n] = self.l2n.make_layer(self.ly.layer(l, d), n)
        self.lay["sd"] = self.lay["diff"] - self.lay["poly"]
        self.l2n.register(self.lay["sd"], "sd")
        for lo, cut, hi in STACK:
            self.l2n.connect(self.lay[lo])
            self.l2n.connect(self.lay[cut])
            self.l2n.connect(self.lay[hi])
            self.l2n.connect(self.lay[lo], self.lay[cut])
            self.l2n.connect(self.lay[cut], self.lay[hi])
        self.l2n.extract_netlist()
        # labels: name -> list of (layer name, point)
        self.labels = {}
        for n, (l, d) in LABELS.items():
            li = self.ly.find_layer(l, d)
            if li is None:
                continue
            it = self.top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    p = it.trans() * sh.text.trans.disp
                    self.labels.setdefault(sh.text.string, []).append((n, db.Point(p.x, p.y)))
                it.next()

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.ly.layer(*LAYERS[name])))

    def net(self, label):
        if label not in self.labels:
            return None
        lay, p = self.labels[label][0]
        return self.l2n.probe_net(self.lay[lay], p)

    def net_shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.lay[layer], True)

    def um(self, v):
        return v * self.dbu

    def d(self, um):
        return int(round(um / self.dbu))


def check_clock_bus(L, spec, r, out):
    ok = True
    layer = spec["layer"]
    shield = L.net(spec["shield"])
    if shield is None:
        out.append(f"  shield net {spec['shield']}: no label")
        return False
    sm1 = L.net_shapes(shield, "m1").merged()
    anym1 = L.region("m1").merged()
    ovh, exit_len = r["clk_shield_ovh"], r["clk_exit"]
    # clocks: one label glob or a list of them
    pats = spec["clocks"] if isinstance(spec["clocks"], list) else [spec["clocks"]]
    clocks = sorted(n for n in L.labels if any(fnmatch.fnmatch(n, p) for p in pats))
    missing = [p for p in pats if not any(fnmatch.fnmatch(n, p) for n in clocks)]
    if missing:
        out.append(f"  no clock net matches {', '.join(missing)}")
        return False
    if not clocks:
        out.append(f"  no clock net matches {spec['clocks']}")
        return False
    worst_ovh = None
    line_of = {}
    for c in clocks:
        net = L.net(c)
        # the line: the net's bus-layer pieces over the shield's metal1 (in
        # a block the net also has shapes on that layer elsewhere, e.g. a
        # routing column or a via pad at a gate, which are not the bus)
        line = L.net_shapes(net, layer).merged()
        reg = line.interacting(sm1)
        if reg.is_empty():
            # no shield under it at all (a floating sheet): take the line
            # over any metal1, so the report says what covers it
            reg = line.interacting(anym1)
        if reg.is_empty():
            out.append(f"  {c}: no {layer} line over metal1: MISS")
            ok = False
            continue
        line_of[c] = reg
        bb = reg.bbox()
        # the line's bus part: inside the allowance at both ends; the
        # overhang is lateral (across the line), the ends are its exits
        allow = L.d(exit_len + ovh)
        along_x = bb.width() >= bb.height()
        if along_x:
            core = reg & db.Region(db.Box(bb.left + allow, bb.bottom, bb.right - allow, bb.top))
        else:
            core = reg & db.Region(db.Box(bb.left, bb.bottom + allow, bb.right, bb.top - allow))

        def shrunk(dd):
            return sm1.sized(0, -dd, 2) if along_x else sm1.sized(-dd, 0, 2)

        uncovered = core - shrunk(L.d(ovh))
        length = core.bbox().width() if along_x else core.bbox().height()
        ucov_len = max(((p.bbox().width() if along_x else p.bbox().height()) for p in uncovered.each()), default=0)
        cov = 100.0 * (1 - uncovered.area() / core.area()) if core.area() else 0.0
        # worst overhang: the largest d (5 nm steps) with core inside the shield shrunk by d
        lo, hi = 0, L.d(5.0)
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if (core - shrunk(mid)).is_empty():
                lo = mid
            else:
                hi = mid
        ov = L.um(lo) if (core - sm1).is_empty() else 0.0
        worst_ovh = ov if worst_ovh is None else min(worst_ovh, ov)
        by_any = (core - (anym1.sized(0, -L.d(ovh), 2) if along_x else anym1.sized(-L.d(ovh), 0, 2))).is_empty()
        good = uncovered.is_empty()
        ok &= good
        why = "" if good else (f"; {L.um(ucov_len):.2f} um uncovered"
                               + ("; covered by metal1 that is not the shield net (floating?)" if by_any else ""))
        out.append(f"  {c}: shield coverage {cov:.2f}% of {L.um(length):.1f} um, overhang {ov:.3f} um "
                   f"(>= {ovh:g}){why}: {'ok' if good else 'MISS'}")
    # the metal1 under the bus is the shield net, connected to its pin
    bus = db.Region()
    for reg in line_of.values():
        bus += reg
    under = anym1.interacting(bus)
    floating = under - sm1
    good = floating.is_empty()
    ok &= good
    out.append(f"  shield {spec['shield']}: metal1 under the bus {L.um(L.um(under.area())):.1f} um2, of it on the "
               f"shield net {L.um(L.um((under & sm1).area())):.1f} um2: {'ok' if good else 'MISS (floats)'}")
    out.append(f"  worst overhang over all clock lines {worst_ovh:.3f} um")
    return ok


def closed(reg):
    """(closed, pieces, holes) of a merged ring region"""
    polys = list(reg.merged().each())
    holes = sum(p.holes() for p in polys)
    return len(polys) == 1 and holes >= 1, len(polys), holes


def check_loop(L, name, net, ring, r, out):
    """one tap loop of a ring net: closed on tap, li and metal1, contacted;
    returns (ok, the region inside it)"""
    ring_r = db.Region(ring)
    ok = True
    for lay in ("tap", "li", "m1"):
        reg = ring_r if lay == "tap" else L.net_shapes(net, lay).merged().interacting(ring_r)
        # the part of the layer over the tap ring's outline
        band = reg & db.Region(ring.bbox()) & ring_r.sized(L.d(0.3))
        c, pieces, holes = closed(band)
        if c:
            out.append(f"  ring {name} {lay}: closed")
        else:
            # the gap: the narrowest space in the broken loop (its two facing ends)
            sp = band.space_check(L.d(5.0))
            gap = min((L.um(e.distance()) for e in sp.each()), default=float("nan"))
            out.append(f"  ring {name} {lay}: OPEN ({pieces} pieces, {holes} holes, gap {gap:.3f} um)")
            ok = False
    # contacts: every point of the tap ring within half the pitch of a licon
    pitch = r["gr_cont_pitch"]
    lic = L.region("licon") & ring_r
    bare = ring_r - lic.sized(L.d(pitch / 2))
    good = bare.is_empty()
    ok &= good
    out.append(f"  ring {name} contacts: {lic.count()} licons, "
               f"{'every point within ' + format(pitch / 2, 'g') + ' um of one' if good else 'UNCONTACTED stretch ' + format(L.um(max(p.bbox().width() for p in bare.each()) if bare.count() else 0), '.2f') + ' um'}: "
               f"{'ok' if good else 'MISS'}")
    hole = db.Region()
    for h in range(ring.holes()):
        hole += db.Region(db.Polygon(list(ring.each_point_hole(h))))
    return ok, hole


def check_ring(L, spec, r, out):
    net = L.net(spec["net"])
    if net is None:
        out.append(f"  ring {spec['net']}: no label")
        return False
    tap = L.net_shapes(net, "tap").merged()
    if tap.is_empty():
        out.append(f"  ring {spec['net']}: the net has no tap")
        return False
    # the ring is the net's largest tap loop
    ring = max(tap.each(), key=lambda p: p.bbox().area())
    ok, hole = check_loop(L, spec["net"], net, ring, r, out)
    # devices inside the ring's hole
    dev = (L.region("poly") & L.region("diff")) + L.region("capm")
    outside = dev - hole
    good = outside.is_empty()
    ok &= good
    out.append(f"  ring {spec['net']} encloses {dev.merged().count()} device shapes: "
               f"{'all inside' if good else str(outside.merged().count()) + ' OUTSIDE'}: {'ok' if good else 'MISS'}")
    return ok


def check_group_rings(L, spec, r, out):
    """a block of MOS groups, each in a ring of its own (nets: the ring
    nets): every tap loop of those nets is a ring (closed, contacted); every
    MOS gate lies inside one, an nMOS gate (outside the n-well) inside a p+
    ring, a pMOS gate (in an n-well) inside an n+ ring in an n-well. MiM
    capacitors sit over field oxide on metal3 and need no ring."""
    ok = True
    nwell = L.region("nwell")
    inside = {"p": db.Region(), "n": db.Region()}
    loops = 0
    for name in spec["nets"]:
        net = L.net(name)
        if net is None:
            out.append(f"  ring {name}: no label")
            ok = False
            continue
        for ring in L.net_shapes(net, "tap").merged().each():
            if ring.holes() == 0:
                continue
            loops += 1
            good, hole = check_loop(L, f"{name}#{loops}", net, ring, r, out)
            ok &= good
            # an n+ ring lies in an n-well, a p+ ring does not
            kind = "n" if (db.Region(ring) - nwell).is_empty() else "p"
            inside[kind] += hole
    gates = L.region("poly") & L.region("diff")
    pmos, nmos = gates & nwell, gates - nwell
    for what, reg, kind in (("pMOS", pmos, "n"), ("nMOS", nmos, "p")):
        outside = reg - inside[kind]
        good = outside.is_empty()
        ok &= good
        ring_kind = "n+ ring in an n-well" if kind == "n" else "p+ ring"
        out.append(f"  {what}: {reg.merged().count()} gate shapes, "
                   f"{'all inside a ' + ring_kind if good else str(outside.merged().count()) + ' OUTSIDE a ' + ring_kind}: "
                   f"{'ok' if good else 'MISS'}")
    out.append(f"  {loops} ring loops on {', '.join(spec['nets'])}")
    return ok


def check_centroid(L, spec, out):
    """common centroid of a differential pair: the gates of net a and of net
    b that have a source on net s (the pair's own fingers; devices of the
    same gate nets elsewhere, e.g. neutralisation, do not count), their
    area-weighted centroids at most limit_um apart in x and in y"""
    nets = {k: L.net(spec[k]) for k in ("a", "b", "s")}
    for k, n in nets.items():
        if n is None:
            out.append(f"  centroid: no label {spec[k]}")
            return False
    diff = L.region("diff")
    src = L.net_shapes(nets["s"], "sd").merged()
    cen = {}
    for k in ("a", "b"):
        gates = (L.net_shapes(nets[k], "poly").merged() & diff).merged()
        gates = db.Region([g for g in gates.each() if not (db.Region(g).sized(1) & src).is_empty()])
        area = sum(g.area() for g in gates.each())
        if area == 0:
            out.append(f"  centroid: no gates of {spec[k]} on {spec['s']}")
            return False
        cx = sum(g.area() * g.bbox().center().x for g in gates.each()) / area
        cy = sum(g.area() * g.bbox().center().y for g in gates.each()) / area
        cen[k] = (L.um(cx), L.um(cy), gates.count())
    dx, dy = cen["a"][0] - cen["b"][0], cen["a"][1] - cen["b"][1]
    lim = float(spec["limit_um"])
    ok = abs(dx) <= lim + 1e-9 and abs(dy) <= lim + 1e-9
    out.append(f"  centroid {spec['a']} ({cen['a'][2]} gates) at ({cen['a'][0]:.3f}, {cen['a'][1]:.3f}) um, "
               f"{spec['b']} ({cen['b'][2]} gates) at ({cen['b'][0]:.3f}, {cen['b'][1]:.3f}) um: "
               f"apart by dx {dx:+.3f} dy {dy:+.3f} um (limit {lim:g}): {'ok' if ok else 'MISS'}")
    return ok


def check_floorplan(L, spec, out):
    """area, aspect ratio and pin sides: each pin label's nearest edge of the
    cell's bounding box must be the side it is listed under"""
    bb = L.top.dbbox()
    w, h = bb.width(), bb.height()
    ok = True
    area = w * h
    lim = spec.get("area_max_um2")
    good = lim is None or area <= lim
    ok &= good
    out.append(f"  floorplan: {w:.2f} x {h:.2f} um = {area:.0f} um2 ({area * 1e-6:.4f} mm2)"
               f"{'' if lim is None else ' (limit ' + format(lim, 'g') + ' um2)'}, aspect {max(w, h) / min(w, h):.2f}"
               f": {'ok' if good else 'MISS'}")
    for side, names in spec.get("pins", {}).items():
        for n in names:
            if n not in L.labels:
                out.append(f"  pin {n}: no label: MISS")
                ok = False
                continue
            p = L.labels[n][0][1]
            x, y = L.um(p.x), L.um(p.y)
            dist = {"left": x - bb.left, "right": bb.right - x, "bottom": y - bb.bottom, "top": bb.top - y}
            near = min(dist, key=dist.get)
            good = near == side
            ok &= good
            out.append(f"  pin {n} at ({x:.2f}, {y:.2f}): {dist[near]:.2f} um from the {near} edge "
                       f"(wanted {side}): {'ok' if good else 'MISS'}")
    return ok


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--desc", default=os.path.join(ROOT, "spec", "layout_checks.yaml"))
    ap.add_argument("--as", dest="as_cell", help="take the description of this cell name")
    a = ap.parse_args()
    desc = yaml.safe_load(open(a.desc))["cells"]
    key = a.as_cell or a.cell
    if key not in desc:
        print(f"layout_check: no description for {key} in {a.desc}")
        return 2
    r = rules()
    L = Layout(a.gds, a.cell)
    out = [f"layout check {a.cell} ({os.path.basename(a.gds)})"]
    ok = True
    d = desc[key]
    if "clock_bus" in d:
        ok &= check_clock_bus(L, d["clock_bus"], r, out)
    for ring in d.get("rings", []):
        ok &= check_ring(L, ring, r, out)
    if "group_rings" in d:
        ok &= check_group_rings(L, d["group_rings"], r, out)
    if "centroid" in d:
        ok &= check_centroid(L, d["centroid"], out)
    if "floorplan" in d:
        ok &= check_floorplan(L, d["floorplan"], out)
    print("\n".join(out))
    print(f"layout check {a.cell}: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
