#!/usr/bin/env python3
"""Parameters of the real-number front end (rtl/sar_afe_model.sv) at one corner, from short block runs."""

import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import trim  # noqa: E402  (model/trim.py)

COMPARATOR = os.path.join(ROOT, "benches", "comparator.sp")
COMP_NOISE = os.path.join(ROOT, "benches", "comp_noise.sp")
CELLS = ("sar_cdac", "sar_sampler", "sar_topsw_sh", "sar_topsw_m", "sar_comp")

KB = 1.380649e-23
MISMATCH_PCT_UM = 1.0          # cap_cmim: 1 % / sqrt(area in um2)
AREA_F_UM2 = 1.5e-15           # cap_cmim area capacitance
EDGE_F_UM = 40e-18             # and edge
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
DRAW_SEED = 20261225           # one fixed mismatch draw of the array
NOISE_SEED = 7                 # the model's noise draws
GRID = 0.1125                  # V, tau and leakage table step (0 .. 0.9 V)
NT = 9
T_TRACK = 5 * 31.25e-9         # SMPT high: rise of cycle 15 to rise of cycle 4
K_VIN = 9e-3                   # S/H bottom difference of the k bisections
K_RANGE = (0.75, 1.5)          # k that a bisection's bracket of Main differences covers
COARSE_TRIM = trim.Steps(wide=6, narrow=4, held=5, resolved_mv=1.3)   # 1.25 / 0.14 / 0.06 mV brackets
K_STEPS = 6                    # about 3 mV on the Main bottoms, 86 uV on the Main plates: k within 0.5 %

SH_P = ["BSHP%d" % i for i in range(8)]
SH_N = ["BSHN%d" % i for i in range(8)]
M_P = ["BMP%d" % j for j in range(4)]
M_N = ["BMN%d" % j for j in range(4)]
NOMINAL_SH = [4, 2, 1, 1, 4, 2, 1, 1]
NOMINAL_M = [4, 2, 1, 1]


# NETLIST

def _value(tok):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", tok)
    if not m:
        raise RuntimeError("unparsed value %r" % tok)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    unit = m.group(2).lower()
    if unit not in scale:
        raise RuntimeError("unparsed value %r" % tok)
    return float(m.group(1)) * scale[unit]


def cdac_of(netlist_text):
    """Units (top, bottom, area um2, perimeter um) and couplings {(a, b): F} of the sar_cdac subcircuit."""
    body, inside = [], False
    for line in netlist_text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == "sar_cdac":
            inside = True
            continue
        if inside and tok[0].lower() == ".ends":
            break
        if inside:
            body.append(tok)
    if not body:
        raise RuntimeError("the netlist has no sar_cdac")
    units, coupling = [], {}
    for tok in body:
        if tok[0].startswith("+"):
            raise RuntimeError("continued line in sar_cdac: %r" % " ".join(tok))
        if tok[0][0] in "Xx" and len(tok) >= 4 and tok[3] == "cap_cmim":
            geo = dict(t.split("=", 1) for t in tok[4:] if "=" in t)
            if "w" not in geo or "l" not in geo:
                raise RuntimeError("cap_cmim without w, l: %r" % " ".join(tok))
            w, l = _value(geo["w"]) * 1e6, _value(geo["l"]) * 1e6
            units.append((tok[1].upper(), tok[2].upper(), w * l, 2 * (w + l)))
        elif tok[0][0] in "Cc" and len(tok) >= 4:
            key = tuple(sorted((tok[1].upper(), tok[2].upper())))
            coupling[key] = coupling.get(key, 0.0) + _value(tok[3])
    if not units:
        raise RuntimeError("sar_cdac holds no cap_cmim")
    return units, coupling


SIDES = (("TSHP", "TSHN", "TMP", "TMN", SH_P, M_P, "p"), ("TSHN", "TSHP", "TMN", "TMP", SH_N, M_N, "n"))


def weights(netlist_text, cap_factor, seed=DRAW_SEED, plates=None):
    """Weight of each switched capacitor in units, one fixed mismatch draw; and the unit capacitance.

    a_sh and a_m are measured on the netlist's one-unit capacitors Ca4 and C8 (no draw), each step alone
    on its own plate, so each weight is taken relative to that capacitor's weight without the draw,
    coupling onto its own plate included. plates = (a_sh, a_m, k) adds each step's cross part: its move
    of the other pair's plate and of the other side's plates, referred to the comparator's input and
    written as a weight on its own plate (the model reads TSH + k TM)."""
    units, coupling = cdac_of(netlist_text)
    rng = np.random.default_rng(seed) if seed is not None else None
    area, perim = units[0][2], units[0][3]
    cu = (AREA_F_UM2 * area + EDGE_F_UM * perim) * cap_factor
    sums, counts = {}, {}
    for top, bot, a, p in units:
        draw = rng.normal(0.0, MISMATCH_PCT_UM / 100.0 / math.sqrt(a)) if rng else 0.0
        c = (AREA_F_UM2 * a + EDGE_F_UM * p) * cap_factor / cu
        sums[(top, bot)] = sums.get((top, bot), 0.0) + c * (1.0 + draw)
        counts[(top, bot)] = counts.get((top, bot), 0) + 1

    def cc(a, b):
        return coupling.get(tuple(sorted((a, b))), 0.0)

    out = {}
    for top, bots, nominal, name in (("TSHP", SH_P, NOMINAL_SH, "w_shp"), ("TSHN", SH_N, NOMINAL_SH, "w_shn"),
                                     ("TMP", M_P, NOMINAL_M, "w_mp"), ("TMN", M_N, NOMINAL_M, "w_mn")):
        for i, (bot, n) in enumerate(zip(bots, nominal)):
            if counts.get((top, bot)) != n:
                raise RuntimeError("sar_cdac: %s to %s has %s units, expected %d"
                                   % (bot, top, counts.get((top, bot)), n))
            out["%s_%d" % (name, i)] = sums[(top, bot)] + cc(top, bot) / cu
    if seed is not None or plates is not None:
        plain = weights(netlist_text, cap_factor, None)[0]
        ref_sh = 0.5 * (plain["w_shp_3"] + plain["w_shn_3"])
        ref_m = 0.5 * (plain["w_mp_3"] + plain["w_mn_3"])
    if plates is not None:
        out = _with_cross(out, cc, cu, ref_sh, ref_m, plates)
    if seed is not None:
        out = {k: v / (ref_m if k.startswith("w_m") else ref_sh) for k, v in out.items()}
    bottom_par = {}
    for (a, b), c in coupling.items():
        for net in (a, b):
            if net in SH_P + SH_N:
                other = b if net == a else a
                if not other.startswith("TSH"):
                    bottom_par[net] = bottom_par.get(net, 0.0) + c
    return out, cu, bottom_par


def _with_cross(own, cc, cu, ref_sh, ref_m, plates):
    """Weights in units with each step's cross part added.

    The plates' whole capacitances follow from the measured steps: C_SH = 16 Cu ref_sh / a_sh and
    C_M = 256 Cu ref_m / a_m. A Main bottom b of side x moves TSHx by C(b, TSHx) / C_SH, TMx' by
    C(b, TMx') / C_M, and through the plate term TSHx by C(TMx, TSHx) / C_SH times its own move of
    TMx; at the input (TSHx + k TMx, less the other side) that is a capacitance on TMx of
      -C(b, TMx') + C_M / (k C_SH) (C(b, TSHx) - C(b, TSHx')) + (C(TMx, TSHx) - C(TMx, TSHx')) / (k C_SH) C_b.
    An S/H bottom likewise, with k C_SH / C_M in place of C_M / (k C_SH). k is one figure for the
    conversion: the cross parts are about 2% of a step and k moves under 1% over D6..D10."""
    try:
        a_sh, a_m, k = (float(v) for v in plates)
    except (TypeError, ValueError):
        raise RuntimeError("plates must be a_sh, a_m, k: %r" % (plates,)) from None
    if not all(math.isfinite(v) and v > 0.0 for v in (a_sh, a_m, k)):
        raise RuntimeError("plates must be positive and finite: a_sh %r, a_m %r, k %r" % (a_sh, a_m, k))
    c_sh = 16.0 * cu * ref_sh / a_sh
    c_m = 256.0 * cu * ref_m / a_m
    out = dict(own)
    for sh, sh_o, m, m_o, sh_bots, m_bots, x in SIDES:
        for j, b in enumerate(m_bots):
            name = "w_m%s_%d" % (x, j)
            cb = own[name] * cu
            extra = (-cc(b, m_o) + c_m / (k * c_sh) * (cc(b, sh) - cc(b, sh_o))
                     + (cc(m, sh) - cc(m, sh_o)) / (k * c_sh) * cb)
            out[name] = own[name] + extra / cu
        for i, b in enumerate(sh_bots):
            name = "w_sh%s_%d" % (x, i)
            cb = own[name] * cu
            extra = (-cc(b, sh_o) + k * c_sh / c_m * (cc(b, m) - cc(b, m_o))
                     + k * (cc(sh, m) - cc(sh, m_o)) / c_m * cb)
            out[name] = own[name] + extra / cu
    return out


# RUNS

def _run(text, work, name):
    out = trim.run_ngspice(text, work, name=name)
    return out


def _echoed(out, tag):
    rec = []
    for line in out.splitlines():
        tok = line.split()
        if tok and tok[0] == tag:
            try:
                rec.append([float(t) for t in tok[1:]])
            except ValueError:
                raise RuntimeError("unparsed record line %r" % line) from None
    return rec


def _figure(out, name):
    m = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), out, re.M)
    if len(m) != 1:
        raise RuntimeError("measure %s missing or repeated" % name)
    v = float(m[0])
    if not math.isfinite(v):
        raise RuntimeError("measure %s is not finite" % name)
    return v


def dc_deck(header, netlist):
    """Sampler switch and top-switch conductances, and the off top switch's current, against voltage.

    The sampler's gate is bootstrapped, so its conductance exists only in a transient: a hold of 10 ns
    fills the boost capacitor, then the input steps over the grid, a stair of 10 ns each, and the switch
    current under 1 mV is read at the end of each stair."""
    tgs = " ".join("b%d" % i for i in range(8))
    stair = ["0 0", "20n 0"]
    for k in range(1, NT):
        stair += ["%gn %.6g" % (10 + 10 * k + 0.02, k * GRID), "%gn %.6g" % (20 + 10 * k, k * GRID)]
    lines = ["* sampler and top-switch conductances (generated by model/afe_params.py)",
             ".include %s" % header, ".include %s" % netlist,
             "VDD vdd 0 {vdd}", "VCM vcm 0 {vcm}", "VHI hi 0 {vdd}", "VLO lo 0 0",
             "VSM smp 0 pwl(0 0 10n 0 10.05n {vdd})",
             "VV vin 0 pwl(%s)" % " ".join(stair),
             "XS vin %s smp vdd 0 sar_sampler" % tgs]
    lines += ["VB%d b%d vin 1m" % (i, i) for i in range(8)]
    lines += ["XT tsh vcm hi vdd 0 sar_topsw_sh", "VT tsh vcm 1m",
              "XTM tm vcm hi vdd 0 sar_topsw_m", "VTM tm vcm 1m",
              "XL tl vcm lo vdd 0 sar_topsw_sh", "VL tl 0 0",
              ".control", "set num_threads=1",
              "tran 10p %gn" % (20 + 10 * NT),
              "let k = 0",
              "while k lt %d" % NT,
              "let tk = 19.5e-9 + k*10e-9"]
    for i in range(8):
        lines += ["unlet x%d" % i, "meas tran x%d find i(VB%d) at=$&tk" % (i, i), "let x%d = -x%d / 1m" % (i, i)]
    lines += ["unlet xt", "meas tran xt find i(VT) at=$&tk", "let xt = -xt / 1m",
              "unlet xm", "meas tran xm find i(VTM) at=$&tk", "let xm = -xm / 1m",
              "echo DCREC $&k " + " ".join("$&x%d" % i for i in range(8)) + " $&xt $&xm",
              "let k = k + 1", "end",
              "dc VL 0 0.9 %.6g" % GRID,
              "let il = -i(VL)", "let k = 0",
              "while k lt %d" % NT, "let xl = il[k]", "echo LKREC $&k $&xl", "let k = k + 1", "end",
              "echo DCDONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _circuit(path):
    """The circuit lines of a deck (title and .control block left out)."""
    lines = open(path).read().splitlines()[1:]
    out, inside = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".control"):
            inside = True
        elif low.startswith(".endc"):
            inside = False
        elif not inside and not low.startswith(".end"):
            out.append(line)
    return out


def k_deck(header, netlist, code):
    """comparator.sp's circuit: a_SH and a_M from one-unit steps apart, then k at D6..D10 with the trim held."""
    s = ["* plates and k (generated by model/afe_params.py from benches/comparator.sp)",
         ".include %s" % header, ".include %s" % netlist]
    s += _circuit(COMPARATOR)
    bits = trim.bits_of(code)
    c = [".control", "set num_threads=1",
         "save v(inp_sh) v(inn_sh) v(inp_m) v(inn_m) v(outp) v(outn)"]
    for name in ("x", "lo", "hi", "j", "vmf", "dec", "n1", "n0", "ssh", "vdlo", "vdhi", "ash", "am", "xsh", "xm",
                 "p0", "n0p", "p1", "n1p", "q0", "r0", "q1", "r1", "dsh", "dshn", "dm", "dmn", "opm", "onm"):
        c.append("let %s = 0" % name)
    # Ca4 alone, then C8 alone (0.225 V a side): each on its own plate and on the other pair's
    for step in ("dua", "dum"):
        c += ["alterparam %s = 0.45" % step, "reset", "tran 50p 15.6n",
              "meas tran p0 find v(inp_sh) at=5.5n", "meas tran n0p find v(inn_sh) at=5.5n",
              "meas tran p1 find v(inp_sh) at=15.5n", "meas tran n1p find v(inn_sh) at=15.5n",
              "meas tran q0 find v(inp_m) at=5.5n", "meas tran r0 find v(inn_m) at=5.5n",
              "meas tran q1 find v(inp_m) at=15.5n", "meas tran r1 find v(inn_m) at=15.5n",
              "let x = ((p1 - n1p) - (p0 - n0p)) / 0.45", "let vmf = ((q1 - r1) - (q0 - r0)) / 0.45"]
        if step == "dua":
            c += ["let ash = 16 * x", "let xsh = 16 * vmf"]
        else:
            c += ["let am = 256 * vmf", "let xm = 256 * x"]
        c += ["destroy $curplot", "alterparam %s = 0" % step]
    c += ["echo ASHREC $&ash $&am $&xsh $&xm"]
    for name, b in zip(("t4", "t3", "t2", "t1", "t0"), bits):
        c.append("alterparam %s = %d" % (name, b))
    # common modes of D6..D10 as in comparator.sp (Ca4 -0.225 V, C5 -0.45 V, C6 C7 +0.45 V, C8 +0.225 V)
    for cm in range(1, 6):
        moves = {"dca4": -0.225, "dc5": -0.45 * (cm > 1), "dc6": 0.45 * (cm > 2), "dc7": 0.45 * (cm > 3),
                 "dc8": 0.225 * (cm > 4)}
        for p, v in moves.items():
            c.append("alterparam %s = %.6g" % (p, v))
        for sgn in (1, -1):
            vin = sgn * K_VIN
            c += ["alterparam vin = %.6g" % vin,
                  "let lo = %.6g * ash * 32 / am" % (-vin / (K_RANGE[0] if vin > 0 else K_RANGE[1])),
                  "let hi = %.6g * ash * 32 / am" % (-vin / (K_RANGE[1] if vin > 0 else K_RANGE[0])),
                  "let n1 = 0", "let n0 = 0", "let j = 0",
                  "while j lt %d" % K_STEPS,
                  "let vmf = (lo + hi) / 2", "alterparam vm = $&vmf", "reset", "tran 50p 31.5n",
                  "meas tran dsh find v(inp_sh) at=15.5n", "meas tran dshn find v(inn_sh) at=15.5n",
                  "meas tran dm find v(inp_m) at=15.5n", "meas tran dmn find v(inn_m) at=15.5n",
                  "meas tran opm find v(outp) at=31n", "meas tran onm find v(outn) at=31n",
                  "let ssh = dsh - dshn",
                  "echo KDEC %d %d $&vmf $&ssh $&dm $&dmn $&opm $&onm" % (cm + 5, sgn),
                  "destroy $curplot",
                  "if opm gt onm", "let lo = vmf", "else", "let hi = vmf", "end",
                  "let j = j + 1", "end"]
    c += ["echo KDONE", ".endc", ".end"]
    return "\n".join(s + c) + "\n"


def k_from_record(out, vdd):
    """k at D6..D10 from the KDEC records: -(S/H difference change) / (Main difference change)."""
    if "KDONE" not in out:
        raise RuntimeError("k record truncated")
    rec = _echoed(out, "KDEC")
    ks = {}
    for step in range(6, 11):
        nulls = {}
        for sgn in (1, -1):
            ds = [r for r in rec if int(r[0]) == step and int(r[1]) == sgn]
            if len(ds) != K_STEPS:
                raise RuntimeError("k at D%d: %d decisions of %d" % (step, len(ds), K_STEPS))
            ones, zeros = [], []
            for r in ds:
                vm_plate, outp, outn = r[4] - r[5], r[6], r[7]
                if outp > 0.7 * vdd and outn < 0.3 * vdd:
                    ones.append((vm_plate, r[3]))
                elif outp < 0.3 * vdd and outn > 0.7 * vdd:
                    zeros.append((vm_plate, r[3]))
                else:
                    raise RuntimeError("k at D%d: no valid decision (OUTP %.3f, OUTN %.3f)" % (step, outp, outn))
            if not ones or not zeros:
                raise RuntimeError("k at D%d: the null lies outside the bracket" % step)
            lo, hi = max(ones)[0], min(zeros)[0]
            if lo >= hi:
                raise RuntimeError("k at D%d: decisions not monotonic" % step)
            nulls[sgn] = (0.5 * (lo + hi), sum(r[3] for r in ds) / len(ds))
        (m1, s1), (m2, s2) = nulls[1], nulls[-1]
        ks["k_d%d" % step] = -(s1 - s2) / (m1 - m2)
    return ks


def weight_errors(p, own, cross):
    """e at D6..D10 in percent as benches/comparator.sp prints it, from the model's figures (printed only).

    The step each decision sets (C5..C8 at D6..D9) and the whole Main range at D10, per unit and both
    sides averaged, with k at that decision, against Ca4; e_dN with the cross parts, e_dN_plain without."""
    lsb = (8, 4, 2, 1)
    out = {}
    for tag, ws in (("", cross), ("_plain", own)):
        unit = [0.5 * (ws["w_mp_%d" % j] + ws["w_mn_%d" % j]) / n for j, n in enumerate(NOMINAL_M)]
        sh = (0.5 * (ws["w_shp_3"] + ws["w_shn_3"])) / (0.5 * (own["w_shp_3"] + own["w_shn_3"]))
        for n in range(6, 11):
            m = unit[n - 6] if n < 10 else sum(b * u for b, u in zip(lsb, unit)) / sum(lsb)
            out["e_d%d%s_pct" % (n, tag)] = (p["k_d%d" % n] * p["a_m"] * m / (p["a_sh"] * sh) - 1.0) * 100.0
    return out


def plates_from_record(out):
    """a_sh, a_m (own plates) and the cross moves x_sh, x_m of the Ca4 and C8 steps, from ASHREC."""
    rec = _echoed(out, "ASHREC")
    if len(rec) != 1 or len(rec[0]) != 4:
        raise RuntimeError("a_sh, a_m missing")
    a_sh, a_m, x_sh, x_m = rec[0]
    if not (0.5 < a_sh < 1.0 and 0.5 < a_m < 1.0):
        raise RuntimeError("attenuations out of range: a_sh %.4f, a_m %.4f" % (a_sh, a_m))
    if not (abs(x_sh) < 0.05 * a_sh and abs(x_m) < 0.05 * a_m):
        raise RuntimeError("cross moves out of range: x_sh %.4g, x_m %.4g" % (x_sh, x_m))
    return a_sh, a_m, x_sh, x_m


def noise_deck(header, netlist):
    body = open(COMP_NOISE).read().splitlines()
    return "\n".join([body[0], ".include %s" % header, ".include %s" % netlist] + body[1:]) + "\n"


# EXTRACTION

def coarse_trim(header, netlist, work, vdd, temp):
    """model/trim.py's search with a coarser bracket (1.25 / 1 / 1 mV at the bottoms), the model's offset.

    The offset is a constant in the model: it moves no spectral bin but DC."""
    return trim.search(header, netlist, work, vdd, temp, steps=COARSE_TRIM)


def extract(header, netlist, work, vdd, temp, cap, log=None, trimmed=None, noiseless=False):
    """Every parameter of the model at this corner, as a dict of name: number.

    trimmed: a trim.TrimResult a bench already has (no search here). noiseless: comparator noise and
    kT/C off, for a comparison with a transistor transient, which has no noise sources."""
    say = log or (lambda s: None)
    if cap not in CAP_FACTOR:
        raise RuntimeError("unknown cap corner %r" % cap)
    for f in (header, netlist, COMPARATOR, COMP_NOISE):
        if not os.path.isfile(f):
            raise RuntimeError("missing file %s" % f)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    text = open(netlist).read()
    defined = {ln.split()[1].lower() for ln in text.splitlines()
               if ln.strip().lower().startswith(".subckt") and len(ln.split()) > 1}
    missing = [c for c in CELLS if c not in defined]
    if missing:
        raise RuntimeError("the netlist lacks %s" % ", ".join(missing))
    os.makedirs(work, exist_ok=True)
    p = {}

    # Unit counts of the extracted array, each unit with one fixed draw of the cap_cmim mismatch, plus
    # the extracted coupling from its bottom net to its own top plate; the cross parts once k is known
    w, cu, bottom_par = weights(text, CAP_FACTOR[cap])

    t0 = time.time()
    out = _run(dc_deck(header, netlist), work, "afe_dc")
    if "DCDONE" not in out:
        raise RuntimeError("dc record truncated")
    dc = {int(r[0]): r[1:] for r in _echoed(out, "DCREC")}
    lk = {int(r[0]): r[1] for r in _echoed(out, "LKREC")}
    if sorted(dc) != list(range(NT)) or sorted(lk) != list(range(NT)):
        raise RuntimeError("dc record incomplete")
    say("dc runs %.1f s" % (time.time() - t0))

    # The coarse trim reads the offset to about 1 mV, against 0.01 mV in production. That is enough,
    # because a constant offset moves only DC.
    t0 = time.time()
    tr = trimmed or coarse_trim(header, netlist, os.path.join(work, "trim"), vdd, temp)
    say("trim search %.1f s" % (time.time() - t0))

    # a_sh and a_m are one-unit steps with the comparator in reset. Each k bisects the Main difference
    # that nulls S/H differences of +-9 mV at a fine step's common modes, with the trim held.
    t0 = time.time()
    out = _run(k_deck(header, netlist, tr.code), work, "afe_k")
    p["a_sh"], p["a_m"], x_sh, x_m = plates_from_record(out)
    p.update(k_from_record(out, vdd))
    say("a and k runs %.1f s" % (time.time() - t0))

    # Each step's whole move at the comparator's input (R40): the Main bottoms' and the Main plate's
    # coupling onto the S/H plate, k the mean over D6..D10. The C8 step's move of the S/H plate is
    # measured as well, and printed beside the netlist's figure for it.
    k_mean = sum(p["k_d%d" % n] for n in range(6, 11)) / 5.0
    wx = weights(text, CAP_FACTOR[cap], plates=(p["a_sh"], p["a_m"], k_mean))[0]
    p.update(wx)
    for name in wx:
        p["cross_pct_" + name[2:]] = (wx[name] / w[name] - 1.0) * 100.0
    plain = weights(text, CAP_FACTOR[cap], None)[0]
    plain_x = weights(text, CAP_FACTOR[cap], None, (p["a_sh"], p["a_m"], k_mean))[0]
    p["cross_pct_c8_bench"] = x_m / (k_mean * p["a_m"]) * 100.0
    p["cross_pct_c8_netlist"] = 50.0 * sum(plain_x[n] / plain[n] - 1.0 for n in ("w_mp_3", "w_mn_3"))
    p["cross_pct_ca4_bench"] = k_mean * x_sh / p["a_sh"] * 100.0
    say("cross part of the C8 step %.3f%% measured, %.3f%% from the netlist's couplings" % (
        p["cross_pct_c8_bench"], p["cross_pct_c8_netlist"]))
    p.update(weight_errors(p, w, wx))

    if noiseless:
        p["noise_mv"] = 0.0
    else:
        # The window that ends where OA and OB reach 0.3 V is used, because the decision statistics
        # of benches/comp_noise_tran.sp agree with it and not with the 50 mV end.
        t0 = time.time()
        out = _run(noise_deck(header, netlist), work, "afe_noise")
        p["noise_mv"] = _figure(out, "noise_plate_late_uv") * 1e-3
        say("noise run %.1f s, %.3f mV to OA = 0.3 V (used), %.3f mV to 50 mV" % (
            time.time() - t0, p["noise_mv"], _figure(out, "noise_plate_uv") * 1e-3))

    # The model decides 1 when the plate difference plus offset is below zero, while the trim search's
    # offset is the plate difference where the decision flips. The two differ in sign.
    p["offset_mv"] = -tr.offset_mv
    p["trim_code"] = tr.code
    p["temp_k"] = 0.0 if noiseless else temp + 273.15
    c_sh = 16.0 * cu / p["a_sh"]
    c_m = 256.0 * cu / p["a_m"]
    p["c_sh_ff"], p["c_m_ff"] = c_sh * 1e15, c_m * 1e15

    # sampler delay, each TG charging its capacitor and bottom wiring and the top switch the whole array
    g = {k: v for k, v in dc.items()}
    g_top, g_m = g[0][8], g[0][9]
    if min(min(r[:10]) for r in g.values()) <= 0.0:
        raise RuntimeError("a switch conductance is not positive")
    caps = [w["w_shp_%d" % i] * cu for i in range(8)]
    tau_top = sum(caps) / g_top
    for k in range(NT):
        tau = sum(c * (c + bottom_par.get(SH_P[i], 0.0)) / g[k][i] for i, c in enumerate(caps)) / sum(caps)
        p["tau_ns_%d" % k] = (tau + tau_top) * 1e9
    # off top switch only, pair A's gate current is not in it
    for k in range(NT):
        p["leak_na_%d" % k] = lk[k] * 1e9
    p["main_residue"] = math.exp(-T_TRACK / (c_m / g_m))
    p["tau_top_ns"] = tau_top * 1e9
    p["tau_main_ns"] = c_m / g_m * 1e9
    p["seed"] = NOISE_SEED
    return p


# names the model reads; the rest are printed only
MODEL_NAMES = (["a_sh", "a_m"] + ["w_shp_%d" % i for i in range(8)] + ["w_shn_%d" % i for i in range(8)]
               + ["w_mp_%d" % j for j in range(4)] + ["w_mn_%d" % j for j in range(4)]
               + ["k_d%d" % n for n in range(6, 11)]
               + ["offset_mv", "noise_mv", "temp_k", "c_sh_ff", "c_m_ff", "main_residue", "seed"]
               + ["tau_ns_%d" % k for k in range(NT)] + ["leak_na_%d" % k for k in range(NT)])


def write(params, path):
    with open(path, "w") as fh:
        for name in MODEL_NAMES:
            v = params[name]
            if not math.isfinite(v):
                raise RuntimeError("parameter %s is not finite" % name)
            fh.write("%s %.9g\n" % (name, v))


def main():
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                          "SIGNOFF_TEMP")}
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        print("afe_params: missing or bad environment %s" % e, file=sys.stderr)
        return 2
    try:
        p = extract(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], os.path.join(env["SIGNOFF_DIR"], "afe"),
                    vdd, temp, os.environ.get("SIGNOFF_CAP") or "typ", log=lambda s: print(s, file=sys.stderr))
        write(p, os.path.join(env["SIGNOFF_DIR"], "afe.par"))
    except (RuntimeError, trim.RecordError, OSError) as e:
        print("afe_params: %s" % e, file=sys.stderr)
        return 1
    for name in sorted(p):
        print("%s = %.6g" % (name, p[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
