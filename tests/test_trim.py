"""Tests of the trim search's record parsing, windows and code choice (model/trim.py), without ngspice."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import trim  # noqa: E402
import trim_make_search_records as maker  # noqa: E402

# The trim_search_*.txt cases come from tests/cases/trim_make_search_records.py, a comparator with a
# known offset, trim step, plate gain and pedestal run through the search as its windows define it.
CASES = os.path.join(HERE, "cases")


def record(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def result(text, vdd, temp, steps=trim.PRODUCTION):
    meas, held = trim.parse_record(text)
    return trim.evaluate(meas, held, vdd, temp, steps)


def test_positive_offset_at_typical():
    r = result(record("trim_search_pos.txt"), 1.2, 27.0)
    # +3.52 mV, 1.10 mV a step downwards with TRIM4 = 1: magnitude 3 leaves +0.22 mV
    assert r.code == 16 + 3
    assert r.offset_before_mv == pytest.approx(3.52, abs=0.01)
    assert r.offset_mv == pytest.approx(0.22, abs=0.01)
    assert r.offset_before_27_mv == r.offset_before_mv


def test_negative_offset_held_code_at_corner():
    r = result(record("trim_search_neg_corner.txt"), 1.14, 0.0)
    # -5.03 mV at 27 C: TRIM4 = 0, magnitude 5 (+0.47 mV) beats 4 (-0.63 mV)
    assert r.code == 5
    assert r.offset_27_mv == pytest.approx(0.47, abs=0.01)
    assert r.offset_before_27_mv == pytest.approx(-5.03, abs=0.01)
    # the held code at the corner: -5.83 + 5 * 1.08
    assert r.offset_before_mv == pytest.approx(-5.83, abs=0.01)
    assert r.offset_mv == pytest.approx(-0.43, abs=0.01)


def test_a_part_beyond_the_trim_range_is_measured():
    # +30 mV: magnitude 15 leaves 13.5 mV, which the candidate's window to the wide end still holds
    r = result(record("trim_search_saturated.txt"), 1.2, 27.0)
    assert r.code == 31
    assert r.offset_before_mv == pytest.approx(30.0, abs=0.01)
    assert r.offset_mv == pytest.approx(13.5, abs=0.01)


def test_code_0_held_and_measured_at_the_corner():
    r = result(record("trim_search_code0_corner.txt"), 1.26, 105.0)
    assert r.code == 0
    assert r.offset_before_27_mv == pytest.approx(0.40, abs=0.01) and r.offset_27_mv == r.offset_before_27_mv
    # the held code's window at the corner is code 0's own flip there
    assert r.offset_before_mv == pytest.approx(0.65, abs=0.01)
    assert r.offset_mv == pytest.approx(0.65, abs=0.01)


def test_held_code_outside_its_window_fails():
    # the corner's step at 0.80 mV puts code 5's flip 1.5 mV below its window: every decision is 0
    with pytest.raises(trim.RecordError, match="outside the searched range"):
        result(record("trim_search_held_outside.txt"), 1.14, 0.0)


def test_cases_are_the_makers_output():
    assert record("trim_search_pos.txt") == maker.positive()
    assert record("trim_search_neg_corner.txt") == maker.negative_corner()
    assert record("trim_search_saturated.txt") == maker.saturated()
    assert record("trim_search_code0_corner.txt") == maker.code0_corner()


def test_offset_from_decisions_known_answer():
    d = trim.Decision
    # OUTP high below +2.00 mV, low above: flip between 1.996 and 2.004 mV
    decs = [d(0, -0.010, 1.2, 0.0), d(0, 0.010, 0.0, 1.2), d(0, 0.001996, 1.2, 0.0),
            d(0, 0.002004, 0.0, 1.2), d(0, 0.0, 1.2, 0.0)]
    assert trim.offset_from_decisions(decs, 1.2) == pytest.approx(2.00, abs=0.001)
    assert trim.offset_and_bracket(decs, 1.2)[1] == pytest.approx(0.008, abs=1e-6)
    # the same with the sign swapped
    neg = [d(0, -0.002004, 1.2, 0.0), d(0, -0.001996, 0.0, 1.2), d(0, 0.01, 0.0, 1.2)]
    assert trim.offset_from_decisions(neg, 1.2) == pytest.approx(-2.00, abs=0.001)


def test_bracket_wider_than_resolution_fails():
    d = trim.Decision
    # 0.02 mV apart, too coarse near a limit
    with pytest.raises(trim.RecordError):
        trim.offset_from_decisions([d(0, 0.00199, 1.2, 0), d(0, 0.00201, 0, 1.2)], 1.2)


def test_records_resolved_to_a_hundredth():
    for name, vdd, temp in (("trim_search_pos.txt", 1.2, 27.0),
                            ("trim_search_neg_corner.txt", 1.14, 0.0)):
        r = result(record(name), vdd, temp)
        # 80 mV / 2^13 at the bottom plates, times 0.977: 0.0095 mV; the narrower windows finer
        assert 0.005 < r.bracket_mv <= trim.PRODUCTION.resolved_mv


@pytest.mark.parametrize("held_steps, widest", [(7, "held"), (9, "code0")])
def test_bracket_is_the_widest_reported(held_steps, widest):
    # 2 mV / 2^7 * 0.975 = 0.0152 mV for the held code, wider than code 0's 80 mV / 2^13 * 0.977;
    # 2 mV / 2^9 * 0.975 = 0.0038 mV, narrower
    steps = trim.Steps(wide=13, narrow=8, held=held_steps, resolved_mv=0.02)
    text = maker.negative_corner(steps={"held": held_steps})
    r = result(text, 1.14, 0.0, steps)
    held = trim.parse_record(text)[0][-1]
    held_bracket = trim.offset_and_bracket(held.decisions, 1.14, 0.02)[1]
    assert held_bracket == pytest.approx(2.0 / 2 ** held_steps * 0.975, abs=2e-5)
    code0 = 80.0 / 2 ** 13 * 0.977
    assert r.bracket_mv == pytest.approx(held_bracket if widest == "held" else code0, abs=2e-5)
    assert r.offset_mv == pytest.approx(-0.43, abs=0.02)


@pytest.mark.parametrize("cands, best", [
    ([(19, 0.22), (20, -0.88)], (19, 0.22)),
    ([(20, -0.88), (19, 0.22)], (19, 0.22)),
    ([(4, -0.63), (5, 0.47)], (5, 0.47)),
    ([(5, 0.47), (4, -0.63)], (5, 0.47)),
])
def test_choose_best_either_order(cands, best):
    assert trim.choose_best(cands) == best


def test_code_bits():
    assert trim.code_of(1, 3) == 19 and trim.code_of(0, 5) == 5 and trim.code_of(1, 0) == 0
    assert trim.bits_of(19) == (1, 0, 0, 1, 1)


def test_truncated_record_fails():
    text = record("trim_search_pos.txt")
    cut = text[: text.index("TRIMHOLD")]
    with pytest.raises(trim.RecordError):
        trim.parse_record(cut)


def test_record_cut_inside_a_decision_fails():
    text = record("trim_search_neg_corner.txt")
    lines = text.splitlines()
    i = max(k for k, l in enumerate(lines) if l.startswith("TRIMDEC"))
    cut = "\n".join(lines[:i] + [lines[i][: len(lines[i]) // 2]]) + "\n"
    with pytest.raises(trim.RecordError):
        trim.parse_record(cut)


def test_output_without_record_fails():
    # ngspice ran but printed no decision record at all
    text = "\n".join(l for l in record("trim_search_pos.txt").splitlines()
                     if not l.startswith("TRIM"))
    with pytest.raises(trim.RecordError):
        trim.parse_record(text)


def test_missing_measurement_fails():
    # the record of the second trimmed candidate is missing: the search cannot be rebuilt
    lines = record("trim_search_pos.txt").splitlines()
    starts = [k for k, l in enumerate(lines) if l.startswith("TRIMMEAS offset")]
    a = starts[-1]
    b = next(k for k in range(a, len(lines)) if lines[k] == "TRIMEND")
    meas, held = trim.parse_record("\n".join(lines[:a] + lines[b + 1:]))
    with pytest.raises(trim.RecordError):
        trim.evaluate(meas, held, 1.2, 27.0)


def test_unknown_record_line_fails():
    text = record("trim_search_pos.txt").replace("TRIMEND", "TRIMEDN", 1)
    with pytest.raises(trim.RecordError):
        trim.parse_record(text)


def test_missing_done_fails():
    text = record("trim_search_pos.txt").replace("TRIMDONE", "")
    with pytest.raises(trim.RecordError):
        trim.parse_record(text)


def test_garbled_number_fails():
    lines = record("trim_search_pos.txt").splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("TRIMDEC"))
    lines[i] = lines[i].rsplit(" ", 1)[0] + " 1.2x"
    with pytest.raises(trim.RecordError):
        trim.parse_record("\n".join(lines))


def test_missing_field_fails():
    lines = record("trim_search_pos.txt").splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("TRIMDEC"))
    lines[i] = lines[i].rsplit(" ", 1)[0]
    with pytest.raises(trim.RecordError):
        trim.parse_record("\n".join(lines))


def test_empty_record_fails():
    with pytest.raises(trim.RecordError):
        trim.parse_record("")


def test_invalid_decision_fails():
    # both outputs half way: no decision
    d = trim.Decision(0, 0.0, 0.6, 0.6)
    with pytest.raises(trim.RecordError):
        trim.decision_bit(d, 1.2)


def test_unresolved_or_out_of_range_fails():
    d = trim.Decision
    with pytest.raises(trim.RecordError):   # all ones: outside the range
        trim.offset_from_decisions([d(0, -0.01, 1.2, 0), d(0, 0.01, 1.2, 0)], 1.2)
    with pytest.raises(trim.RecordError):   # 1 mV wide: not resolved
        trim.offset_from_decisions([d(0, 0.001, 1.2, 0), d(0, 0.002, 0, 1.2)], 1.2)
    with pytest.raises(trim.RecordError):   # a 1 above a 0: not monotonic
        trim.offset_from_decisions([d(0, 0.00105, 1.2, 0), d(0, 0.001, 0, 1.2)], 1.2)


def test_wrong_held_code_fails():
    text = record("trim_search_pos.txt").replace("TRIMHOLD 19", "TRIMHOLD 20")
    meas, held = trim.parse_record(text)
    with pytest.raises(trim.RecordError):
        trim.evaluate(meas, held, 1.2, 27.0)


def test_corner_record_read_as_typical_fails():
    # a record with a corner phase has more measurements than a typical-corner search
    meas, held = trim.parse_record(record("trim_search_neg_corner.txt"))
    with pytest.raises(trim.RecordError):
        trim.evaluate(meas, held, 1.2, 27.0)


def test_missing_files_fail(tmp_path):
    with pytest.raises(RuntimeError):
        trim.search(str(tmp_path / "nokit_header.spice"), str(tmp_path / "cells.spice"),
                    str(tmp_path), 1.2, 27.0)


def test_netlist_without_the_plates_fails():
    # the comparator alone: the plates' subcircuits are missing
    with pytest.raises(RuntimeError):
        trim.check_cells(".subckt sar_comp A B\n.ends sar_comp\n")
    trim.check_cells("".join(".subckt %s A\n.ends\n" % c for c in trim.CELLS))


def _env(monkeypatch, tmp_path, vmo):
    for k, v in (("SIGNOFF_HEADER", str(tmp_path / "h.spice")), ("SIGNOFF_NETLIST", str(tmp_path / "n.spice")),
                 ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(k, v)
    monkeypatch.setenv("SIGNOFF_VMO", vmo)


@pytest.mark.parametrize("vmo", ["0.4x", "nan", "1.5", "-1.5"])
def test_garbled_or_out_of_range_imposed_offset_fails(monkeypatch, tmp_path, vmo):
    _env(monkeypatch, tmp_path, vmo)
    assert trim.main() == 1


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main() == 2


def test_imposed_offset_reaches_the_deck():
    # the held-code runs step the Main bottoms by vmo; production leaves it at 0
    assert "alterparam vmo = 0.42\n" in trim.control_script(1.14, 27.0, 0.42)
    assert "alterparam vmo = 0\n" in trim.control_script(1.2, 27.0)


def test_steps_are_arguments_of_the_script_and_the_check():
    fine = trim.control_script(1.14, 27.0)
    odd = trim.control_script(1.14, 27.0, steps=trim.Steps(wide=9, narrow=4, held=5, resolved_mv=1.3))
    assert fine.count("let g0 = gl\n") == 2 and fine.count("let ofs = of0 + g0 *") == 3
    # code 0 and magnitude 15 either side, four candidate windows and the held one, code 0 at the corner
    assert fine.count("let nst = 13\n") == 3 and fine.count("let nst = 8\n") == 5
    assert fine.count("let nst = 11\n") == 1
    assert odd.count("let nst = 9\n") == 3 and odd.count("let nst = 4\n") == 4
    assert odd.count("let nst = 5\n") == 1 and odd.count("let nst = 7\n") == 1
    typical = trim.control_script(1.2, 27.0)
    assert typical.count("let nst = 8\n") == 4 and "let nst = 11\n" not in typical
    d = trim.Decision
    wide = [d(0, 0.0010, 1.2, 0), d(0, 0.0020, 0, 1.2)]      # a 1 mV bracket
    assert trim.offset_and_bracket(wide, 1.2, 1.3) == pytest.approx((1.5, 1.0))
    with pytest.raises(trim.RecordError):
        trim.offset_and_bracket(wide, 1.2)


def test_one_reset_a_phase_and_the_sources_altered():
    corner = trim.control_script(1.14, 0.0)
    typical = trim.control_script(1.2, 27.0)
    assert corner.count("\nreset\n") == 2 and typical.count("\nreset\n") == 1
    assert "alterparam vdd = 1.14\nreset\noption temp = 0\n" in corner
    assert "alterparam vin" not in corner
    assert corner.count("alter @vbsp[pwl] = pwp\n") == corner.count("\ntran ")
    assert "let pwp[npw] = pwp[1] + vin / 2\n" in corner and "let pwn[npw] = pwn[1] - vin / 2\n" in corner


def test_window_arithmetic_known_answers():
    assert trim.wide_window() == pytest.approx((-0.040, 0.040))
    # the flip above zero: 0.25 mV below it and 2 mV above; below zero, the mirror
    assert trim.candidate_window(True) == pytest.approx((-0.00025, 0.002))
    assert trim.candidate_window(False) == pytest.approx((-0.002, 0.00025))
    assert trim.candidate_window(True, True) == pytest.approx((-0.00025, 0.040))
    assert trim.candidate_window(False, True) == pytest.approx((-0.040, 0.00025))
    assert trim.corner_window(0.0029443) == pytest.approx((-0.0070557, 0.0129443), abs=1e-12)
    # held code at 0.3398 mV at 27 C, code 0 from 2.9443 to 3.5009 mV: centre 0.8964 mV
    assert trim.held_window(0.0003398, 0.0029443, 0.0035009) == pytest.approx((-0.0001036, 0.0018964), abs=1e-12)
    # a drift the other way moves the centre the other way
    assert trim.held_window(0.0003398, 0.0035009, 0.0029443) == pytest.approx((-0.0012168, 0.0007832), abs=1e-12)


def test_step_counts_resolve_each_window():
    p = trim.PRODUCTION
    assert trim.corner_steps(p) == 11
    # widths in mV at the bottoms over 2^steps; the plate gain (about 0.9) only narrows them
    cells = {"wide": 80.0 / 2 ** p.wide, "corner": 20.0 / 2 ** trim.corner_steps(p),
             "candidate": 2.25 / 2 ** p.narrow, "saturated": 40.25 / 2 ** p.wide, "held": 2.0 / 2 ** p.held}
    assert cells == pytest.approx({"wide": 0.009766, "corner": 0.009766, "candidate": 0.008789,
                                   "saturated": 0.004913, "held": 0.007813}, abs=1e-6)
    assert max(cells.values()) <= p.resolved_mv
    for lo, hi in (trim.wide_window(), trim.corner_window(0.0), trim.candidate_window(True),
                   trim.candidate_window(False, True), trim.held_window(0.0, 0.0, 0.0)):
        assert (hi - lo) * 1e3 in [pytest.approx(w * 2 ** n) for w, n in (
            (cells["wide"], p.wide), (cells["corner"], 11), (cells["candidate"], p.narrow),
            (cells["saturated"], p.wide), (cells["held"], p.held))]
    with pytest.raises(ValueError):
        trim.corner_steps(trim.Steps(wide=2, narrow=1, held=1, resolved_mv=10.0))


def test_bisection_rebuilt_known_answer():
    d = trim.Decision
    # a flip at +1.0 mV in (-4, +4) mV: 0 (1), 2 (0), 1 (0), 0.5 (1) leave (0.5, 1.0)
    decs = [d(0.0, 0, 1.2, 0), d(0.002, 0, 0, 1.2), d(0.001, 0, 0, 1.2), d(0.0005, 0, 1.2, 0)]
    assert trim.bisect(decs, (-0.004, 0.004), 4, 1.2) == pytest.approx(0.00075)
    # the same decisions read in another window or count fail
    with pytest.raises(trim.RecordError, match="bisection is at"):
        trim.bisect(decs, (-0.002, 0.006), 4, 1.2)
    with pytest.raises(trim.RecordError, match="decisions where"):
        trim.bisect(decs, (-0.004, 0.004), 5, 1.2)
    # a swapped decision sends the bisection the other way
    swapped = [decs[0], d(0.002, 0, 1.2, 0)] + decs[2:]
    with pytest.raises(trim.RecordError, match="bisection is at"):
        trim.bisect(swapped, (-0.004, 0.004), 4, 1.2)


def _moved(text, phase, code, k, dv):
    """The record with the k-th decision of the (phase, code) offset block moved by dv (V)."""
    lines, seen, inside = text.splitlines(), 0, False
    for i, l in enumerate(lines):
        if l.startswith("TRIMMEAS offset"):
            inside = l.split()[2:] == [str(phase), str(code)]
        elif inside and l.startswith("TRIMDEC"):
            if seen == k:
                tok = l.split()
                tok[3] = "%.6g" % (float(tok[3]) + dv)
                lines[i] = " ".join(tok)
                return "\n".join(lines) + "\n"
            seen += 1
    raise AssertionError("no such decision")


@pytest.mark.parametrize("phase, code, k", [(0, 0, 0), (0, 0, 12), (0, 4, 3), (1, 0, 0), (1, 5, 0), (1, 5, 7)])
def test_a_decision_off_its_window_fails(phase, code, k):
    # half a 0.0078 mV cell off the bisection, in code 0's, a candidate's and the corner's windows
    text = record("trim_search_neg_corner.txt")
    with pytest.raises(trim.RecordError):
        result(_moved(text, phase, code, k, 4e-6), 1.14, 0.0)
    with pytest.raises(trim.RecordError):
        result(_moved(text, phase, code, k, -4e-6), 1.14, 0.0)


def test_a_block_one_decision_short_fails():
    lines = record("trim_search_neg_corner.txt").splitlines()
    i = max(k for k, l in enumerate(lines) if l.startswith("TRIMDEC"))
    with pytest.raises(trim.RecordError, match="decisions where"):
        result("\n".join(lines[:i] + lines[i + 1:]) + "\n", 1.14, 0.0)


def test_a_record_of_other_windows_fails(monkeypatch):
    # the candidates bisected over (-3, +3) mV, as a search of other windows would print them
    monkeypatch.setattr(maker, "FAR", 3.0)
    monkeypatch.setattr(maker, "NEAR", 3.0)
    with pytest.raises(trim.RecordError, match="bisection is at"):
        result(maker.negative_corner(), 1.14, 0.0)


def test_a_sign_decision_off_zero_fails():
    text = record("trim_search_pos.txt")
    i = text.index("TRIMMEAS sign")
    j = text.index("TRIMDEC", i)
    k = text.index("\n", j)
    tok = text[j:k].split()
    tok[3] = "1e-05"
    with pytest.raises(trim.RecordError, match="not at zero"):
        result(text[:j] + " ".join(tok) + text[k:], 1.2, 27.0)


def test_decision_timing_is_the_plates_deck():
    with open(trim.PLATES) as fh:
        deck = fh.read()
    clock = re.search(r"^VCLK\s+\S+\s+0\s+pulse\(0 \{vdd\} ([\d.]+)n 100p 100p ([\d.]+)n", deck, re.M)
    assert clock and float(clock.group(1)) == trim.CLOCK_NS
    # at least 14 ns to decide, and CLKC still high at the read
    assert trim.READ_NS - trim.CLOCK_NS >= 14.0
    assert trim.READ_NS < trim.CLOCK_NS + 0.1 + float(clock.group(2)) and trim.STOP_NS > trim.READ_NS
    for src, sign in (("VBSP", "+"), ("VBSN", "-")):
        assert re.search(r"^%s\s.*pwl\(.*\{vcm %s vin/2\}\)$" % (src, re.escape(sign)), deck, re.M), src
    assert ("at=%gn" % trim.READ_NS) in trim._DECIDE and ("tran 50p %gn" % trim.STOP_NS) in trim._DECIDE


def test_a_trimmed_code_is_read_at_the_bottoms():
    # the trim adds 5 mV to the plates; the flip lies at a bottom step of 2.0 mV, 1.8 mV through 0.9
    d = trim.Decision
    decs = [d(v, 0.9 * v + 0.005, 1.2 if v < 0.002 else 0.0, 0.0 if v < 0.002 else 1.2)
            for v in (0.001995, 0.002005)]
    code0 = [d(-0.04, -0.036, 1.2, 0), d(0.04, 0.036, 0, 1.2), d(0.0, 0.0, 1.2, 0), d(0.00001, 0.000009, 0, 1.2)]
    line = trim.plate_line(code0, 1.2)
    assert line == pytest.approx((0.9, 0.0), abs=1e-9)
    assert trim.offset_from_decisions(decs, 1.2, line=line) == pytest.approx(1.80, abs=1e-3)
    assert trim.offset_from_decisions(decs, 1.2) == pytest.approx(6.80, abs=1e-3)
    with pytest.raises(trim.RecordError):
        trim.plate_line([d(0.0, 0.001, 1.2, 0), d(0.0, 0.002, 0, 1.2), d(0.0, 0.0, 1.2, 0)], 1.2)
    with pytest.raises(trim.RecordError):
        trim.plate_line([d(-0.04, 0.036, 1.2, 0), d(0.04, -0.036, 0, 1.2), d(0.0, 0.0, 1.2, 0)], 1.2)


@pytest.mark.parametrize("below", [True, False])
def test_plate_gain_from_the_first_two_decisions_either_way(below):
    # plates at 0.9 of the bottom step plus a 0.2 mV pedestal; the flip 5 mV below or above zero, so
    # the bisection's second decision is 20 mV below or above its first
    d = trim.Decision
    flip = -0.005 if below else 0.005

    def dec(v):
        return d(v, 0.9 * v + 0.0002, *((1.2, 0) if v < flip else (0, 1.2)))

    decs = [dec(v) for v in (0.0, -0.02 if below else 0.02, flip - 1e-6, flip + 1e-6)]
    g, ped = trim.plate_line(decs, 1.2)
    assert g == pytest.approx(0.9, abs=1e-9)
    assert ped == pytest.approx(0.0002, abs=1e-9)
