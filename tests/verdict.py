"""The verdict lines of the closed-form tests: one line per check, the wrong
ones counted (tests put analysis/ and scripts/ on the path through ROOT)."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for _d in ("analysis", "scripts"):
    if os.path.join(ROOT, _d) not in sys.path:
        sys.path.insert(0, os.path.join(ROOT, _d))
bad = []


def check(ok, what):
    print(("ok    " if ok else "WRONG ") + what)
    if not ok:
        bad.append(what)


def within(name, got, est, lo, hi, where):
    """(ok, text): a figure over its independent estimate inside [lo, hi]"""
    r = got / est if est else float("inf")
    return lo <= r <= hi, f"{name} {where}: reported {got:.4g}, estimate {est:.4g}, ratio {r:.3f} ({lo} .. {hi})"
