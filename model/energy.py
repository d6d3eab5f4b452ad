"""Reference energy of the hazeldcasar capacitive DAC, by a charge walk."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction

N = 10                    # resolution
B = 6                     # S/H array bits (coarse)
CODES = 2 ** N
STATIC_CODES = (511, 1021, 2, 767, 255, 700, 256, 512)   # the adc bench's inputs, in its order
UNITS_TOTAL = 2 ** (N - 1) + 2 ** (B - 1)                # equation 4: 544

# Printed figures of "Hybrid switching for dual-capacitive-array SAR ADCs", Sections 4.1 and 5
PAPER_EQ18_PRINTED = 6.10      # average switching energy, Cu*Vref^2
PAPER_EQ19_PRINTED = 0.99      # average reset energy, Cu*Vref^2
PAPER_SIM_PRINTED = 6.35       # the paper's own simulated switching energy
PAPER_CONVENTIONAL = 1363.3    # conventional charge-redistribution switching

# Capacitor table of one side, in unit capacitors
SH_TABLE = (("Ca1", 4), ("Ca2", 2), ("Ca3", 1), ("Ca4", 1),     # MaSB, C0 = 8 (eq. 5)
            ("C1", 4), ("C2", 2), ("C3", 1), ("C4", 1))         # MiSB
MAIN_TABLE = (("C5", 4), ("C6", 2), ("C7", 1), ("C8", 1),       # binary, MSB preset
              ("CC", 248))                                      # compensation, on VSS
SIDES = ("P", "N")
COUNTED = ("VREFP", "VCM")


class WalkError(RuntimeError):
    """The walk reached a code that is not the code of its input."""


# CAPACITOR TABLE AND THE PAPER'S EQUATIONS 1-4
def expected_table(n: int = N, b: int = B) -> tuple[tuple, tuple]:
    """The S/H and Main tables from equations 1-3."""
    ca = [2 ** (b - j - 3) for j in range(1, b - 2)] + [1]                  # eq. 1
    main = [2 ** (n - j - 3) for j in range(b - 1, n - 2)] + [1]            # eq. 2
    cc = 2 ** (n - 2) - 2 ** (n - b - 1)                                    # eq. 3
    sh = tuple((f"Ca{j}", u) for j, u in enumerate(ca, 1)) + \
        tuple((f"C{j}", u) for j, u in enumerate(ca, 1))
    mn = tuple((f"C{j}", u) for j, u in enumerate(main, b - 1)) + (("CC", cc),)
    return sh, mn


def check_table(sh=SH_TABLE, main=MAIN_TABLE) -> int:
    """Check a capacitor table against equations 1-4; return the units in all."""
    for name, units in tuple(sh) + tuple(main):
        if not isinstance(units, int) or isinstance(units, bool) or units <= 0:
            raise ValueError(f"capacitor {name}: {units!r} is not a positive whole number of units")
    if (tuple(sh), tuple(main)) != expected_table():
        raise ValueError(f"capacitor table differs from equations 1-3: S/H {sh}, Main {main}")
    total = 2 * (sum(u for _, u in sh) + sum(u for _, u in main))           # eq. 4
    if total != UNITS_TOTAL:
        raise ValueError(f"{total} units in all, equation 4 gives {UNITS_TOTAL}")
    return total


# THE PAPER'S EQUATIONS 18 AND 19 AS PRINTED
# Mean over all 1024 codes in Cu*Vref^2 (Vref = VREFP - VREFN), ideal capacitors, p = 0, and in pJ at
# Cu = 15.9 fF, Vref = 0.9 V (python3 model/energy.py):
#
#     VREFP, D1..D4                  3.093750
#     VREFP, D5 (LSB-down)           0.109375
#     VREFP, D6 (MSB preset down)    0
#     VREFP, D7, D8                  2.953125
#     VREFP, D9 (C8 to VCM)         -0.006836   (sunk, C8 lifts the plate under the caps on VREFP)
#     VREFP, reset                   3.992188
#     VCM,   D9                      0.249023
#     VCM,   hold and reset          0          (the P and N sides cancel in the same move)
#     reference energy              10.390625   = 0.1338 pJ
#     mean of the eight inputs      10.240479   = 0.1319 pJ (the adc bench's analytic figure)
#
# The paper's equation 18, evaluated in code as printed, is 3127/512 = 6.1074 (the paper prints
# 6.10), 3.09375 from its S/H sums and 3.01367 from its Main sum. The walk's D1..D4 give the S/H sums
# exactly. For D7 and D8 the walk gives 2.95313. The equation counts each switched cap's charge as
# C Vref, leaving out its own plate step (C^2/256 Vref^2), and adds the charge of the caps already on
# VREFP on that side, where the walk finds that charge returned to VREFP as their top plate rises.
# The walk also has the two moves that the paper neglects, D5 (+0.109) and D9 (-0.007 from VREFP,
# +0.249 from VCM). Its switching part is 6.149 from VREFP and 6.398 with VCM, against the paper's
# own simulated 6.35.
#
# The paper's equation 19, evaluated in code, is 127/128 = 0.99 Cu*Vref^2. It nets the charge of the
# Main caps that go to VREFN at reset against VREFP's. In the walk the reset costs VREFP
# 4 - 1/128 = 3.992 Cu*Vref^2 for every code. C5, the preset MSB of the Main array, went to VREFN on
# one side at D6 and comes back to VREFP (4 Cu over Vref less its 4/256 Vref plate step), while C6
# and C7 return their charge to VREFN, which costs nothing at 0 V. The walk gives 6.149 + 3.992 =
# 10.14 from VREFP and 10.39 with the D9 move of VCM, 0.9% above the budget of 10.3 Cu*Vref^2
# (0.1338 pJ against 0.133 pJ). The difference is the D5 and D9 moves. The walk is not fitted to
# either number.
def _paper_c(sh=SH_TABLE, main=MAIN_TABLE) -> dict[int, Fraction]:
    """C_0 .. C_{N-2} in the paper's numbering.

    C_0 = sum of the Ca (eq. 5), C_1..C_4 the MiSB caps, C_5..C_8 the Main caps.
    """
    c = {0: Fraction(sum(u for name, u in sh if name.startswith("Ca")))}
    for name, u in tuple(sh) + tuple(main):
        if name[0] == "C" and name[1:].isdigit():
            c[int(name[1:])] = Fraction(u)
    return c


def paper_eq18_terms() -> tuple[Fraction, Fraction]:
    """Equation 18 as printed: its S/H sums (j = 1..B-2) and its Main sum (j = B+1..N-2)."""
    c = _paper_c()
    coarse = sum(Fraction(1, 4) * c[j - 1] for j in range(1, B - 1)) \
        - sum(Fraction(1, 2 ** (j + 1)) * c[j - 1] for j in range(2, B - 1))
    fine = sum(c[j - 1] + Fraction(1, 2 ** (j + 2)) * sum(c[k - 1] for k in range(B, j))
               for j in range(B + 1, N - 1))
    return coarse, fine


def paper_eq18() -> Fraction:
    """Equation 18, average switching energy in Cu*Vref^2 (the paper prints ~6.10)."""
    return sum(paper_eq18_terms())


def paper_eq19() -> Fraction:
    """Equation 19, average reset energy in Cu*Vref^2 (the paper prints 0.99).

    Vref = 1, VCM = 1/2. V_DACP(i,10), V_DACN(i,10) from equations 14, 15; C_DPi and
    C_DNi are the Main capacitors of the P and of the N array left on VREFP after
    D9, counted from the switching table for the decisions of code i.
    """
    c = _paper_c()
    total = Fraction(0)
    for code in range(CODES):
        d = {k: (code >> (N - k)) & 1 for k in range(1, N + 1)}
        vdacp = Fraction(1, 2) - (1 - d[B]) * Fraction(1, 2 ** B) \
            + sum(d[k] * Fraction(1, 2 ** k) for k in range(B + 1, N))
        vdacn = Fraction(1, 2) - d[B] * Fraction(1, 2 ** B) \
            + sum((1 - d[k]) * Fraction(1, 2 ** k) for k in range(B + 1, N))
        # on VREFP after D9: C5 on the side that D6 left alone, C6/C7 on the side that went up
        cdp = (c[B - 1] if d[B] else 0) + sum(c[k - 1] for k in range(B + 1, N - 1) if d[k])
        cdn = (0 if d[B] else c[B - 1]) + sum(c[k - 1] for k in range(B + 1, N - 1) if not d[k])
        total += 4 * (vdacp + vdacn + 1) - (cdp + cdn)
    return total / CODES


# CHARGE NETWORK
# Every capacitor is a branch between its top plate (TSHP, TSHN, TMP, TMN) and its own bottom plate.
# A bottom plate is always driven, by the input (VIP, VIN), by VREFP, VCM, VREFN, or by VSS (the
# compensation capacitor CC). A top plate is either driven by VCM or floats, and a floating top
# plate keeps its charge
#
#     Q_top = sum_i C_i (V_top - V_bot,i) + C_p V_top                       (1)
#
# so that after each move
#
#     V_top = (Q_top + sum_i C_i V_bot,i) / (sum_i C_i + C_p).              (2)
#
# C_p = p * sum_i C_i is an optional top-plate parasitic to ground (p = 0 by default). With p the
# array's steps shrink by 1/(1+p), and k = a_SH / a_M stays 1 when both arrays have the same p. At
# p = 0.1 the mean is 10.62 Cu*Vref^2.
# The charge a source delivers in one event is the change of charge on every node that the source
# drives after the event
#
#     dQ_s = sum_{nodes n on s} (Q_n,after - Q_n,before),   E_s = V_s dQ_s    (3)
#
# so a charge that the source sinks counts negative. The sunk parts are summed apart.
@dataclass(frozen=True)
class Cap:
    key: str        # e.g. "Ca1P"
    name: str       # e.g. "Ca1"
    side: str       # "P" or "N"
    top: str        # top-plate node
    units: int


class Network:
    """Capacitors between floating or driven top plates and driven bottom plates."""

    def __init__(self, caps, volts: dict[str, float], parasitic: float = 0.0):
        self.caps = tuple(caps)
        self.v = dict(volts)
        self.tops = sorted({c.top for c in self.caps})
        self.csum = {t: sum(c.units for c in self.caps if c.top == t) for t in self.tops}
        self.cp = {t: parasitic * self.csum[t] for t in self.tops}
        self.bot: dict[str, str] = {}         # cap key -> source on its bottom plate
        self.drive: dict[str, str | None] = {}  # top -> source, or None when floating
        self.vt: dict[str, float] = {}

    def q_bot(self, cap: Cap) -> float:
        return cap.units * (self.v[self.bot[cap.key]] - self.vt[cap.top])

    def q_top(self, top: str) -> float:                                     # eq. (1)
        return sum(c.units * (self.vt[top] - self.v[self.bot[c.key]])
                   for c in self.caps if c.top == top) + self.cp[top] * self.vt[top]

    def set_state(self, bot: dict[str, str], drive: dict[str, str | None]) -> None:
        """Start from a state with every top plate driven."""
        self.bot, self.drive = dict(bot), dict(drive)
        self.vt = {t: self.v[drive[t]] for t in self.tops}

    def event(self, bot: dict[str, str] | None = None,
              drive: dict[str, str | None] | None = None) -> dict[str, float]:
        """Move bottoms and top switches at once; return the energy of each source, eq. (3)."""
        qb0 = {c.key: self.q_bot(c) for c in self.caps}
        qt0 = {t: self.q_top(t) for t in self.tops}
        self.bot.update(bot or {})
        self.drive.update(drive or {})
        for t in self.tops:                                                 # eq. (2)
            if self.drive[t] is not None:
                self.vt[t] = self.v[self.drive[t]]
            else:
                vb = sum(c.units * self.v[self.bot[c.key]] for c in self.caps if c.top == t)
                self.vt[t] = (qt0[t] + vb) / (self.csum[t] + self.cp[t])
        dq: dict[str, float] = {}
        for c in self.caps:
            src = self.bot[c.key]
            dq[src] = dq.get(src, 0.0) + self.q_bot(c) - qb0[c.key]
        for t in self.tops:
            if self.drive[t] is not None:
                dq[self.drive[t]] = dq.get(self.drive[t], 0.0) + self.q_top(t) - qt0[t]
        return {s: self.v[s] * q for s, q in dq.items()}


# SWITCHING TABLE
# One conversion of code c is a closed cycle at a static input, the code centre
# Vd = (c + 0.5 - 512) LSB with 1 LSB = 2 VREF / 1024 and VIP/VIN = VCM +- Vd/2.
#
#     track   S/H bottoms on VIP/VIN, C5 on VREFP, C6..C8 on VREFN, tops on VCM
#     sample  top plates open (sampling instant), S/H bottoms to VCM (hold)
#     D1..D9  the moves of the switching table
#     D10     last decision, no move
#     reset   back to track
#
# The comparator decides from the plates themselves, D = 1 when (TSHP + k TMP) < (TSHN + k TMN) with
# k = a_SH / a_M. The walk fails if the code it reaches is not the code of its input, so a table with
# a swapped reference or a wrong capacitor cannot pass unnoticed.
# The reference energy of a conversion is the signed sum of the energy of VREFP and VCM over the
# whole cycle, reset included. The input's charge is not a reference's and is not counted. VREFN and
# VSS are at 0 V and cost nothing.
def switching_table(j: int, d: dict[int, int]) -> list[tuple[str, str, str]]:
    """Bottom-plate moves (side, capacitor, new source) after decision Dj.

    H is the side that D1 raised (P when D1 = 1), L the other. D = 1 means the P
    plates are lower, so the N side is the one that must fall.
    """
    h, l = ("P", "N") if d[1] else ("N", "P")
    if j == 1:                                         # MaSB: H up, L down
        return [(h, f"Ca{i}", "VREFP") for i in range(1, 5)] + \
               [(l, f"Ca{i}", "VREFN") for i in range(1, 5)]
    if j in (2, 3, 4):
        if d[j] == d[1]:                               # MiSB C(j-1) goes out from VCM
            return [(h, f"C{j - 1}", "VREFP"), (l, f"C{j - 1}", "VREFN")]
        return [(h, f"Ca{j - 1}", "VCM"), (l, f"Ca{j - 1}", "VCM")]   # MaSB Ca(j-1) back to VCM
    if j == 5:                                         # LSB-down, one side
        fall = "N" if d[5] else "P"
        return [(h, "Ca4", "VCM")] if fall == h else [(l, "C4", "VREFN")]
    if j == 6:                                         # MSB preset C5: higher side down
        return [("N" if d[6] else "P", "C5", "VREFN")]
    if j in (7, 8):                                    # C6, C7: lower side up
        return [("P" if d[j] else "N", f"C{j - 1}", "VREFP")]
    if j == 9:                                         # terminal C8 to VCM
        return [("P" if d[9] else "N", "C8", "VCM")]
    return []                                          # D10: no move


def _dca_caps(sh=SH_TABLE, main=MAIN_TABLE) -> list[Cap]:
    caps = []
    for s in SIDES:
        caps += [Cap(f"{n}{s}", n, s, f"TSH{s}", u) for n, u in sh]
        caps += [Cap(f"{n}{s}", n, s, f"TM{s}", u) for n, u in main]
    return caps


def _track_state(caps: list[Cap]) -> tuple[dict[str, str], dict[str, str | None]]:
    bot = {}
    for c in caps:
        if c.top.startswith("TSH"):
            bot[c.key] = "VI" + c.side                  # S/H bottoms track the input
        elif c.name == "CC":
            bot[c.key] = "VSS"
        elif c.name == "C5":
            bot[c.key] = "VREFP"                        # MSB preset
        else:
            bot[c.key] = "VREFN"
    return bot, {t: "VCM" for t in {c.top for c in caps}}


@dataclass
class Conversion:
    """The energy of each source at each step of one conversion, in Cu*Vref^2."""
    code: int
    steps: list[tuple[str, str, dict[str, float]]]   # (phase, step, source -> energy)

    def step(self, name: str) -> dict[str, float]:
        for _, n, e in self.steps:
            if n == name:
                return e
        raise KeyError(f"code {self.code}: no step {name}")

    def sum(self, source: str, phases=("hold", "switch", "reset"), sign: int = 0) -> float:
        """Energy of a source over phases: sign +1 what it delivers, -1 what it sinks, 0 both."""
        return sum(e[source] for phase, _, e in self.steps
                   if phase in phases and source in e and (sign == 0 or sign * e[source] > 0))


ZERO = 1e-12     # Cu*Vref^2: rounding residue of a move that cancels between the sides


def _check_refs(vrefp: float, vrefn: float) -> tuple[float, float]:
    """VREF = VREFP - VREFN and VCM = (VREFP + VREFN) / 2, or an error."""
    for name, val in (("VREFP", vrefp), ("VREFN", vrefn)):
        if isinstance(val, bool) or not isinstance(val, (int, float)) or not math.isfinite(val):
            raise ValueError(f"{name} = {val!r} is not a number")
    vref = vrefp - vrefn
    if vref <= 0:
        raise ValueError(f"VREF = VREFP - VREFN = {vref} V must be positive")
    return vref, (vrefp + vrefn) / 2


def _check_code(code, n: int = N) -> int:
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** n:
        raise ValueError(f"code {code!r} is not a whole number in 0..{2 ** n - 1}")
    return code


def walk_dca(code: int, vrefp: float = 0.9, vrefn: float = 0.0, parasitic: float = 0.0,
             table=switching_table, sh=SH_TABLE, main=MAIN_TABLE) -> Conversion:
    """One conversion of `code` at its code centre: track, sample, D1..D10, reset."""
    check_table(sh, main)
    return _walk(code, vrefp, vrefn, parasitic, table, sh, main)


def _walk(code, vrefp, vrefn, parasitic, table, sh, main) -> Conversion:
    """The walk itself, on any capacitor table."""
    code = _check_code(code)
    vref, vcm = _check_refs(vrefp, vrefn)
    if isinstance(parasitic, bool) or not isinstance(parasitic, (int, float)) \
            or not 0 <= parasitic < 10:
        raise ValueError(f"top-plate parasitic ratio {parasitic!r} is not in 0..10")
    vd = (code + 0.5 - CODES / 2) * 2 * vref / CODES               # code centre
    caps = _dca_caps(sh, main)
    net = Network(caps, {"VREFP": vrefp, "VREFN": vrefn, "VCM": vcm, "VSS": 0.0,
                         "VIP": vcm + vd / 2, "VIN": vcm - vd / 2}, parasitic)
    track_bot, track_drive = _track_state(caps)
    net.set_state(track_bot, track_drive)
    a_sh = net.csum["TSHP"] / (net.csum["TSHP"] + net.cp["TSHP"])
    a_m = net.csum["TMP"] / (net.csum["TMP"] + net.cp["TMP"])
    k = a_sh / a_m                                                  # comparator weight
    steps = []

    def book(phase, name, energy):
        steps.append((phase, name, {s: (e / vref ** 2 if abs(e) > ZERO * vref ** 2 else 0.0)
                                    for s, e in energy.items()}))

    book("hold", "sample", net.event(drive={t: None for t in net.tops}))   # SMPT opens
    book("hold", "hold", net.event(bot={c.key: "VCM" for c in caps if c.top.startswith("TSH")}))
    d: dict[int, int] = {}
    for j in range(1, N + 1):
        diff = (net.vt["TSHP"] + k * net.vt["TMP"]) - (net.vt["TSHN"] + k * net.vt["TMN"])
        if abs(diff) < 1e-9 * vref:
            raise WalkError(f"code {code}: D{j} is a tie ({diff:.3g} V)")
        d[j] = 1 if diff < 0 else 0
        moves = table(j, d)
        if moves:
            move = {f"{name}{side}": src for side, name, src in moves}
            book("switch", f"D{j}", net.event(bot=move))
    got = sum(d[j] << (N - j) for j in range(1, N + 1))
    if got != code:
        raise WalkError(f"input of code {code} converted to {got}")
    book("reset", "reset", net.event(bot=track_bot, drive=track_drive))
    return Conversion(code, steps)


# CONVENTIONAL CHARGE-REDISTRIBUTION WALK
# The switching that the paper's Section 5 compares against (its reference [2]), a fully differential
# binary array of 512 256 ... 2 1 1 Cu a side (2048 Cu in all, so 544/2048 is the paper's 73.44% area
# reduction). A bit is tried, kept on a 1 and taken back on a 0, and only switching energy counts.
# It averages 1363.334 Cu*Vref^2 (6.35 is the paper's 99.53% reduction from its 1363.3), and one array
# alone averages half of it, 681.667.
def conventional_caps(n: int = N) -> list[Cap]:
    units = [2 ** (n - 1 - i) for i in range(n)] + [1]     # 512 256 ... 2 1, and a dummy 1
    names = [f"B{i}" for i in range(1, n + 1)] + ["BD"]
    return [Cap(f"{m}{s}", m, s, f"T{s}", u) for s in SIDES for m, u in zip(names, units)]


def walk_conventional(code: int, vrefp: float = 1.0, vrefn: float = 0.0, n: int = N,
                      differential: bool = True) -> float:
    """Switching energy of `code` from VREFP, Cu*Vref^2, binary array of 2^n Cu a side.

    After sampling the P bottoms go to VREFN and the N bottoms to VREFP; the MSB is
    tried first (P up, N down); a 1 keeps it, a 0 takes it back while the next bit
    is tried in the same move. differential=False walks the P array alone against
    VCM, its input (c + 0.5) Vref / 2^n above VREFN.
    """
    code = _check_code(code, n)
    vref, vcm = _check_refs(vrefp, vrefn)
    sides = SIDES if differential else ("P",)
    if differential:
        vd = (code + 0.5 - 2 ** (n - 1)) * 2 * vref / 2 ** n
        vin = {"VIP": vcm + vd / 2, "VIN": vcm - vd / 2}
    else:
        vin = {"VIP": vrefn + (code + 0.5) * vref / 2 ** n}
    caps = [c for c in conventional_caps(n) if c.side in sides]
    net = Network(caps, {"VREFP": vrefp, "VREFN": vrefn, "VCM": vcm, **vin})
    rest = {"P": "VREFN", "N": "VREFP"}
    trial = {"P": "VREFP", "N": "VREFN"}
    net.set_state({c.key: "VI" + c.side for c in caps}, {t: "VCM" for t in net.tops})
    net.event(drive={t: None for t in net.tops})                   # sampling instant
    net.event(bot={c.key: rest[c.side] for c in caps})             # hold
    e, d = 0.0, {}
    for j in range(1, n + 1):
        move = {f"B{j}{s}": trial[s] for s in sides}
        if j > 1 and not d[j - 1]:
            move.update({f"B{j - 1}{s}": rest[s] for s in sides})
        e += net.event(bot=move).get("VREFP", 0.0)
        other = net.vt["TN"] if differential else vcm
        d[j] = 1 if net.vt["TP"] < other else 0
    got = sum(d[j] << (n - j) for j in range(1, n + 1))
    if got != code:
        raise WalkError(f"conventional: input of code {code} converted to {got}")
    return e / vref ** 2


# AVERAGES AND THE ADC BENCH'S CALL
def summarise(codes=range(CODES), vrefp: float = 0.9, vrefn: float = 0.0,
              parasitic: float = 0.0) -> dict[str, float]:
    """Mean energies over `codes`, in Cu*Vref^2; "step_<step>_<source>" for each step."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes given")
    walks = [walk_dca(c, vrefp, vrefn, parasitic) for c in codes]

    def mean(source, phases=("hold", "switch", "reset"), sign=0):
        return sum(w.sum(source, phases, sign) for w in walks) / len(walks)

    out = {}
    for src in COUNTED:
        low = src.lower()
        out[f"{low}_hold"] = mean(src, ("hold",))
        out[f"{low}_switch"] = mean(src, ("hold", "switch"))      # hold + D1..D9
        out[f"{low}_reset"] = mean(src, ("reset",))
        out[low] = mean(src)
        out[f"{low}_sunk"] = mean(src, sign=-1)                     # already in the above
    for part in ("hold", "switch", "reset"):
        out[part] = out[f"vrefp_{part}"] + out[f"vcm_{part}"]
    out["total"] = out["vrefp"] + out["vcm"]
    for _, step, _ in walks[0].steps:
        for src in COUNTED:
            out[f"step_{step}_{src.lower()}"] = \
                sum(w.step(step).get(src, 0.0) for w in walks) / len(walks)
    return out


def _check_cu(cu_f) -> float:
    if isinstance(cu_f, bool) or not isinstance(cu_f, (int, float)) \
            or not math.isfinite(cu_f) or not 1e-16 <= cu_f <= 1e-12:
        raise ValueError(f"unit capacitor {cu_f!r} F is not a number in 0.1 fF..1 pF")
    return float(cu_f)


def analytic_pj(cu_f: float, vrefp: float, codes=STATIC_CODES, vrefn: float = 0.0,
                parasitic: float = 0.0) -> dict[str, float]:
    """Reference energy per conversion in pJ, mean over `codes` (the adc bench's figure).

    e_analytic_pj is VREFP + VCM, signed, reset included; the other keys split it.
    """
    cu = _check_cu(cu_f)
    vref, _ = _check_refs(vrefp, vrefn)
    s = summarise(codes, vrefp, vrefn, parasitic)
    to_pj = cu * vref ** 2 * 1e12
    out = {f"e_{k}_pj": v * to_pj for k, v in s.items()}
    out["e_analytic_pj"] = s["total"] * to_pj
    return out


def trim_fj(code: int, ct_f: float, vcm: float = 0.45, vrefn: float = 0.0) -> float:
    """VCM energy a conversion of the comparator's offset trim, in fJ, for a 5-bit sign-magnitude code.

    The magnitude m selects m trim units a plate, each of capacitance ct_f. Once a conversion every
    selected bottom of one plate returns from VREFN to VCM, and on the other plate it leaves VCM and
    comes back, so VCM delivers 2 m ct (VCM - VREFN) at VCM. The sign moves no charge.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise ValueError(f"trim code {code!r} is not an integer in 0..31")
    if isinstance(ct_f, bool) or not isinstance(ct_f, (int, float)) \
            or not math.isfinite(ct_f) or not 1e-18 <= ct_f <= 1e-13:
        raise ValueError(f"trim unit {ct_f!r} F is not a number in 1 aF..100 fF")
    for v in (vcm, vrefn):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"reference {v!r} V is not a number")
    if not vcm > vrefn:
        raise ValueError(f"VCM {vcm} V must lie above VREFN {vrefn} V")
    mag = code & 15
    return 2 * mag * ct_f * (vcm - vrefn) * vcm * 1e15


def conventional_average(n: int = N, differential: bool = True) -> float:
    """Average of the conventional walk over every code, Cu*Vref^2."""
    return sum(walk_conventional(c, n=n, differential=differential)
               for c in range(2 ** n)) / 2 ** n


# COMMAND LINE
def _parse_codes(text: list[str]) -> list[int]:
    codes = []
    for t in text:
        for part in t.replace(",", " ").split():
            if not part.lstrip("-").isdigit():
                raise ValueError(f"code {part!r} is not a whole number")
            codes.append(_check_code(int(part)))
    return codes


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cu", type=float, default=15.9e-15, help="unit capacitor, F")
    ap.add_argument("--vref", type=float, default=0.9, help="VREFP, V (VREFN = 0, VCM = VREFP/2)")
    ap.add_argument("--codes", nargs="+", default=[" ".join(map(str, STATIC_CODES))],
                    help="codes of the static mean (default: the adc bench's eight)")
    ap.add_argument("--parasitic", type=float, default=0.0,
                    help="top-plate parasitic, as a ratio of the array's capacitance")
    args = ap.parse_args(argv)
    try:
        units = check_table()
        cu = _check_cu(args.cu)
        vref, _ = _check_refs(args.vref, 0.0)
        codes = _parse_codes(args.codes)
        every = summarise(range(CODES), args.vref, 0.0, args.parasitic)
        static = summarise(codes, args.vref, 0.0, args.parasitic)
        conv = conventional_average()
        conv_single = conventional_average(differential=False)
    except (ValueError, WalkError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    to_pj = cu * vref ** 2 * 1e12
    eq18_sh, eq18_main = paper_eq18_terms()
    eq19 = paper_eq19()
    print(f"# hazeldcasar reference energy, charge walk; Cu = {cu:.4g} F, VREF = {vref:.4g} V, "
          f"top-plate parasitic ratio {args.parasitic:g}")
    print("# switch = hold + D1..D9; reset = back to track; "
          "a sunk part is already in its source's figure")
    print(f"units = {units}")
    rows = []
    for label, s in (("all", every), ("static", static)):
        for key in ("total", "switch", "reset", "hold", "vrefp", "vrefp_switch", "vrefp_reset",
                    "vcm", "vcm_switch", "vcm_reset", "vrefp_sunk", "vcm_sunk"):
            rows.append((f"e_{label}_{key}", s[key]))
    for name, val in rows:
        print(f"{name}_cuv2 = {val + 0.0:.6f}")
        print(f"{name}_pj = {val * to_pj + 0.0:.6f}")
    for key, val in every.items():
        if key.startswith("step_"):
            print(f"e_all_{key}_cuv2 = {val + 0.0:.6f}")
    print(f"e_analytic_pj = {static['total'] * to_pj:.6f}")
    print(f"paper_eq18_cuv2 = {float(eq18_sh + eq18_main):.6f}   # cited: the paper's equation 18, "
          f"evaluated; printed {PAPER_EQ18_PRINTED:.2f}")
    print(f"paper_eq18_sh_cuv2 = {float(eq18_sh):.6f}   # cited: its S/H sums")
    print(f"paper_eq18_main_cuv2 = {float(eq18_main):.6f}   # cited: its Main sum")
    print(f"paper_eq18_pj = {float(eq18_sh + eq18_main) * to_pj:.6f}   # cited")
    print(f"paper_eq19_cuv2 = {float(eq19):.6f}   # cited: the paper's equation 19, evaluated; "
          f"printed {PAPER_EQ19_PRINTED:.2f}")
    print(f"paper_eq19_pj = {float(eq19) * to_pj:.6f}   # cited")
    print(f"paper_sim_cuv2 = {PAPER_SIM_PRINTED}   # cited: the paper's simulated switching energy")
    print(f"conventional_cuv2 = {conv:.4f}   # walk; published {PAPER_CONVENTIONAL} "
          "(the paper's Section 5, its reference [2])")
    print(f"conventional_single_side_cuv2 = {conv_single:.4f}   # walk, P array alone")
    return 0


if __name__ == "__main__":
    sys.exit(main())
