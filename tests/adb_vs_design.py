#!/usr/bin/env python3
"""xschem/adb.sch against the design file (spec/interp_l2_design.yaml):
the schematic is the one source of the layout's sizes, and the design file
the one source of the schematic's.

Checks: every hold capacitor (CPa CPb CNa CNb) is capacitors.adb_hold's
units x w x l MiM; every switch is headroom.switch's W/L with two dummies of
W/2 (same L) on the complementary clock, shorted on one side each; the
switch set is the one the clock plan needs (per side: SI, SV, SO of each
branch and SAZ); the OTA instance is `ota`. Then planted cases (a capacitor
at half its units, a dummy at full width, a dummy on the main clock) must be
caught. Exit 1 on any difference.
"""
import os
import re
import sys

import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from verdict import ROOT, bad, check  # noqa: E402


def devices(text):
    """name -> {sym, W, L, m, nets} from the xschem text; nets from the
    wires' labels at the device's pins (D G S B / c0 c1)"""
    out = {}
    for sym, x, y, attrs in re.findall(r"C \{(sky130_fd_pr/\w+)\.sym\} (-?\d+) (-?\d+) 0 0 \{([^}]*)\}", text):
        d = dict(re.findall(r"(\w+)=(\S+)", attrs))
        out[d["name"]] = {"sym": sym, "W": float(d["W"]), "L": float(d["L"]),
                          "m": int(d.get("mult", d.get("MF", 1))), "x": int(x), "y": int(y)}
    # labels: the wire endpoint at a device pin carries the net
    labs = {(int(a), int(b)): n for a, b, n in re.findall(r"N (-?\d+) (-?\d+) -?\d+ -?\d+ \{lab=(\w+)\}", text)}
    for d in out.values():
        x, y = d["x"], d["y"]
        if "nfet" in d["sym"]:
            d["nets"] = [labs.get(p) for p in ((x + 20, y - 30), (x - 20, y), (x + 20, y + 30), (x + 20, y))]
        else:
            d["nets"] = [labs.get(p) for p in ((x, y - 30), (x, y + 30))]
    return out


def verify(dev, des):
    """the checks: a list of (ok, text)"""
    res = []
    hold = des["capacitors"]["adb_hold"]
    sw = des["headroom"]["switch"]
    for c in ("CPa", "CPb", "CNa", "CNb"):
        d = dev.get(c)
        ok = d is not None and d["m"] == hold["units"] and d["W"] == hold["w_um"] and d["L"] == hold["l_um"]
        res.append((ok, f"{c}: {d and d['m']} x {d and d['W']} x {d and d['L']} um = design "
                        f"{hold['units']} x {hold['w_um']} x {hold['l_um']}"))
    mains = [n for n in dev if re.fullmatch(r"S(AZ[PN]|[IVO][PN][ab])", n)]
    res.append((len(mains) == 14, f"switches: {sorted(mains)} (14 = 2 sides x (3 per branch x 2 + SAZ))"))
    for n in sorted(mains):
        d, da, db = dev[n], dev.get(n + "DA"), dev.get(n + "DB")
        ok = d["W"] == sw["w"] and d["L"] == sw["l"]
        for dd, term in ((da, d["nets"][0]), (db, d["nets"][2])):
            ok = ok and dd is not None and dd["W"] == sw["w"] / 2 and dd["L"] == sw["l"] \
                and dd["nets"][0] == dd["nets"][2] == term and dd["nets"][1] == d["nets"][1] + "b"
        res.append((ok, f"{n}: {d['W']}/{d['L']} = design {sw['w']}/{sw['l']}, dummies W/2 on "
                        f"{d['nets'][1]}b shorted on {d['nets'][0]} and {d['nets'][2]}"))
    # each autozero switch's neutraliser: its device and dummies, never on
    # (every gate on vss), from the other side's output to its virtual ground
    other = {"outp": "outn", "outn": "outp"}
    for az, nn in (("SAZP", "SNP"), ("SAZN", "SNN")):
        a, d, da, db = dev.get(az), dev.get(nn), dev.get(nn + "DA"), dev.get(nn + "DB")
        ok = None not in (a, d, da, db) and (d["W"], d["L"]) == (a["W"], a["L"]) \
            and d["nets"] == [other[a["nets"][0]], "vss", a["nets"][2], "vss"]
        for dd, term in ((da, d and d["nets"][0]), (db, d and d["nets"][2])):
            ok = ok and dd["W"] == a["W"] / 2 and dd["L"] == a["L"] and dd["nets"] == [term, "vss", term, "vss"]
        res.append((bool(ok), f"{nn}: the neutraliser of {az} ({a and a['nets'][0]} to {a and a['nets'][2]}), "
                              f"{d and d['nets'][0]} to {d and d['nets'][2]}, gates on vss, same device and dummies"))
    return res


def main():
    import copy
    text = open(os.path.join(ROOT, "xschem", "adb.sch")).read()
    des = yaml.safe_load(open(os.path.join(ROOT, "spec", "interp_l2_design.yaml")))
    dev = devices(text)
    check("C {ota.sym}" in text, "the OTA instance is the ota block")
    for ok, what in verify(dev, des):
        check(ok, what)
    # planted: each must be caught
    for what, edit in (("a hold capacitor at half its units", lambda d: d["CPa"].update(m=d["CPa"]["m"] // 2)),
                       ("a dummy at full width", lambda d: d["SVNbDA"].update(W=d["SVNb"]["W"])),
                       ("a dummy on the main clock", lambda d: d["SIPaDB"]["nets"].__setitem__(1, "sa")),
                       ("a neutraliser on its own side's output", lambda d: d["SNP"]["nets"].__setitem__(0, "outp"))):
        d2 = copy.deepcopy(dev)
        edit(d2)
        check(not all(ok for ok, _ in verify(d2, des)), f"planted: {what} caught")
    print(f"adb vs design file: {len(bad)} wrong")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
