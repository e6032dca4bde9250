#!/usr/bin/env python3
"""Run a block bench at corners: substitute the kit section, temperature and VIN in a deck,
run ngspice (one thread a run, at most 3 runs at once) and collect its `name = number` lines.
usage: run.py DECK [corner:temp:vdd ...]   (default: the corner set of the block benches)"""
import os, re, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CORNERS = ["tt:27:0.9", "ss:0:0.8", "ff:70:1.0", "ss:70:0.8", "ff:0:1.0", "ff:70:0.8",
           "ss:27:0.9", "ff:27:0.9", "tt:0:0.9", "tt:70:0.9"]

def run(deck, c, extra=()):
    corner, temp, vdd = c.split(":")
    s = open(deck).read()
    s = re.sub(r"(sky130\.lib\.spice)\s+\w+", r"\1 " + corner, s)
    s = re.sub(r"^\.temp\s+\S+", ".temp " + temp, s, flags=re.M)
    s = re.sub(r"^\.param vdd=\S+", ".param vdd=" + vdd, s, flags=re.M)
    s = re.sub(r"^let tdeg = \S+", "let tdeg = " + temp, s, flags=re.M)
    for k, v in extra:
        s = re.sub(r"^\.param %s=\S+" % k, ".param %s=%s" % (k, v), s, flags=re.M)
        s = re.sub(r"^let %s = \S+" % k, "let %s = %s" % (k, v), s, flags=re.M)
    if os.environ.get("LEAN_IREF"):   # run a patched copy of the block (e.g. start-up cut)
        s = s.replace("build/xschem/lean_iref.spice", os.environ["LEAN_IREF"])
    s = s.replace("build/xschem/", os.path.join(ROOT, "build", "xschem") + "/")
    d = tempfile.mkdtemp(prefix="lean_", dir=os.path.join(ROOT, "build"))
    f = os.path.join(d, os.path.basename(deck))
    open(f, "w").write(s)
    p = subprocess.run(["ngspice", "-b", f], cwd=d, capture_output=True, text=True)
    res = dict(re.findall(r"^(\w+) = (\S+)", p.stdout, flags=re.M))
    return c, res

if __name__ == "__main__":
    deck = sys.argv[1]
    cs = [a for a in sys.argv[2:] if a.count(":") == 2] or CORNERS
    extra = [tuple(a.split("=", 1)) for a in sys.argv[2:] if "=" in a]
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with ThreadPoolExecutor(3) as ex:
        out = list(ex.map(lambda c: run(deck, c, extra), cs))
    keys = []
    for _, r in out:
        keys += [k for k in r if k not in keys]
    print("%-14s" % "name" + "".join("%12s" % c for c, _ in out))
    for k in keys:
        print("%-14s" % k + "".join("%12.4g" % float(r[k]) if k in r else "%12s" % "-" for _, r in out))
