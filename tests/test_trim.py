"""Tests of the trim search's record parsing and code choice (model/trim.py), without ngspice."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import trim  # noqa: E402

# The trim_record_*.txt cases come from tests/cases/trim_make_records.py, a comparator with a known
# offset and trim step run through the same search as the ngspice script.
CASES = os.path.join(HERE, "cases")
ATTEN = 0.977   # S/H bottoms to plates in the cases (tests/cases/trim_make_records.py)


def record(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def result(text, vdd, temp):
    meas, held = trim.parse_record(text)
    return trim.evaluate(meas, held, vdd, temp)


def test_positive_offset_at_typical():
    r = result(record("trim_record_pos.txt"), 1.2, 27.0)
    # +3.52 mV, 1.10 mV a step downwards with TRIM4 = 1: magnitude 3 leaves +0.22 mV
    assert r.code == 16 + 3
    assert r.offset_before_mv == pytest.approx(3.52, abs=0.05)
    assert r.offset_mv == pytest.approx(0.22, abs=0.05)
    assert r.offset_before_27_mv == r.offset_before_mv


def test_negative_offset_held_code_at_corner():
    r = result(record("trim_record_neg_corner.txt"), 1.14, 0.0)
    # -5.03 mV at 27 C: TRIM4 = 0, magnitude 5 (+0.47 mV) beats 4 (-0.63 mV)
    assert r.code == 5
    assert r.offset_27_mv == pytest.approx(0.47, abs=0.05)
    assert r.offset_before_27_mv == pytest.approx(-5.03, abs=0.05)
    # the held code at the corner: -5.43 + 5 * 0.90
    assert r.offset_before_mv == pytest.approx(-5.43, abs=0.05)
    assert r.offset_mv == pytest.approx(-0.93, abs=0.05)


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
    for name, vdd, temp in (("trim_record_pos.txt", 1.2, 27.0),
                            ("trim_record_neg_corner.txt", 1.14, 0.0)):
        r = result(record(name), vdd, temp)
        # 80 mV / 2^13 at the bottom plates, times 0.977: 0.0095 mV; the narrower ranges finer
        assert 0.005 < r.bracket_mv <= trim.PRODUCTION.resolved_mv


def _scale_last_offset(text, factor):
    """The record with the corner's held-code bisection scaled about its flip point (-0.93 mV).

    Both the bottom step and the plate difference are scaled, since a trimmed code is read at the bottoms."""
    lines = text.splitlines()
    a = max(k for k, l in enumerate(lines) if l.startswith("TRIMMEAS offset"))
    for k in range(a, len(lines)):
        if lines[k].startswith("TRIMDEC"):
            tok = lines[k].split()
            tok[4] = "%.9g" % (-0.93e-3 + (float(tok[4]) + 0.93e-3) * factor)
            tok[3] = "%.9g" % (-0.93e-3 / ATTEN + (float(tok[3]) + 0.93e-3 / ATTEN) * factor)
            lines[k] = " ".join(tok)
    return "\n".join(lines) + "\n"


def test_bracket_is_the_widest_reported():
    text = record("trim_record_neg_corner.txt")
    base = result(text, 1.14, 0.0)
    held = trim.parse_record(text)[0][-1]
    held_bracket = trim.offset_and_bracket(held.decisions, 1.14)[1]
    # 32 mV / 2^12 * 0.977 for the held code; 80 mV / 2^13 * 0.977 for code 0, the widest
    assert held_bracket == pytest.approx(0.00763, abs=2e-5)
    assert base.bracket_mv == pytest.approx(0.00954, abs=2e-5)
    # the held code's bisection 1.3 times coarser: now it is the widest, and still resolved
    wide = result(_scale_last_offset(text, 1.3), 1.14, 0.0)
    assert wide.bracket_mv == pytest.approx(1.3 * held_bracket, abs=2e-5)
    # 0.5 times: the widest is code 0's again, unchanged
    narrow = result(_scale_last_offset(text, 0.5), 1.14, 0.0)
    assert narrow.bracket_mv == pytest.approx(base.bracket_mv, abs=1e-6)
    assert narrow.offset_mv == pytest.approx(base.offset_mv, abs=0.01)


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
    text = record("trim_record_pos.txt")
    cut = text[: text.index("TRIMHOLD")]
    with pytest.raises(trim.RecordError):
        trim.parse_record(cut)


def test_record_cut_inside_a_decision_fails():
    text = record("trim_record_neg_corner.txt")
    lines = text.splitlines()
    i = max(k for k, l in enumerate(lines) if l.startswith("TRIMDEC"))
    cut = "\n".join(lines[:i] + [lines[i][: len(lines[i]) // 2]]) + "\n"
    with pytest.raises(trim.RecordError):
        trim.parse_record(cut)


def test_output_without_record_fails():
    # ngspice ran but printed no decision record at all
    text = "\n".join(l for l in record("trim_record_pos.txt").splitlines()
                     if not l.startswith("TRIM"))
    with pytest.raises(trim.RecordError):
        trim.parse_record(text)


def test_missing_measurement_fails():
    # the record of the second trimmed candidate is missing: the search cannot be rebuilt
    lines = record("trim_record_pos.txt").splitlines()
    starts = [k for k, l in enumerate(lines) if l.startswith("TRIMMEAS offset")]
    a = starts[-1]
    b = next(k for k in range(a, len(lines)) if lines[k] == "TRIMEND")
    meas, held = trim.parse_record("\n".join(lines[:a] + lines[b + 1:]))
    with pytest.raises(trim.RecordError):
        trim.evaluate(meas, held, 1.2, 27.0)


def test_unknown_record_line_fails():
    text = record("trim_record_pos.txt").replace("TRIMEND", "TRIMEDN", 1)
    with pytest.raises(trim.RecordError):
        trim.parse_record(text)


def test_missing_done_fails():
    text = record("trim_record_pos.txt").replace("TRIMDONE", "")
    with pytest.raises(trim.RecordError):
        trim.parse_record(text)


def test_garbled_number_fails():
    lines = record("trim_record_pos.txt").splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("TRIMDEC"))
    lines[i] = lines[i].rsplit(" ", 1)[0] + " 1.2x"
    with pytest.raises(trim.RecordError):
        trim.parse_record("\n".join(lines))


def test_missing_field_fails():
    lines = record("trim_record_pos.txt").splitlines()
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
    text = record("trim_record_pos.txt").replace("TRIMHOLD 19", "TRIMHOLD 20")
    meas, held = trim.parse_record(text)
    with pytest.raises(trim.RecordError):
        trim.evaluate(meas, held, 1.2, 27.0)


def test_corner_record_read_as_typical_fails():
    # a record with a corner phase has more measurements than a typical-corner search
    meas, held = trim.parse_record(record("trim_record_neg_corner.txt"))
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
    coarse = trim.Steps(wide=6, narrow=4, held=5, resolved_mv=1.3)
    fine = trim.control_script(1.14, 27.0)
    rough = trim.control_script(1.14, 27.0, steps=coarse)
    assert fine.count("let g0 = gl\n") == 2 and fine.count("let ofs = of0 + g0 *") == 3
    assert fine.count("while j lt 13\n") == 2 and fine.count("while j lt 11\n") == 2
    assert fine.count("while j lt 12\n") == 1
    assert rough.count("while j lt 6\n") == 2 and rough.count("while j lt 4\n") == 2
    assert rough.count("while j lt 5\n") == 1
    d = trim.Decision
    wide = [d(0, 0.0010, 1.2, 0), d(0, 0.0020, 0, 1.2)]      # a 1 mV bracket
    assert trim.offset_and_bracket(wide, 1.2, coarse.resolved_mv) == pytest.approx((1.5, 1.0))
    with pytest.raises(trim.RecordError):
        trim.offset_and_bracket(wide, 1.2)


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
