#!/usr/bin/env python3
"""What the benches actually ran, held against spec/.

usage: bench_vs_spec.py SPEC.yaml BUILD SOURCE...

For each netlist source it reads the datasheet the flow filled
($BUILD/cace/<block>/ws/<src>/cace/<block>.yaml) and every simulation deck
CACE wrote under the newest $BUILD/cace/<block>/runs/<src>/RUN_*, and checks:
  limits      every result's min/max in the filled datasheet = the spec row
  corners     the PVT points and clock levels each bench ran = the spec plan
              for the form (slowest/fastest from $BUILD/corners/report.json);
              each deck's PVT include loads the device/R/C files and the
              temperature its name says
  supplies    the deck's vh = its run's clock level; vcm, vfs, tol = spec
  timing      the clock edges the deck's PULSE sources make (evaluated from
              the deck's own .param lines) = spec timing; for the delay
              block's plan (spec timing t_bp) every clock pin's waveform, the
              read times, the input sequence and the autozero-off run; the
              linearity bench against its own two-period rotation and the
              spec's held sine
  samples     mismatch samples and held noise samples = the spec plan
Prints each difference and a line per bench; exit 1 on any difference.
"""
import glob
import math
import os
import re
import sys

import numpy as np
import yaml

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import corners  # noqa: E402

NS = 1e-9
bad = []
count = [0]
VERBOSE = os.environ.get("VERBOSE") == "1"


def check(ok, what):
    count[0] += 1
    if VERBOSE or not ok:
        print(("ok    " if ok else "WRONG ") + what)
    if not ok:
        bad.append(what)


def close(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-18)


def deck_params(text):
    """.param name=value pairs of a deck (numbers only, later lines win)"""
    p = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
                try:
                    p[k] = float(v)
                except ValueError:
                    pass
    return p


def pulse_edges(text, src, params):
    """(start of first edge, start of second edge, period) of source `src`'s PULSE"""
    m = re.search(rf"^{src}\s+\S+\s+\S+\s+PULSE\((.*)\)\s*$", text, re.M | re.I)
    if not m:
        return None
    args = re.findall(r"\{[^}]*\}|\S+", m.group(1))

    def ev(a):
        a = a.strip("{}")
        a = re.sub(r"(\d)u\b", r"\1e-6", a)
        return float(eval(a, {"__builtins__": {}}, dict(params)))  # deck's own .param values only

    v1, v2, td, tr, tf, pw, per = (ev(a) for a in args[:7])
    return td, td + tr + pw, per


def track_clocks(text, prm, tim, tag, pname):
    """a track/hold clock plan: phi rises at t_on (the kT/C bench: ktc_offset
    later, repeating every ktc_period) and falls t_track later; phib falls
    t_lead before and rises t_lag after"""
    for key in ("t_on", "t_edge", "t_track", "t_lead", "t_lag"):
        check(close(prm.get(key, -1), tim[key]), f"{tag}: deck {key} {prm.get(key)}, spec {tim[key]}")
    phi, phib = pulse_edges(text, "Vphi", prm), pulse_edges(text, "Vphib", prm)
    if pname == "ktc":
        t0 = tim["t_on"] + tim["ktc_offset"]
        track, per = tim["ktc_track"], tim["ktc_period"]
    else:
        t0, track, per = tim["t_on"], tim["t_track"], None
    if phi and phib:
        check(close(phi[0], t0) and close(phi[1], t0 + track),
              f"{tag}: phi rises {phi[0]:.4g} s, falls {phi[1]:.4g} s; spec {t0:.4g}, {t0 + track:.4g}")
        check(close(phib[0], t0 - tim["t_lead"]) and close(phib[1], t0 + track + tim["t_lag"]),
              f"{tag}: phib falls {phib[0]:.4g} s, rises {phib[1]:.4g} s")
        if per:
            check(close(phi[2], per) and close(phib[2], per), f"{tag}: clock period {phi[2]:.4g} s, spec {per:.4g}")
    elif pname != "cs_extracted":
        check(False, f"{tag}: no PULSE clock in the deck")


def phase_clocks(text, prm, tim, tag, pname):
    """the filter's two-phase plan: the settling bench's branch B closes at
    t_step and branch A has opened t_nonoverlap before; the CM and start-up
    benches' ph1/ph2 run at 2 t_phase, ph2 a phase after ph1, never both high"""
    for key in ("t_phase", "t_nonoverlap", "t_edge", "t_window", "t_step"):
        check(close(prm.get(key, -1), tim[key]), f"{tag}: deck {key} {prm.get(key)}, spec {tim[key]}")
    if pname == "settling":
        a, b = pulse_edges(text, "Vpa", prm), pulse_edges(text, "Vpb", prm)
        check(bool(a and b), f"{tag}: branch clocks Vpa/Vpb")
        if a and b:
            check(close(b[0], tim["t_step"]), f"{tag}: branch B closes at {b[0]:.4g} s, spec t_step {tim['t_step']:.4g}")
            check(close(a[0] + tim["t_edge"], tim["t_step"] - tim["t_nonoverlap"]),
                  f"{tag}: branch A open at {a[0] + tim['t_edge']:.4g} s, spec {tim['t_step'] - tim['t_nonoverlap']:.4g}")
    if pname in ("cm", "startup"):
        p1, p2 = pulse_edges(text, "Vph1", prm), pulse_edges(text, "Vph2", prm)
        check(bool(p1 and p2), f"{tag}: CMFB clocks Vph1/Vph2")
        if p1 and p2:
            per = 2 * tim["t_phase"]
            check(close(p1[2], per) and close(p2[2], per), f"{tag}: clock periods {p1[2]:.4g}, {p2[2]:.4g} s, spec {per:.4g}")
            check(close(p2[0] - p1[0], tim["t_phase"]), f"{tag}: ph2 {p2[0] - p1[0]:.4g} s after ph1, spec {tim['t_phase']:.4g}")
            check(p1[1] + tim["t_edge"] <= p2[0] and close(p2[0] - p1[1] - tim["t_edge"], tim["t_nonoverlap"]),
                  f"{tag}: ph1 low {p1[1] + tim['t_edge']:.4g} s, ph2 rises {p2[0]:.4g} s: non-overlap {tim['t_nonoverlap']:.4g} s")


# --- the delay block's clock plan (spec timing with t_bp) -------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FUNCS = {"floor": math.floor, "abs": abs, "min": min, "max": max}


def spice_expr(e):
    """a SPICE number or expression as Python: 50n -> 50e-9"""
    return re.sub(r"(?<![\w.])(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(meg|[fpnumkg])\b",
                  lambda m: f"({m.group(1)}*{SUFFIX[m.group(2).lower()]})", e.strip().strip("{}"), flags=re.I)


def ev(e, ns):
    return float(eval(spice_expr(e), {"__builtins__": {}}, {**FUNCS, **ns}))  # the deck's own values only


def deck_lines(text):
    """the deck's lines with continuation lines (+) joined"""
    return re.sub(r"\n\+", " ", text).splitlines()


def eval_params(text):
    """every .param of the deck, expressions included, in order"""
    ns = {}
    for line in deck_lines(text):
        if line.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                ns[k] = ev(v, ns)
    return ns


def sources(text, ns):
    """node -> [(kind, values, minus node, name)] of the deck's V (PULSE, PWL, DC) and E lines"""
    out = {}
    for line in deck_lines(text):
        m = re.match(r"^(V\w+)\s+(\S+)\s+(\S+)\s+(PULSE|PWL)\((.*)\)\s*$", line, re.I)
        if m:
            vals = [ev(a, ns) for a in re.findall(r"\{[^}]*\}|[^\s{}]+", m.group(5))]
            out.setdefault(m.group(2).lower(), []).append((m.group(4).lower(), vals, m.group(3).lower(), m.group(1).lower()))
            continue
        m = re.match(r"^(V\w+)\s+(\S+)\s+(\S+)\s+(?:dc\s+)?(\{[^}]*\}|[-\d.eE+]+\w*)\s*$", line, re.I)
        if m:
            out.setdefault(m.group(2).lower(), []).append(("dc", [ev(m.group(4), ns)], m.group(3).lower(), m.group(1).lower()))
            continue
        m = re.match(r"^(B\w+)\s+(\S+)\s+(\S+)\s+V\s*=\s*(.+?)\s*$", line, re.I)
        if m:
            out.setdefault(m.group(2).lower(), []).append(("b", [m.group(4)], m.group(3).lower(), m.group(1).lower()))
            continue
        m = re.match(r"^(E\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line, re.I)
        if m:
            out.setdefault(m.group(2).lower(), []).append(("e", [m.group(4).lower(), m.group(5).lower(), ev(m.group(6), ns)],
                                                          m.group(3).lower(), m.group(1).lower()))
    return out


def deck_funcs(text, ns):
    """the deck's .func definitions as numpy functions of one argument"""
    fns = {}
    for m in re.finditer(r"^\.func\s+(\w+)\((\w+)\)\s*\{(.*)\}\s*$", text, re.M | re.I):
        name, arg, body = m.group(1), m.group(2), spice_expr(m.group(3))
        fns[name] = (lambda body, arg: lambda v: eval(body, {"__builtins__": {}}, {**NP_FUNCS, **ns, **fns, arg: v}))(body, arg)
    return fns


# numpy versions of the functions a behavioural source may use (time arrays)
NP_FUNCS = {"floor": np.floor, "abs": np.abs, "min": np.minimum, "max": np.maximum, "sin": np.sin,
            "cos": np.cos, "sqrt": np.sqrt, "pi": math.pi}


def pulse(t, v1, v2, td, tr, tf, pw, per):
    tt = np.mod(t - td, per) if per > 0 else t - td
    v = np.where(tt < tr, v1 + (v2 - v1) * tt / tr,
                 np.where(tt < tr + pw, v2, np.where(tt < tr + pw + tf, v2 + (v1 - v2) * (tt - tr - pw) / tf, v1)))
    return np.where(t < td, v1, v)


def wave(node, t, src, gains, depth=0, fns=None):
    """the voltage the deck's sources put on `node` at times t (None: no source
    drives it); a B source's expression of `time` is evaluated with the deck's
    .param values and .func definitions (`fns`: {"ns": ..., "funcs": ...})"""
    if node == "0":
        return np.zeros_like(t)
    if node not in src or depth > 40:
        return None
    kind, vals, minus, name = src[node][0]
    rest = wave(minus, t, src, gains, depth + 1, fns)
    if rest is None:
        return None
    if kind == "b":
        if fns is None:
            return None
        v = eval(spice_expr(vals[0]), {"__builtins__": {}}, {**NP_FUNCS, **fns["ns"], **fns["funcs"], "time": t})
        return v + rest
    if kind == "pulse":
        return pulse(t, *vals[:7]) + rest
    if kind == "pwl":
        return np.interp(t, vals[0::2], vals[1::2]) + rest
    if kind == "dc":
        return vals[0] + rest
    a, b = (wave(n, t, src, gains, depth + 1, fns) for n in vals[:2])
    if a is None or b is None:
        return None
    return gains.get(name, vals[2]) * (a - b) + rest


def plan_clocks(tim, n_last, rotation="taps"):
    """each clock pin's pulses [(rise start, fall start)] by the spec's plan:
    periods 0..n_last, period 0's phase-A pulses high from t = 0.
    rotation "taps": the block's plan (five taps a sample); "linearity": the
    linearity bench's two-period rotation (spec/adb.yaml timing)"""
    T, tph, tn, te = 2 * tim["t_phase"], tim["t_phase"], tim["t_nonoverlap"], tim["t_edge"]
    lead = tim.get("t_break_lead", 0.0)
    plan = {}

    def add(clk, phase, k, early=0.0, until=None):
        # a pulse from the start of phase `phase` of period k to the end of
        # phase B of period `until` (default: its own phase)
        rs = k * T + (tph if phase == "B" else 0.0)
        last = k if until is None else until
        fs = (last * T + tph if (phase == "B" or until is not None) else rs) + tph - tn - te - early
        if phase == "A" and k == 0:
            rs = -math.inf
        plan.setdefault(clk, []).append((rs, fs))
    if rotation == "linearity":
        # az, ph1 in every phase A; sample j in phase A of period 2j (a for
        # even j, b for odd j); a branch holds in phase B of the next period
        # (read) and of the one after (while the other samples)
        for k in range(n_last + 1):
            r = k % 4
            add("az", "A", k, tim["t_bp"])
            add("ph1", "A", k)
            add("ph2", "B", k)
            if r in (0, 2):
                smp = "a" if r == 0 else "b"
                add("s" + smp, "A", k)
                add("v" + smp, "A", k, lead)
            hld = "a" if r in (1, 2) else "b"
            add("h" + hld, "B", k)
            add("v" + hld, "B", k, lead)
        return plan
    # vb high at t = 0 (branch b's top plates at the virtual grounds for the
    # operating point), falling at once
    plan["vb"] = [(-math.inf, 0.0)]
    # az in phase A of the periods in which the OTA holds no branch (n = 0, 1
    # mod 5); a branch holds from phase B of the period after its sampling to
    # the end of phase B three periods later without a break (taps 1-4), and
    # again in phase B of the next sampling period (tap 5)
    for k in range(n_last + 1):
        r = k % 10
        if k % 5 in (0, 1):
            add("az", "A", k, tim["t_bp"])
        add("ph1", "A", k)
        add("ph2", "B", k)
        if r == 0:
            add("sa", "A", k)
            add("va", "A", k, lead)
        if r == 5:
            add("sb", "A", k)
            add("vb", "A", k, lead)
        for br, first in (("a", 1), ("b", 6)):
            if r == first:
                add("h" + br, "B", k, 0.0, k + 3)
                add("v" + br, "B", k, lead, k + 3)
            if r == (first + 4) % 10:
                add("h" + br, "B", k)
                add("v" + br, "B", k, lead)
    return plan


def plan_wave(t, pulses, vdd, te):
    out = np.zeros_like(t)
    for rs, fs in pulses:
        up = np.ones_like(t) if rs == -math.inf else np.clip((t - rs) / te, 0, 1)
        down = np.clip((t - fs) / te, 0, 1)
        out += vdd * (up - down)
    return out


CLOCKS = ("az", "sa", "va", "ha", "sb", "vb", "hb")


def lin_sequence(op):
    """the linearity bench's samples x[j] = vfs sin(2 pi lin_k j / lin_n),
    j = 0..lin_n (the last one held in the period of the last read), and the
    spec's own conditions on lin_n, lin_k: coprime (every phase once), lin_n
    a multiple of 4 (both ends sampled), harmonics 1-5 each in a bin of its
    own, none at 0 or lin_n / 2"""
    n, k = int(op["lin_n"]), int(op["lin_k"])
    bins = [min(h * k % n, n - h * k % n) for h in range(1, 6)]
    ok = math.gcd(n, k) == 1 and n % 4 == 0 and len(set(bins)) == 5 and all(0 < b < n / 2 for b in bins)
    return [op["vfs"] * math.sin(2 * math.pi * k * j / n) for j in range(n + 1)], ok, bins


def compare_clocks(t, src, plan, vdd, te, tag, gains=None, zero=()):
    """every clock pin and its complement against the plan (`zero`: pins the
    run holds low instead)"""
    gains = gains or {}
    for clk in CLOCKS + ("ph1", "ph2"):
        want = np.zeros_like(t) if clk in zero else plan_wave(t, plan.get(clk, []), vdd, te)
        pins = [(clk, want)] + ([(clk + "b", vdd - want)] if clk in CLOCKS else [])
        for pin, w in pins:
            got = wave(pin, t, src, gains)
            if got is None:
                check(False, f"{tag}: clock pin {pin} is not driven by the deck's sources")
                continue
            bad_t = t[np.abs(got - w) > 1e-6 * vdd]
            check(len(bad_t) == 0, f"{tag}: clock {pin} " + (
                "follows the plan" if len(bad_t) == 0 else
                f"off the plan from {bad_t[0] * 1e9:.3f} ns ({len(bad_t)} of {len(t)} points)"))


def control_lets(text):
    """`let name = expr` lines of the control block, in order (names may repeat)"""
    ctl = text[text.lower().find(".control"):]
    return [(m.group(1), m.group(2)) for m in re.finditer(r"^\s*let\s+(\w+)\s*=\s*(.+?)\s*$", ctl, re.M)
            if "(" not in m.group(1)]


def ktc_plan(tim, n_last):
    """the noise bench's kT/C cycle: the plan with phases of ktc_phase, edges
    ktc_offset late; branch a samples in every phase A (az t_bp early, va
    t_break_lead early) and holds in every phase B (ha, va t_break_lead
    early), ph1 in A, ph2 in B, branch b open; phase A of period 0 is high
    from t = 0"""
    T, tph, tn, te, off = 2 * tim["ktc_phase"], tim["ktc_phase"], tim["t_nonoverlap"], tim["t_edge"], tim["ktc_offset"]
    lead = tim["t_break_lead"]
    plan = {}
    for k in range(n_last + 1):
        a = off + k * T
        for clk, early in (("az", tim["t_bp"]), ("sa", 0.0), ("va", lead), ("ph1", 0.0)):
            plan.setdefault(clk, []).append((-math.inf if k == 0 else a, a + tph - tn - te - early))
        for clk, early in (("ha", 0.0), ("va", lead), ("ph2", 0.0)):
            plan.setdefault(clk, []).append((a + tph, a + 2 * tph - tn - te - early))
    return plan


def noise_clocks(text, tim, tag, ns, src, first):
    """the noise bench: its transient's clocks against ktc_plan, the read
    point (t_bp before va opens, every period), and the static
    configurations of its .noise/.ac runs (the clocks' DC shifts)"""
    T, tph, tn, te = 2 * tim["ktc_phase"], tim["ktc_phase"], tim["t_nonoverlap"], tim["t_edge"]
    vdd = ns.get("vdd", 0.0)
    want_rd = tim["ktc_offset"] + 2 * tph - tn - te - tim["t_break_lead"] - tim["t_bp"]
    t_rd = ev(first.get("t_rd", "0"), {})
    kp = ev(first.get("kp", "0"), {})
    nsamp = ev(first.get("nsamp", "0"), {})
    check(close(t_rd, want_rd) and close(kp, T),
          f"{tag}: outputs read at {t_rd:.6g} s + k {kp:.4g} s; plan: t_bp before va opens, {want_rd:.6g} s + k {T:.4g} s")
    ctl = text[text.lower().find(".control"):]
    check(bool(re.search(r"^tran \$kp \$tstop \$t_rd \S+\s*$", ctl, re.M)) and bool(re.search(r"^linearize vod\s*$", ctl, re.M)),
          f"{tag}: the transient saves from the first read point with step kp and is linearized there")
    t_end = want_rd + nsamp * T
    plan = ktc_plan(tim, int(t_end // T) + 1)
    t = np.union1d(np.arange(0, t_end, 0.125e-9), [p for ps in plan.values() for q in ps for p in q if 0 <= p <= t_end])
    compare_clocks(t, src, plan, vdd, te, tag)
    # static configurations: the clocks' DC shift sources, 0 in the deck
    # (the transient), moved in the control block: hold = ha va (ph2), float
    # = az and va open for the virtual grounds' Cp
    for node in ("azcfg", "sacfg", "vacfg", "hacfg", "ph1cfg", "ph2cfg"):
        got = src.get(node, [("none", [None])])[0]
        check(got[0] == "dc" and got[1][0] == 0.0, f"{tag}: clock shift {node} is a DC source of 0 in the deck ({got[0]} {got[1][0]})")
    shifts = re.findall(r"^alter @v(\w+)cfg\[dc\] = (\$vm|\$vdd|0)\s*$", ctl, re.M)
    want = [("az", "$vm"), ("va", "$vm"), ("az", "0"), ("va", "0"),
            ("az", "$vm"), ("sa", "$vm"), ("ha", "$vdd"), ("ph1", "$vm"), ("ph2", "$vdd")]
    check(shifts == want, f"{tag}: static configurations float (az va open, then back), then hold "
                          f"(az sa ph1 low, ha ph2 high): {shifts}")
    check(bool(re.search(r"^let vm = -vdd\s*$", ctl, re.M)) and bool(re.search(r"^let vdd = \S+\s*$", ctl, re.M))
          and close(ev(first.get("vdd", "0"), {}), vdd), f"{tag}: the shifts are -vdd / +vdd of the deck's supply")


def adb_clocks(text, tim, op, tag, pname):
    """the delay block's clock plan (spec/adb.yaml timing): every clock pin,
    the run's length, the read times; the transient's input sequence and the
    offset bench's autozero-off run; the linearity bench's own rotation and
    held sine"""
    ns = eval_params(text)
    T, tph, tn, te = 2 * tim["t_phase"], tim["t_phase"], tim["t_nonoverlap"], tim["t_edge"]
    check(close(tim["t_window"], tph - tn - tim["t_bp"] - 2 * te),
          f"{tag}: t_window {tim['t_window']:.4g} s = t_phase - t_nonoverlap - t_bp - 2 t_edge")
    vdd = ns.get("vdd", 0.0)
    src = sources(text, ns)
    lets = control_lets(text)
    first = {}
    for k, e in lets:
        first.setdefault(k, e)
    # the plan's read point: t_bp before the hold switches start to open
    def read(m):
        return m * T + 2 * tph - tn - te - tim["t_bp"]
    if pname == "noise":
        noise_clocks(text, tim, tag, ns, src, first)
        return
    n = int(op["n_periods"])
    if pname == "linearity":
        n = int(op["lin_n"])
        t_end = ev(first.get("t_run", "0"), {})
        want_end = read(2 * n + 3) + 1e-9
        check(close(t_end, want_end), f"{tag}: run ends {t_end:.6g} s; plan: 1 ns after the read of period 2 lin_n + 3 = {want_end:.6g} s")
        # the output of period 2m+3 is x[m-1], sampled in phase A of period
        # 2m+2 (samples -2 and -1 warm up, not read)
        loop = {"tp": T}
        ok_rd = ok_x = True
        for m in range(1, n + 1):
            loop["m"] = m
            ok_rd &= close(ev(first.get("t_rd", "0"), loop), read(2 * m + 3))
            tx = ev(first.get("t_x", "0"), loop)
            ok_x &= (2 * m + 2) * T < tx < (2 * m + 2) * T + tph - tn - te
        check(ok_rd, f"{tag}: the outputs of periods 5, 7, .., {2 * n + 3} are read t_bp before the hold switches open")
        check(ok_x, f"{tag}: each output is held against the input of its sampling period, two before, in its phase A")
        # the input: x[j] held in periods 2j+4 and 2j+5, the step t_nonoverlap
        # before period 2j+4; x[-2], x[-1] (the sine's last two) before
        xs, ok_seq, bins = lin_sequence(op)
        check(ok_seq, f"{tag}: spec lin_n {n}, lin_k {op['lin_k']}: coprime, lin_n a multiple of 4, harmonics 1-5 in bins {bins}, each its own, none at 0 or lin_n/2")
        xw = [xs[n - 2], xs[n - 1]] + xs          # x[-2], x[-1], x[0], .. x[n]
        steps = [(2 * k * T - tn, 2 * k * T - tn + te) for k in range(1, n + 3)]
        tt = np.union1d(np.arange(0, t_end, 0.125e-9), [p for ab in steps for p in ab])
        xt = np.interp(tt, [0.0] + [p for a, b in steps for p in (a, b)],
                       [xw[0]] + [x for k in range(1, n + 3) for x in (xw[k - 1], xw[k])])
        fns = {"ns": ns, "funcs": deck_funcs(text, ns)}
        try:
            vin = [wave(p, tt, src, {}, fns=fns) for p in ("inp", "inn")]
        except Exception as e:  # noqa: an expression the evaluator cannot read is a difference
            vin = [None, None]
            print(f"note  {tag}: input expression: {e}")
        check(vin[0] is not None and vin[1] is not None and np.allclose(vin[0] - op["vcm"], xt / 2, atol=1e-9)
              and np.allclose(vin[1] - op["vcm"], -xt / 2, atol=1e-9),
              f"{tag}: inp/inn = vcm +/- x[j]/2 in periods 2j and 2j+1, x[j] = vfs sin(2 pi lin_k j / lin_n), the step t_nonoverlap before period 2j")
        plan = plan_clocks(tim, int(t_end // T) + 1, rotation="linearity")
        runs = [({}, ())]
    elif pname == "tran":
        t_end = ev(first.get("t_run", "0"), {})
        want_end = read(n + 2) + 1e-9
        check(close(t_end, want_end), f"{tag}: run ends {t_end:.6g} s; plan: 1 ns past the read of period n_periods + 2 = {want_end:.6g} s")
        # every read and the input period it is held against
        loop = {"tp": T}
        ok_rd = ok_x = True
        for m in range(1, n):
            loop["m"] = m
            trd = ev(first.get("t_rd", "0"), loop)
            tx = ev(first.get("t_x", "0"), loop)
            ks = 5 * ((m - 1) // 5)
            ok_rd &= close(trd, read(m))
            ok_x &= ks * T < tx < ks * T + tph - tn - te
        check(ok_rd, f"{tag}: the outputs of periods 1..{n - 1} are read t_bp before the hold switches open")
        check(ok_x, f"{tag}: each output is held against the input of period 5 floor((m-1)/5), in its phase A")
        # the input: x[k] held in period k, the step t_nonoverlap before it
        xs = [ns.get(f"x{k}") for k in range(n)]
        check(None not in xs and ns.get(f"x{n}") is None, f"{tag}: the deck holds {n} input samples (spec n_periods)")
        if None not in xs:
            vfs = op["vfs"]
            check(close(xs[0], vfs) and close(xs[10], -vfs) and all(abs(x) <= vfs * (1 + 1e-9) for x in xs),
                  f"{tag}: x0 = +vfs, x10 = -vfs, every sample within +/- vfs")
            steps = [(k * T - tn, k * T - tn + te) for k in range(1, n)]
            pwl = [v[1][0::2] for p in ("inp", "inn") for v in src.get(p, [])[:1] if v[0] == "pwl"]
            check(len(pwl) == 2 and all(np.all(np.diff(x) > 0) for x in pwl), f"{tag}: inp/inn are PWL sources with rising times")
            tt = np.union1d(np.arange(0, n * T, 0.125e-9), [p for ab in steps for p in ab] + [p for x in pwl for p in x])
            xt = np.interp(tt, [0.0] + [p for a, b in steps for p in (a, b)],
                           [xs[0]] + [x for k in range(1, n) for x in (xs[k - 1], xs[k])])
            vin = [wave(p, tt, src, {}) for p in ("inp", "inn")]
            check(vin[0] is not None and vin[1] is not None and np.allclose(vin[0] - op["vcm"], xt / 2, atol=1e-9)
                  and np.allclose(vin[1] - op["vcm"], -xt / 2, atol=1e-9),
                  f"{tag}: inp/inn = vcm +/- x[k]/2 in period k, the step t_nonoverlap before the period")
        plan = plan_clocks(tim, n + 3)
        runs = [({}, ())]
    else:
        t_end = ev(first.get("t_run", "0"), {"t_rd": ev(first.get("t_rd", "0"), {})})
        check(close(ev(first.get("t_rd", "0"), {}), read(1)), f"{tag}: the output of period 1 (branch a's first hold) is read t_bp before its hold switches open")
        check(close(t_end, read(1) + 1e-9), f"{tag}: run ends 1 ns after the read ({t_end:.6g} s)")
        plan = plan_clocks(tim, int(t_end // T) + 1)
        # the autozero-off run: az held low, the bench switches on az's phases
        ctl = text[text.lower().find(".control"):].lower()
        off = re.search(r"alter\s+eaz\s+gain\s*=\s*0\b", ctl) and re.search(r"alter\s+eazx\s+gain\s*=\s*1\b", ctl)
        check(bool(off), f"{tag}: the second run alters Eaz to gain 0 and Eazx to gain 1 (autozero off)")
        sw = re.findall(r"^S\w+\s+(\S+)\s+vcm\s+azx\s+0\s", text, re.M | re.I)
        check(sorted(x.lower() for x in sw) == ["outn", "outp", "x1.xn", "x1.xp"],
              f"{tag}: bench switches from x1.xp, x1.xn, outp, outn to vcm on azx ({sw})")
        runs = [({}, ()), ({"eaz": 0.0, "eazx": 1.0}, ("az",))]
    t = np.union1d(np.arange(0, t_end, 0.125e-9), [p for ps in plan.values() for q in ps for p in q if 0 <= p <= t_end])
    for gains, zero in runs:
        sub = tag + (" (autozero off)" if zero else "")
        compare_clocks(t, src, plan, vdd, te, sub, gains, zero)
        if zero:
            got = wave("azx", t, src, gains)
            check(got is not None and np.allclose(got, plan_wave(t, plan["az"], vdd, te), atol=1e-6 * vdd),
                  f"{sub}: the bench switches close on az's phases")


def main():
    spec_path, build, sources = sys.argv[1], sys.argv[2], sys.argv[3:]
    spec = yaml.safe_load(open(spec_path))
    block = spec["block"]
    rows = {r["id"]: r for r in spec["rows"]}
    rep = corners.load_report(os.path.join(build, "corners", "report.json"))
    tim = {k: float(v) * NS for k, v in spec["timing"].items() if k != "unit"}
    op = spec["operating"]
    level = spec.get("level", "vh")
    # the block's operating point is the design's (the hand analysis' design file)
    dfile = os.path.join(os.path.dirname(os.path.abspath(spec_path)), "interp_l2_design.yaml")
    cm = yaml.safe_load(open(dfile))["common_mode"]
    check(close(op["vcm"], cm["vcm"]) and close(op["vfs"], cm["vfs_diff"]),
          f"{block}: spec operating vcm {op['vcm']}, vfs {op['vfs']}; design file {cm['vcm']}, {cm['vfs_diff']}")
    for src in sources:
        dsf = os.path.join(build, "cace", block, "ws", src, "cace", block + ".yaml")
        if not os.path.isfile(dsf):
            check(False, f"{src}: no filled datasheet {dsf}")
            continue
        head = open(dsf).readline()
        form = "ci" if "(ci)" in head else "full"
        ds = yaml.safe_load(open(dsf))
        # limits
        for pname, p in ds["parameters"].items():
            for rname, r in p.get("spec", {}).items():
                rid = f"{pname}.{rname}"
                if rid in rows:
                    for key, side in (("min", "minimum"), ("max", "maximum")):
                        want = rows[rid].get(key)
                        got = (r.get(side) or {}).get("value")
                        check(want == got, f"{src} limit {rid} {key}: datasheet {got}, spec {want}")
        runs = sorted(glob.glob(os.path.join(build, "cace", block, "runs", src, "RUN_*")))
        if not runs:
            check(False, f"{src}: no CACE run")
            continue
        pdir = os.path.join(runs[-1], "parameters")
        for pname in sorted(os.listdir(pdir)) if os.path.isdir(pdir) else []:
            pvts, vhs, extra = corners.bench_plan(spec, pname, form, rep)
            ran = set()
            nsim = 0
            for cf in glob.glob(os.path.join(pdir, pname, "**", "conditions.yaml"), recursive=True):
                leaf = os.path.dirname(cf)
                cond = yaml.safe_load(open(cf))
                decks = glob.glob(os.path.join(leaf, "*.spice"))
                if not decks:
                    continue
                nsim += 1
                text = open(decks[0]).read()
                pv, vh = cond["pvt"], float(cond[level])
                ran.add((pv, vh))
                prm = deck_params(text)
                tag = f"{src} {pname} {os.path.relpath(leaf, pdir)} ({pv}, {level} {vh})"
                # supplies and operating point: vcm and vfs in every deck, the
                # rest of spec `operating` wherever a deck declares it
                check(close(prm.get(level, -1), vh), f"{tag}: deck {level} {prm.get(level)}")
                for k in ("vcm", "vfs"):
                    check(close(prm.get(k, -1), op[k]), f"{tag}: deck {k} {prm.get(k)}, spec {op[k]}")
                for k, v in op.items():
                    if k in prm:
                        check(close(prm[k], float(v)), f"{tag}: deck {k} {prm[k]}, spec {v}")
                # PVT include: files and temperature
                inc = re.search(r"^\.include\s+(\S+/pvt/(\S+)\.spice)\s*$", text, re.M)
                check(bool(inc) and inc.group(2) == pv, f"{tag}: deck loads PVT {inc.group(2) if inc else None}")
                if inc and os.path.isfile(inc.group(1)):
                    pt = open(inc.group(1)).read()
                    want = corners.parse_pvt(pv)
                    res, cap = corners.RC_FILES[want["rc"]]
                    t = re.search(r"^\.temp\s+(\S+)", pt, re.M)
                    check(bool(t) and float(t.group(1)) == want["temp"], f"{tag}: .temp {t.group(1) if t else None}")
                    for f in (f"parameters_fet_{want['dev']}.spice", f"parameters_cap_{cap}.spice",
                              f"parameters_res_{res}.spice"):
                        check(f in pt, f"{tag}: PVT include loads {f}")
                    mm = re.search(r"MC_MM_SWITCH=(\d)", pt)
                    check(bool(mm) and int(mm.group(1)) == int(want["mm"]), f"{tag}: MC_MM_SWITCH {mm.group(1) if mm else None}")
                # clock timing: every spec timing key the deck declares, then the
                # edges its own PULSE sources make
                for key in tim:
                    if key in prm:
                        check(close(prm[key], tim[key]), f"{tag}: deck {key} {prm[key]}, spec {tim[key]}")
                # the clock plan the spec describes: a track/hold clock (t_track)
                # or the filter's two phases (t_phase)
                # (the delay block's plan, with its bottom-plate delay t_bp, has a
                # check of its own)
                if "t_track" in tim:
                    track_clocks(text, prm, tim, tag, pname)
                elif "t_bp" in tim:
                    adb_clocks(text, tim, op, tag, pname)
                else:
                    phase_clocks(text, prm, tim, tag, pname)
                if "nsamp" in extra:
                    m = re.search(r"^let nsamp = (\S+)", text, re.M)
                    check(bool(m) and float(m.group(1)) == extra["nsamp"], f"{tag}: nsamp {m.group(1) if m else None}")
            want = {(p, float(v)) for p in pvts for v in vhs}
            reps = extra.get("samples", 1)
            check(ran == want, f"{src} {pname} ({form}): ran {sorted(ran)}; spec plan {sorted(want)}")
            check(nsim == len(want) * reps, f"{src} {pname}: {nsim} simulations, spec plan {len(want) * reps}")
            pts = ", ".join(f"{p}@{v:g}V" for p, v in sorted(ran))
            print(f"{src:9s} {pname:12s} {form}: {nsim} decks checked: {pts}")
    print(f"bench_vs_spec: {count[0]} checks, {len(bad)} differences (VERBOSE=1 prints every check)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
