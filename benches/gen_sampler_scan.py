#!/usr/bin/env python3
# Writes the TERMINAL SCAN block of benches/sampler.sp from spice/sar_sampler.spice:
#   python3 benches/gen_sampler_scan.py > block, then put it between the two scan markers.
# Each MOS of both samplers gets the worst of |Vd - Vg|, |Vd - Vs|, |Vg - Vs| over the run.

import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SIDES = (("xsmpp", "p"), ("xsmpn", "n"))


def devices(netlist):
    """Name, drain, gate and source of each MOS of the subcircuit."""
    out = []
    for line in netlist.splitlines():
        t = line.split()
        if len(t) > 5 and t[0].startswith("X") and t[5].startswith("sg13_lv"):
            out.append((t[0].lower(), t[1:4]))
    if not out:
        raise RuntimeError("sar_sampler holds no MOS")
    return out


def node(n, inst, side):
    """A port or inner node as the bench names it."""
    u = n.upper()
    if u == "VSS":
        return "0"
    if u in ("VDD", "SMP"):
        return "v(%s)" % u.lower()
    if u == "VIN":
        return "v(vip)" if side == "p" else "v(vin)"
    m = re.match(r"BOT(\d)$", u)
    if m:
        return "v(bsh%s%s)" % (side, m.group(1))
    return "v(%s.%s)" % (inst, n.lower())


def block(netlist):
    out, names = [], []
    devs = devices(netlist)
    for inst, side in SIDES:
        for name, (d, g, s) in devs:
            d, g, s = (node(x, inst, side) for x in (d, g, s))
            v = "s_%s_%s" % (inst, name)
            names.append("%s_%s" % (inst, name))
            out.append("let %s = abs(%s-%s)" % (v, d, g))
            for a, b in ((d, s), (g, s)):
                # max(v, |a - b|)
                out.append("let %s = (%s+abs(%s-%s)+abs(%s-abs(%s-%s)))/2" % (v, v, a, b, v, a, b))
    out.append("set names = ( %s )" % " ".join(names))
    out.append("let nn = %d" % len(names))
    out.append("let ev = vector(%d)" % len(names))
    return out


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "spice", "sar_sampler.spice")
    print("\n".join(block(open(path).read())))
