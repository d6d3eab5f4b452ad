#!/usr/bin/env python3
"""Production offset-trim search of sar_comp, run once at 27 C and 1.2 V, after which the code is held."""

import dataclasses
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATES = os.path.join(ROOT, "benches", "trim_plates.sp")

TRIM_VDD = 1.2          # V, supply of the production trim
TRIM_TEMP = 27.0        # C, temperature of the production trim
MAX_MAG = 15            # 4-bit magnitude
CELLS = ("sar_comp", "sar_cdac", "sar_topsw_sh", "sar_topsw_m")   # subcircuits the plates need

# Bisection windows, in mV of the differential step at the S/H bottom plates
WIDE_MV = 40.0          # half range of code 0 at 27 C, about zero
CORNER_MV = 10.0        # half range of code 0 at the corner, about its 27 C flip
CORNER_FEWER = 2        # a quarter of the wide window, so two steps fewer for the same bracket
NEAR_MV = 0.25          # a candidate's window past zero, away from the side its SAR decision gave
FAR_MV = 2.0            # and towards that side: one trim step (1.3 mV at the bottoms) and margin
HELD_MV = 1.0           # half range of the held code at the corner, about its 27 C flip plus the drift

# Decision timing of benches/trim_plates.sp (ns)
CLOCK_NS = 7.625        # CLKC rises
READ_NS = 21.625        # SR latch read, 14 ns later
STOP_NS = 21.75


class RecordError(Exception):
    """The decision record is missing, garbled, truncated or inconsistent."""


@dataclasses.dataclass(frozen=True)
class Steps:
    """Bisection steps of each window and the bracket that counts as resolved.

    wide also serves code 0 at the corner (CORNER_FEWER less) and a candidate at magnitude 15,
    whose flip no rejected code bounds."""
    wide: int           # code 0
    narrow: int         # the two candidate codes
    held: int           # the held code at the corner
    resolved_mv: float  # widest '1' to '0' bracket of an offset at the S/H plates


# production: 80 mV / 2^13 and 20 mV / 2^11 = 0.0098 mV at the bottoms (0.009 mV at the plates),
# 2.25 mV / 2^8 = 0.0088 mV and 2 mV / 2^8 = 0.0078 mV; resolved within 0.01 mV (R16)
PRODUCTION = Steps(wide=13, narrow=8, held=8, resolved_mv=0.01)


@dataclasses.dataclass
class Decision:
    vin: float      # V, differential step at the S/H bottom plates
    vdiff: float    # V, INP_SH - INN_SH before the clock edge
    outp: float     # V at the read
    outn: float


@dataclasses.dataclass
class Measurement:
    kind: str       # "offset" or "sign"
    phase: int      # 0: trim conditions (27 C, 1.2 V); 1: the corner's own
    code: int       # 5-bit code, TRIM4 = 16
    decisions: list


@dataclasses.dataclass
class TrimResult:
    code: int
    offset_before_mv: float     # code 0, corner supply and temperature
    offset_mv: float            # held code, corner supply and temperature
    offset_before_27_mv: float  # code 0, 27 C 1.2 V
    offset_27_mv: float         # held code, 27 C 1.2 V
    bracket_mv: float           # widest '1' to '0' bracket of the four offsets above


# CODE ARITHMETIC

def code_of(sign, mag):
    """5-bit sign-magnitude code as an integer (TRIM4 = 16); magnitude 0 is code 0."""
    if not 0 <= mag <= MAX_MAG or sign not in (0, 1):
        raise ValueError("bad sign %r or magnitude %r" % (sign, mag))
    return 16 * sign + mag if mag else 0


def bits_of(code):
    """(t4, t3, t2, t1, t0) of a code."""
    if not 0 <= code <= 31:
        raise ValueError("bad code %r" % code)
    return tuple((code >> k) & 1 for k in (4, 3, 2, 1, 0))


def choose_best(candidates):
    """The (code, offset_mv) with the smallest |offset|; on a tie the smaller magnitude."""
    if not candidates:
        raise ValueError("no candidate")
    return min(candidates, key=lambda c: (abs(c[1]), c[0] & 15))


# WINDOWS (V at the S/H bottoms)

def wide_window():
    return -WIDE_MV * 1e-3, WIDE_MV * 1e-3


def candidate_window(above, saturated=False):
    """Window of a trimmed candidate whose flip the SAR decided above zero (above) or below it.

    The SAR keeps magnitude m and rejects m + 1 on their decisions at zero input, so their flips lie
    on either side of zero, within a step of it. Nothing bounds magnitude 15 (saturated) from the far
    side, so its window reaches the wide window's end."""
    far = (WIDE_MV if saturated else FAR_MV) * 1e-3
    near = NEAR_MV * 1e-3
    return (-near, far) if above else (-far, near)


def corner_window(vm0):
    """Code 0 at the corner, about vm0, its flip at 27 C."""
    return vm0 - CORNER_MV * 1e-3, vm0 + CORNER_MV * 1e-3


def held_window(vh, vm0, vm0c):
    """The held code at the corner: its flip vh at 27 C moved by code 0's drift from vm0 to vm0c."""
    centre = vh + (vm0c - vm0)
    return centre - HELD_MV * 1e-3, centre + HELD_MV * 1e-3


def corner_steps(steps):
    n = steps.wide - CORNER_FEWER
    if n < 1:
        raise ValueError("too few wide steps (%d) for the corner's window" % steps.wide)
    return n


def bisect(decisions, window, steps, vdd):
    """Check that the decisions bisect window in steps; the middle of what is left (V).

    Each decision must sit at the middle of the range the earlier ones left, to the record's six
    digits, so a record of another window, order or count fails."""
    if len(decisions) != steps:
        raise RecordError("%d decisions where the bisection makes %d" % (len(decisions), steps))
    lo, hi = window
    for d in decisions:
        mid = 0.5 * (lo + hi)
        if abs(d.vin - mid) > 1e-5 * abs(mid) + 1e-9:
            raise RecordError("decision at %.6g V where the bisection is at %.6g V" % (d.vin, mid))
        if decision_bit(d, vdd):
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# RECORD PARSING

def decision_bit(d, vdd):
    """1 when OUTP is high and OUTN low, 0 for the reverse; anything else is an error."""
    hi, lo = 0.7 * vdd, 0.3 * vdd
    if d.outp > hi and d.outn < lo:
        return 1
    if d.outp < lo and d.outn > hi:
        return 0
    raise RecordError("no valid decision: OUTP %.3f V, OUTN %.3f V" % (d.outp, d.outn))


def offset_from_decisions(decisions, vdd, resolved_mv=PRODUCTION.resolved_mv, line=None):
    """Flip point of INP_SH - INN_SH in mV: OUTP = 1 below it, 0 above it."""
    return offset_and_bracket(decisions, vdd, resolved_mv, line)[0]


def plate_line(decisions, vdd):
    """(gain, pedestal) of the S/H plate difference against the bottom step, as the script reads them.

    The gain runs through the bisection's first two decisions, the pedestal puts the line through
    code 0's flip point."""
    if len(decisions) < 3:
        raise RecordError("too few decisions to read the plates' gain")
    a, b = decisions[0], decisions[1]
    if b.vin == a.vin:
        raise RecordError("no spread of bottom steps to read the plates' gain")
    g = (b.vdiff - a.vdiff) / (b.vin - a.vin)
    if not 0.5 < g < 1.0:
        raise RecordError("plate gain %.4f outside 0.5 .. 1" % g)
    ones = [d.vin for d in decisions if decision_bit(d, vdd) == 1]
    zeros = [d.vin for d in decisions if decision_bit(d, vdd) == 0]
    if not ones or not zeros:
        raise RecordError("offset outside the searched range")
    vm0 = 0.5 * (max(ones) + min(zeros))
    of0 = offset_and_bracket(decisions, vdd, math.inf)[0] * 1e-3
    return g, of0 - g * vm0


def offset_and_bracket(decisions, vdd, resolved_mv=PRODUCTION.resolved_mv, line=None):
    """(flip point, bracket) in mV: the middle and the width of the last '1' and '0' plate inputs.

    The trim charge sits on the S/H plates, so a trimmed code's flip is read at the bottoms and referred
    to the plates through line, the (gain, pedestal) of code 0: the plate difference that the input alone
    gives at the flip. With no line, the plate difference itself (code 0)."""
    pick = (lambda d: d.vdiff) if line is None else (lambda d: d.vin)
    ones = [pick(d) for d in decisions if decision_bit(d, vdd) == 1]
    zeros = [pick(d) for d in decisions if decision_bit(d, vdd) == 0]
    if not ones or not zeros:
        raise RecordError("offset outside the searched range (decisions all %s)"
                          % ("1" if ones else "0"))
    lo, hi = max(ones), min(zeros)
    if line is not None:
        lo, hi = line[0] * lo + line[1], line[0] * hi + line[1]
    if lo >= hi:
        raise RecordError("decisions not monotonic: 1 at %.4f mV, 0 at %.4f mV" % (lo * 1e3, hi * 1e3))
    if (hi - lo) * 1e3 > resolved_mv:
        raise RecordError("offset not resolved: %.4f mV wide" % ((hi - lo) * 1e3))
    return 0.5 * (lo + hi) * 1e3, (hi - lo) * 1e3


def _number(tok):
    try:
        v = float(tok)
    except ValueError:
        raise RecordError("not a number: %r" % tok) from None
    if not math.isfinite(v):
        raise RecordError("not finite: %r" % tok)
    return v


def parse_record(text):
    """Measurements and held code from ngspice's output; other lines are ignored."""
    meas, held, done, cur = [], None, False, None
    for raw in text.splitlines():
        tok = raw.split()
        if not tok or not tok[0].startswith("TRIM"):
            continue
        key = tok[0]
        if done:
            raise RecordError("record continues after TRIMDONE")
        if key == "TRIMMEAS":
            if cur is not None or len(tok) != 4 or tok[1] not in ("offset", "sign"):
                raise RecordError("bad line: %r" % raw)
            cur = Measurement(tok[1], int(_number(tok[2])), int(_number(tok[3])), [])
        elif key == "TRIMDEC":
            if cur is None or len(tok) != 7:
                raise RecordError("bad line: %r" % raw)
            ph, code = int(_number(tok[1])), int(_number(tok[2]))
            if (ph, code) != (cur.phase, cur.code):
                raise RecordError("decision of another measurement: %r" % raw)
            cur.decisions.append(Decision(*(_number(t) for t in tok[3:7])))
        elif key == "TRIMEND":
            if cur is None or len(tok) != 1 or not cur.decisions:
                raise RecordError("bad line: %r" % raw)
            if cur.kind == "sign" and len(cur.decisions) != 1:
                raise RecordError("a sign measurement has one decision")
            meas.append(cur)
            cur = None
        elif key == "TRIMHOLD":
            if cur is not None or held is not None or len(tok) != 2:
                raise RecordError("bad line: %r" % raw)
            held = int(_number(tok[1]))
        elif key == "TRIMDONE":
            if cur is not None or len(tok) != 1:
                raise RecordError("bad line: %r" % raw)
            done = True
        else:
            raise RecordError("unknown record line: %r" % raw)
    if not done:
        raise RecordError("record truncated (no TRIMDONE)")
    if held is None:
        raise RecordError("no held code in the record")
    return meas, held


def evaluate(meas, held, corner_vdd, corner_temp, steps=PRODUCTION):
    """Rebuild the search from the record, windows and bisections included; return a TrimResult."""
    same = _same_conditions(corner_vdd, corner_temp)
    vdd = {0: TRIM_VDD, 1: corner_vdd}
    it = iter(meas)

    def take(kind, phase, code):
        m = next(it, None)
        if m is None or m.kind != kind or m.phase != phase:
            raise RecordError("expected a %s measurement in phase %d, got %r"
                              % (kind, phase, m and (m.kind, m.phase, m.code)))
        if m.code != code:
            raise RecordError("%s measurement of code %d, expected %d" % (kind, m.code, code))
        return m

    brackets = []

    def offset(m, v, line=None):
        o, b = offset_and_bracket(m.decisions, v, steps.resolved_mv, line)
        brackets.append(b)
        return o

    m0 = take("offset", 0, 0)
    vm0 = bisect(m0.decisions, wide_window(), steps.wide, TRIM_VDD)
    off0 = offset(m0, TRIM_VDD)
    line0 = plate_line(m0.decisions, TRIM_VDD)
    sign = 1 if off0 > 0 else 0
    mag = 0
    for bit in (8, 4, 2, 1):
        ms = take("sign", 0, 16 * sign + (mag | bit))
        if abs(ms.decisions[0].vin) > 1e-9:
            raise RecordError("a sign decision at %.6g V, not at zero" % ms.decisions[0].vin)
        still = decision_bit(ms.decisions[0], TRIM_VDD)   # 1: the flip is still above zero
        if still == sign:
            mag |= bit
    cands, flips = [], {}
    if mag == 0:
        cands.append((0, off0))
        flips[0] = vm0
    else:
        ma = take("offset", 0, code_of(sign, mag))
        sat = mag == MAX_MAG
        flips[ma.code] = bisect(ma.decisions, candidate_window(sign == 1, sat),
                                steps.wide if sat else steps.narrow, TRIM_VDD)
        cands.append((ma.code, offset(ma, TRIM_VDD, line0)))
    if mag < MAX_MAG:
        mb = take("offset", 0, code_of(sign, mag + 1))
        flips[mb.code] = bisect(mb.decisions, candidate_window(sign == 0), steps.narrow, TRIM_VDD)
        cands.append((mb.code, offset(mb, TRIM_VDD, line0)))
    code, off_held = choose_best(cands)
    held_bracket = brackets[(1 if mag else 0) + [c[0] for c in cands].index(code)]
    if held != code:
        raise RecordError("held code %d is not the best candidate %d" % (held, code))
    if same:
        before, after = off0, off_held
        bracket = max(brackets[0], held_bracket)
    else:
        mc0 = take("offset", 1, 0)
        vm0c = bisect(mc0.decisions, corner_window(vm0), corner_steps(steps), vdd[1])
        before = offset(mc0, vdd[1])
        mch = take("offset", 1, code)
        bisect(mch.decisions, held_window(flips[code], vm0, vm0c), steps.held, vdd[1])
        after = offset(mch, vdd[1], plate_line(mc0.decisions, vdd[1]))
        bracket = max(brackets[0], held_bracket, brackets[-2], brackets[-1])
    if next(it, None) is not None:
        raise RecordError("more measurements than the search makes")
    return TrimResult(code, before, after, off0, off_held, bracket)


def _same_conditions(corner_vdd, corner_temp):
    return abs(corner_vdd - TRIM_VDD) < 1e-9 and abs(corner_temp - TRIM_TEMP) < 1e-9


# NGSPICE SCRIPT

# A decision alters the S/H bottoms' step and the trim pins in place, with no reset, so the
# circuit is not parsed again; the step is the last value of each bottom's PWL.
_DECIDE = """\
let pwp[npw] = pwp[1] + vin / 2
let pwn[npw] = pwn[1] - vin / 2
alter @vbsp[pwl] = pwp
alter @vbsn[pwl] = pwn
alter vt4 = b4 * vsup
alter vt3 = b3 * vsup
alter vt2 = b2 * vsup
alter vt1 = b1 * vsup
alter vt0 = b0 * vsup
tran 50p %(stop)gn
let vdft = v(inp_sh) - v(inn_sh)
meas tran vdfm find vdft at=%(sample)gn
meas tran opm find v(outp) at=%(read)gn
meas tran onm find v(outn) at=%(read)gn
let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
let vdf = vdfm
let dec = opm gt onm
echo TRIMDEC $&ph $&code $&vin $&vdfm $&opm $&onm
destroy $curplot
""" % {"stop": STOP_NS, "sample": CLOCK_NS - 0.125, "read": READ_NS}


def _offset_block(ref):
    """Bisection of vin over [lo, hi] in nst steps; leaves the flip estimate in ofs (V at the plates).

    ref (code 0) keeps the plates' gain from its first two decisions and its flip point; a trimmed
    code's flip is read at the bottoms and referred to the plates through them, since its charge
    sits there."""
    gain = ("if j eq 0\nlet va = vin\nlet vda = vdf\nend\n"
            "if j eq 1\nlet gl = (vdf - vda) / (vin - va)\nend\n") if ref else ""
    return ("let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0\n"
            "echo TRIMMEAS offset $&ph $&code\n"
            "let j = 0\nwhile j lt nst\nlet vin = (lo + hi) / 2\n"
            + _DECIDE + gain
            + "if dec gt 0.5\nlet lo = vin\nlet vdlo = vdf\nelse\nlet hi = vin\nlet vdhi = vdf\nend\n"
            + "let j = j + 1\nend\n"
            + ("let ofs = (vdlo + vdhi) / 2\nlet g0 = gl\nlet vm0 = (lo + hi) / 2\nlet of0 = ofs\n" if ref
               else "let ofs = of0 + g0 * ((lo + hi) / 2 - vm0)\n")
            + "echo TRIMEND\n")


def _window(lo, hi, n):
    return "let lo = %.9g\nlet hi = %.9g\nlet nst = %d\n" % (lo, hi, n)


def _sign_block():
    return ("let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0\n"
            "echo TRIMMEAS sign $&ph $&code\nlet vin = 0\n" + _DECIDE + "echo TRIMEND\n")


def _set_mag(var):
    return ("let b3 = floor(%s / 8)\nlet rr = %s - 8*b3\nlet b2 = floor(rr / 4)\n"
            "let rr = rr - 4*b2\nlet b1 = floor(rr / 2)\nlet b0 = rr - 2*b1\n" % (var, var))


def _conditions(vdd, temp):
    """Supply and temperature of a phase: the one reset of the phase, and the bottoms' PWLs read back."""
    return ("let vsup = %.6g\nalterparam vdd = %.6g\nreset\noption temp = %.6g\n"
            "let pwp = @vbsp[pwl]\nlet pwn = @vbsn[pwl]\nlet npw = length(pwp) - 1\n" % (vdd, vdd, temp))


def control_script(corner_vdd, corner_temp, vmo=0.0, steps=PRODUCTION):
    """The .control block: the whole search and the corner measurement.

    It is one run per mismatch sample, with one reset a phase and the sources altered between
    decisions, so that the sample's mismatch draw is kept."""
    up, dn = candidate_window(True), candidate_window(False)
    s = ["set num_threads=1", "alterparam vmo = %.6g" % vmo,
         "save v(inp_sh) v(inn_sh) v(outp) v(outn)",
         # every control vector is made here, in the const plot, so destroying a tran plot keeps it
         "let vin = 0", "let b4 = 0", "let b3 = 0", "let b2 = 0", "let b1 = 0", "let b0 = 0",
         "let ph = 0",
         "let code = 0", "let vdf = 0", "let dec = 0", "let lo = 0", "let hi = 0", "let vdlo = 0",
         "let vdhi = 0", "let j = 0", "let nst = 0", "let ofs = 0", "let ofs0 = 0", "let sgn = 0",
         "let mag = 0", "let rr = 0", "let ofa = 0", "let ofb = 0", "let magh = 0", "let still = 0",
         "let h4 = 0", "let h3 = 0", "let h2 = 0", "let h1 = 0", "let h0 = 0",
         "let gl = 0", "let g0 = 0", "let vm0 = 0", "let of0 = 0", "let va = 0", "let vda = 0",
         "let vma = 0", "let vmb = 0", "let vmh = 0", "let vm27 = 0",
         "let pwp = 0", "let pwn = 0", "let npw = 0"]
    s.append(_conditions(TRIM_VDD, TRIM_TEMP))

    # offset at code 0, then TRIM4 = 1 for a positive one, since TRIM4 = 1 moves the offset down
    s.append(_window(*wide_window(), steps.wide) + _offset_block(True))
    s.append("let ofs0 = ofs\nlet sgn = ofs0 gt 0\nlet b4 = sgn\nlet mag = 0")

    # Magnitude by successive approximation, TRIM3 first. A bit is kept while the decision at zero
    # input still shows the flip on the side of the code-0 offset.
    for bit in (8, 4, 2, 1):
        s.append("let magh = mag + %d\n" % bit + _set_mag("magh") + _sign_block()
                 + "let still = dec gt 0.5\nif still eq sgn\nlet mag = magh\nend")

    # Candidates m and m + 1, the smaller |offset| held. The flip of m lies on the side of zero that
    # its sign decision gave, that of m + 1 on the other.
    s.append("let ofa = ofs0\nlet vma = vm0\nif mag gt 0\n" + _set_mag("mag")
             + "if sgn gt 0.5\n" + _window(*up, steps.narrow) + "else\n" + _window(*dn, steps.narrow)
             + "end\nif mag eq %d\n" % MAX_MAG
             + "if sgn gt 0.5\n" + _window(*candidate_window(True, True), steps.wide)
             + "else\n" + _window(*candidate_window(False, True), steps.wide) + "end\nend\n"
             + _offset_block(False) + "let ofa = ofs\nlet vma = (lo + hi) / 2\nend")
    s.append("let ofb = 1\nif mag lt %d\nlet magh = mag + 1\n" % MAX_MAG + _set_mag("magh")
             + "if sgn gt 0.5\n" + _window(*dn, steps.narrow) + "else\n" + _window(*up, steps.narrow)
             + "end\n" + _offset_block(False) + "let ofb = ofs\nlet vmb = (lo + hi) / 2\nend")
    s.append("let vmh = vma\nif abs(ofb) lt abs(ofa)\nlet mag = mag + 1\nlet vmh = vmb\nend\n"
             + _set_mag("mag") + "if mag eq 0\nlet b4 = 0\nend\n"
             + "let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0\necho TRIMHOLD $&code")

    # code 0 about its 27 C flip, then the held code about its own plus code 0's drift, at the
    # corner's own supply and temperature
    if not _same_conditions(corner_vdd, corner_temp):
        s.append("let ph = 1\n" + _conditions(corner_vdd, corner_temp))
        s.append("let vm27 = vm0\n"
                 "let h4 = b4\nlet h3 = b3\nlet h2 = b2\nlet h1 = b1\nlet h0 = b0\n"
                 "let b4 = 0\nlet b3 = 0\nlet b2 = 0\nlet b1 = 0\nlet b0 = 0\n"
                 "let lo = vm27 - %.9g\nlet hi = vm27 + %.9g\nlet nst = %d\n"
                 % (CORNER_MV * 1e-3, CORNER_MV * 1e-3, corner_steps(steps))
                 + _offset_block(True))
        s.append("let b4 = h4\nlet b3 = h3\nlet b2 = h2\nlet b1 = h1\nlet b0 = h0\n"
                 "let lo = vmh + (vm0 - vm27) - %.9g\nlet hi = vmh + (vm0 - vm27) + %.9g\nlet nst = %d\n"
                 % (HELD_MV * 1e-3, HELD_MV * 1e-3, steps.held)
                 + _offset_block(False))
    s.append("echo TRIMDONE")
    return "\n".join(s) + "\n"


def deck(header, netlist, corner_vdd, corner_temp, vmo=0.0, steps=PRODUCTION):
    ctl = control_script(corner_vdd, corner_temp, vmo, steps)
    return ("* sar_comp production trim search (generated by model/trim.py)\n"
            ".include %s\n.include %s\n.include %s\n"
            ".option method=gear reltol=1e-4\n"
            ".control\n%s.endc\n.end\n" % (header, netlist, PLATES, ctl))


# RUNNING

def _spiceinit(workdir):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["* generated by model/trim.py", "set num_threads=1", "set ng_nomodcheck"]
    for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        p = os.path.join(osdi, f)
        if not os.path.isfile(p):
            raise RuntimeError("missing OSDI model %s" % p)
        lines.append("osdi '%s'" % p)
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def run_ngspice(deck_text, workdir, name="trim_search"):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found")
    os.makedirs(workdir, exist_ok=True)
    _spiceinit(workdir)
    path = os.path.abspath(os.path.join(workdir, name + ".sp"))
    with open(path, "w") as fh:
        fh.write(deck_text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as fh:
        fh.write(out)
    if proc.returncode != 0:
        raise RuntimeError("ngspice exited with %d (see %s.log)" % (proc.returncode, name))
    for line in out.splitlines():
        low = line.lower()
        if low.startswith("error") or " error" in low.split(":")[0] or "failed" in low \
                or "timestep too small" in low or "no such" in low:
            raise RuntimeError("ngspice: %s (see %s.log)" % (line.strip(), name))
    return out


def check_cells(netlist_text):
    """Every subcircuit that benches/trim_plates.sp instantiates is defined in the netlist."""
    defined = set()
    for line in netlist_text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            defined.add(tok[1].lower())
    missing = [c for c in CELLS if c not in defined]
    if missing:
        raise RuntimeError("the netlist lacks %s" % ", ".join(missing))


def search(header, netlist, workdir, corner_vdd, corner_temp, vmo=0.0, steps=PRODUCTION):
    """Trim one part (27 C, 1.2 V), hold the code, measure at the corner; one ngspice run."""
    for f in (header, netlist, PLATES):
        if not os.path.isfile(f):
            raise RuntimeError("missing file %s" % f)
    with open(netlist) as fh:
        check_cells(fh.read())
    out = run_ngspice(deck(os.path.abspath(header), os.path.abspath(netlist), corner_vdd,
                           corner_temp, vmo, steps), workdir)
    meas, held = parse_record(out)
    return evaluate(meas, held, corner_vdd, corner_temp, steps)


def main():
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                          "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    except KeyError as e:
        print("trim: missing environment %s" % e, file=sys.stderr)
        return 2
    # SIGNOFF_VMO (V) steps the Main bottoms X apart after sampling (8 of the 256 Main units), which
    # imposes an offset of about -0.028 X for the held-code runs. It is 0 in production.
    try:
        vmo = float(os.environ.get("SIGNOFF_VMO", "0"))
        if not math.isfinite(vmo) or abs(vmo) > 0.9:
            raise ValueError("SIGNOFF_VMO %r outside +-0.9 V" % vmo)
        r = search(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                   float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), vmo)
    except (RecordError, RuntimeError, ValueError) as e:
        print("trim: %s" % e, file=sys.stderr)
        return 1
    print("offset_before_abs_mv = %.4f" % abs(r.offset_before_mv))
    print("offset_abs_mv = %.4f" % abs(r.offset_mv))
    print("code = %d" % r.code)
    print("offset_before_27c_1v20_mv = %.4f" % r.offset_before_27_mv)
    print("offset_27c_1v20_mv = %.4f" % r.offset_27_mv)
    print("offset_before_mv = %.4f" % r.offset_before_mv)
    print("offset_mv = %.4f" % r.offset_mv)
    print("offset_bracket_mv = %.4f" % r.bracket_mv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
