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
WIDE_MV = 40.0          # half range of the code-0 bisection at the S/H bottom plates
NARROW_MV = 8.0         # half range of a trimmed code's bisection
HELD_MV = 16.0          # half range of the held code's bisection at the corner
MAX_MAG = 15            # 4-bit magnitude
CELLS = ("sar_comp", "sar_cdac", "sar_topsw_sh", "sar_topsw_m")   # subcircuits the plates need


class RecordError(Exception):
    """The decision record is missing, garbled, truncated or inconsistent."""


@dataclasses.dataclass(frozen=True)
class Steps:
    """Bisection steps of each window and the bracket that counts as resolved."""
    wide: int           # code 0
    narrow: int         # the two candidate codes
    held: int           # the held code at the corner
    resolved_mv: float  # widest '1' to '0' bracket of an offset at the S/H plates


# production: 80 mV / 2^13 = 0.0098 mV at the bottoms (0.009 mV at the top), 16 mV / 2^11 and
# 32 mV / 2^12 = 0.0078 mV; resolved within 0.01 mV (R16)
PRODUCTION = Steps(wide=13, narrow=11, held=12, resolved_mv=0.01)


@dataclasses.dataclass
class Decision:
    vin: float      # V, differential step at the S/H bottom plates
    vdiff: float    # V, INP_SH - INN_SH before the clock edge
    outp: float     # V at 31 ns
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

    The gain runs through the bisection's first two decisions (its window's ends), the pedestal puts the
    line through code 0's flip point."""
    if len(decisions) < 3:
        raise RecordError("too few decisions to read the plates' gain")
    a, b = decisions[0], decisions[1]
    if b.vin <= a.vin:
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
    """Rebuild the search from the record; check the held code; return a TrimResult."""
    same = _same_conditions(corner_vdd, corner_temp)
    vdd = {0: TRIM_VDD, 1: corner_vdd}
    it = iter(meas)

    def take(kind, phase):
        m = next(it, None)
        if m is None or m.kind != kind or m.phase != phase:
            raise RecordError("expected a %s measurement in phase %d, got %r"
                              % (kind, phase, m and (m.kind, m.phase, m.code)))
        return m

    brackets = []

    def offset(m, v, line=None):
        o, b = offset_and_bracket(m.decisions, v, steps.resolved_mv, line)
        brackets.append(b)
        return o

    m0 = take("offset", 0)
    if m0.code != 0:
        raise RecordError("the search starts at code 0")
    off0 = offset(m0, TRIM_VDD)
    line0 = plate_line(m0.decisions, TRIM_VDD)
    sign = 1 if off0 > 0 else 0
    mag = 0
    for bit in (8, 4, 2, 1):
        ms = take("sign", 0)
        if ms.code != 16 * sign + (mag | bit):
            raise RecordError("SAR tried code %d, expected %d" % (ms.code, 16 * sign + (mag | bit)))
        still = decision_bit(ms.decisions[0], TRIM_VDD)   # 1: the offset is still positive
        if still == sign:
            mag |= bit
    cands = []
    if mag == 0:
        cands.append((0, off0))
    else:
        ma = take("offset", 0)
        if ma.code != code_of(sign, mag):
            raise RecordError("candidate code %d, expected %d" % (ma.code, code_of(sign, mag)))
        cands.append((ma.code, offset(ma, TRIM_VDD, line0)))
    if mag < MAX_MAG:
        mb = take("offset", 0)
        if mb.code != code_of(sign, mag + 1):
            raise RecordError("candidate code %d, expected %d" % (mb.code, code_of(sign, mag + 1)))
        cands.append((mb.code, offset(mb, TRIM_VDD, line0)))
    code, off_held = choose_best(cands)
    held_bracket = brackets[(1 if mag else 0) + [c[0] for c in cands].index(code)]
    if held != code:
        raise RecordError("held code %d is not the best candidate %d" % (held, code))
    if same:
        before, after = off0, off_held
        bracket = max(brackets[0], held_bracket)
    else:
        mc0 = take("offset", 1)
        mch = take("offset", 1)
        if mc0.code != 0 or mch.code != code:
            raise RecordError("corner measurements of codes %d, %d" % (mc0.code, mch.code))
        before = offset(mc0, vdd[1])
        after = offset(mch, vdd[1], plate_line(mc0.decisions, vdd[1]))
        bracket = max(brackets[0], held_bracket, brackets[-2], brackets[-1])
    if next(it, None) is not None:
        raise RecordError("more measurements than the search makes")
    return TrimResult(code, before, after, off0, off_held, bracket)


def _same_conditions(corner_vdd, corner_temp):
    return abs(corner_vdd - TRIM_VDD) < 1e-9 and abs(corner_temp - TRIM_TEMP) < 1e-9


# NGSPICE SCRIPT

_DECIDE = """\
alterparam vin = $&vin
alterparam t4 = $&b4
alterparam t3 = $&b3
alterparam t2 = $&b2
alterparam t1 = $&b1
alterparam t0 = $&b0
alterparam vdd = $&vsup
reset
option temp = $&tc
tran 50p 31.5n
let vdft = v(inp_sh) - v(inn_sh)
meas tran vdfm find vdft at=15.5n
meas tran opm find v(outp) at=31n
meas tran onm find v(outn) at=31n
let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
let vdf = vdfm
let dec = opm gt onm
echo TRIMDEC $&ph $&code $&vin $&vdfm $&opm $&onm
destroy $curplot
"""


def _offset_block(half_mv, steps, ref):
    """Bisection of vin in [-half, +half]; leaves the flip estimate in ofs (V at the plates).

    ref (code 0) keeps the plates' gain from the window's ends and its flip point; a trimmed code's
    flip is read at the bottoms and referred to the plates through them, since its charge sits there."""
    h = half_mv * 1e-3
    return ("let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0\n"
            "echo TRIMMEAS offset $&ph $&code\n"
            "let lo = %.6g\nlet hi = %.6g\n" % (-h, h)
            + "let vin = lo\n" + _DECIDE + "let vdlo = vdf\n"
            + "let vin = hi\n" + _DECIDE + "let vdhi = vdf\n"
            + "let gl = (vdhi - vdlo) / (hi - lo)\n"
            + "let j = 0\nwhile j lt %d\nlet vin = (lo + hi) / 2\n" % steps
            + _DECIDE
            + "if dec gt 0.5\nlet lo = vin\nlet vdlo = vdf\nelse\nlet hi = vin\nlet vdhi = vdf\nend\n"
            + "let j = j + 1\nend\n"
            + ("let ofs = (vdlo + vdhi) / 2\nlet g0 = gl\nlet vm0 = (lo + hi) / 2\nlet of0 = ofs\n" if ref
               else "let ofs = of0 + g0 * ((lo + hi) / 2 - vm0)\n")
            + "echo TRIMEND\n")


def _sign_block():
    return ("let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0\n"
            "echo TRIMMEAS sign $&ph $&code\nlet vin = 0\n" + _DECIDE + "echo TRIMEND\n")


def _set_mag(var):
    return ("let b3 = floor(%s / 8)\nlet rr = %s - 8*b3\nlet b2 = floor(rr / 4)\n"
            "let rr = rr - 4*b2\nlet b1 = floor(rr / 2)\nlet b0 = rr - 2*b1\n" % (var, var))


def control_script(corner_vdd, corner_temp, vmo=0.0, steps=PRODUCTION):
    """The .control block: the whole search and the corner measurement.

    It is one run per mismatch sample, with alterparam and reset between decisions, so that the
    sample's mismatch draw is kept."""
    s = ["set num_threads=1", "alterparam vmo = %.6g" % vmo,
         "save v(inp_sh) v(inn_sh) v(outp) v(outn)",
         # every control vector is made here, in the const plot, so destroying a tran plot keeps it
         "let vin = 0", "let b4 = 0", "let b3 = 0", "let b2 = 0", "let b1 = 0", "let b0 = 0",
         "let vsup = %.6g" % TRIM_VDD, "let tc = %.6g" % TRIM_TEMP, "let ph = 0",
         "let code = 0", "let vdf = 0", "let dec = 0", "let lo = 0", "let hi = 0", "let vdlo = 0",
         "let vdhi = 0", "let j = 0", "let ofs = 0", "let ofs0 = 0", "let sgn = 0", "let mag = 0",
         "let rr = 0", "let ofa = 0", "let ofb = 0", "let magh = 0", "let still = 0",
         "let h4 = 0", "let h3 = 0", "let h2 = 0", "let h1 = 0", "let h0 = 0",
         "let gl = 0", "let g0 = 0", "let vm0 = 0", "let of0 = 0"]
    # offset at code 0, then TRIM4 = 1 for a positive one, since TRIM4 = 1 moves the offset down
    s.append(_offset_block(WIDE_MV, steps.wide, True))
    s.append("let ofs0 = ofs\nlet sgn = ofs0 gt 0\nlet b4 = sgn\nlet mag = 0")

    # Magnitude by successive approximation, TRIM3 first. A bit is kept while the decision at zero
    # input still shows the offset on the side of the code-0 offset.
    for bit in (8, 4, 2, 1):
        s.append("let magh = mag + %d\n" % bit + _set_mag("magh") + _sign_block()
                 + "let still = dec gt 0.5\nif still eq sgn\nlet mag = magh\nend")

    # candidates m and m + 1, the smaller |offset| held
    s.append("let ofa = ofs0\nif mag gt 0\n" + _set_mag("mag")
             + _offset_block(NARROW_MV, steps.narrow, False) + "let ofa = ofs\nend")
    s.append("let ofb = 1\nif mag lt %d\nlet magh = mag + 1\n" % MAX_MAG + _set_mag("magh")
             + _offset_block(NARROW_MV, steps.narrow, False) + "let ofb = ofs\nend")
    s.append("if abs(ofb) lt abs(ofa)\nlet mag = mag + 1\nend\n" + _set_mag("mag")
             + "if mag eq 0\nlet b4 = 0\nend\n"
             + "let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0\necho TRIMHOLD $&code")

    # code 0 and the held code again at the corner's own supply and temperature
    if not _same_conditions(corner_vdd, corner_temp):
        s.append("let ph = 1\nlet vsup = %.6g\nlet tc = %.6g" % (corner_vdd, corner_temp))
        s.append("let h4 = b4\nlet h3 = b3\nlet h2 = b2\nlet h1 = b1\nlet h0 = b0\n"
                 "let b4 = 0\nlet b3 = 0\nlet b2 = 0\nlet b1 = 0\nlet b0 = 0\n"
                 + _offset_block(WIDE_MV, steps.wide, True))
        s.append("let b4 = h4\nlet b3 = h3\nlet b2 = h2\nlet b1 = h1\nlet b0 = h0\n"
                 + _offset_block(HELD_MV, steps.held, False))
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
