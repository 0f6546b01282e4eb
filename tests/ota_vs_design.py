#!/usr/bin/env python3
"""spec/ota.yaml against the design file it is derived from
(spec/interp_l2_design.yaml, written by the hand analysis).

Checks: the operating point (vcm, vfs), the hold network (capacitor units
and size, switch size), the load MiM (its kit capacitance = the design's
c_l within 2%), the clock plan (t_phase, t_nonoverlap, t_edge, the window),
the limits that are design figures (open-loop gain = A_min, loop gain
= A_min x beta_hold), and that the operating-point bench reads every core
device (the neutralisation capacitors MN* and the layout's end dummies MD*,
channels off by design, excepted). Exit 1 on any difference.
"""
import math
import os
import sys

import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from verdict import ROOT, bad, check  # noqa: E402


def main():
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ota.yaml")))
    des = yaml.safe_load(open(os.path.join(ROOT, "spec", "interp_l2_design.yaml")))
    op, tim = spec["operating"], spec["timing"]
    rows = {r["id"]: r for r in spec["rows"]}
    check(op["vcm"] == des["common_mode"]["vcm"], f"vcm {op['vcm']} = design {des['common_mode']['vcm']}")
    check(op["vfs"] == des["common_mode"]["vfs_diff"], f"vfs {op['vfs']} = design {des['common_mode']['vfs_diff']}")
    hold = des["capacitors"]["adb_hold"]
    check(op["cs_units"] == hold["units"] and op["cs_w"] == hold["w_um"] == hold["l_um"],
          f"hold capacitor {op['cs_units']} x {op['cs_w']} um = design {hold['units']} x {hold['w_um']} um")
    sw = des["headroom"]["switch"]
    check(op["sw_w"] == sw["w"] and op["sw_l"] == sw["l"], f"switch {op['sw_w']}/{op['sw_l']} = design {sw['w']}/{sw['l']}")
    for k in ("t_phase", "t_nonoverlap", "t_edge"):
        check(float(tim[k]) == float(des["timing"][k]), f"{k} {tim[k]} ns = design {des['timing'][k]} ns")
    check(float(tim["t_window"]) == float(des["timing"]["settling_window"]),
          f"t_window {tim['t_window']} ns = design settling_window {des['timing']['settling_window']} ns")
    check(rows["settling.t_settle_ns"]["max"] == float(tim["t_window"]), "settling limit = the window")
    a_min = des["ota_gain"]["a_min"]
    check(abs(rows["openloop.a0_dB"]["min"] - 20 * math.log10(a_min)) < 0.01,
          f"open-loop gain limit {rows['openloop.a0_dB']['min']} dB = 20 log A_min {20 * math.log10(a_min):.2f}")
    beta = des["ota"]["uses"]["adb_hold"]["beta"]
    check(abs(rows["loopgain.t0_dB"]["min"] - 20 * math.log10(a_min * beta)) < 0.05,
          f"loop gain limit {rows['loopgain.t0_dB']['min']} dB = 20 log(A_min beta_hold) {20 * math.log10(a_min * beta):.2f}")
    # the operating-point bench reads every device of the core but the
    # neutralisation capacitors (channel off by design): none left out
    import re
    core = set(re.findall(r"\{name=(M\w+)", open(os.path.join(ROOT, "xschem", "ota_core.sch")).read()))
    opb = set(x.upper()[1:] for x in re.findall(r"let mg_(x\w+) =", open(os.path.join(ROOT, "cace", "templates", "ota", "op.sch")).read()))
    want = {d for d in core if not d.startswith(("MN", "MD"))}
    check(opb == want, f"op bench margins over {sorted(opb)}; core devices but MN*, MD*: {sorted(want)}")
    import devices  # noqa: E402  (runs ngspice on the kit)
    cl = devices.mim_unit_cap(op["cl_w"], op["cl_w"], rc="nn")
    want = des["ota"]["uses"]["adb_hold"]["c_l"]
    check(abs(cl / want - 1) < 0.02, f"load MiM {op['cl_w']} um square = {cl * 1e12:.3f} pF; design c_l {want * 1e12:.3f} pF")
    print(f"ota vs design file: {len(bad)} wrong")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
