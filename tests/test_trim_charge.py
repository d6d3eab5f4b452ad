"""Tests of the trim-charge bench's record parsing and worst pick (benches/trim_charge.py), without ngspice."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import trim_charge  # noqa: E402

CASES = os.path.join(HERE, "cases")


def record():
    with open(os.path.join(CASES, "trim_charge_record.txt")) as fh:
        return fh.read()


def test_known_record():
    # code 0: 1.5 - 0.25 = 1.25 fJ; code 15: 4.3 fJ (+3.05); code 31: 3.5 fJ (+2.25)
    f = trim_charge.figures(trim_charge.parse(record()))
    assert f["e_trim_pos_fj"] == pytest.approx(3.05, abs=1e-9)
    assert f["e_trim_neg_fj"] == pytest.approx(2.25, abs=1e-9)
    assert f["worst_fj"] == pytest.approx(3.05, abs=1e-9)
    assert f["trim_charge_fj"] == pytest.approx(3.05, abs=1e-9)
    assert f["e_code0_fj"] == pytest.approx(1.25, abs=1e-9)
    # plates 18.00 mV apart over 15 steps on the larger side
    assert f["trim_step_mv"] == pytest.approx(1.2, abs=1e-9)


def test_signs_swapped_give_the_other_worst():
    text = record().replace("TRIMCHG 15 4.5 -0.20", "TRIMCHG 15 3.75 -0.25").replace(
        "TRIMCHG 31 3.75 -0.25", "TRIMCHG 31 4.5 -0.20")
    f = trim_charge.figures(trim_charge.parse(text))
    assert f["e_trim_pos_fj"] == pytest.approx(2.25) and f["e_trim_neg_fj"] == pytest.approx(3.05)
    assert f["worst_fj"] == pytest.approx(3.05) and f["trim_charge_fj"] == pytest.approx(3.05)


@pytest.mark.parametrize("pos, neg, w, mag", [(3.0, 1.0, 3.0, 3.0), (1.0, 3.0, 3.0, 3.0),
                                              (-4.0, 1.0, 1.0, 4.0), (1.0, -4.0, 1.0, 4.0),
                                              (-2.0, -1.0, -1.0, 2.0), (-1.0, -2.0, -1.0, 2.0)])
def test_worst_in_both_orders(pos, neg, w, mag):
    assert trim_charge.worst(pos, neg) == (w, mag)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("TRIMCHG 31 3.75 -0.25 18.0100\n", ""),          # a code missing
    lambda t: t.replace("TRIMCHGDONE\n", ""),                            # truncated
    lambda t: t.replace("4.5 -0.20", "4.5 nan"),                         # not finite
    lambda t: t.replace("4.5 -0.20", "4.5 -0.2O"),                       # garbled number
    lambda t: t.replace("TRIMCHG 15 4.5 -0.20 -17.9900", "TRIMCHG 15 4.5 -0.20"),   # short line
    lambda t: t.replace("TRIMCHG 31", "TRIMCHG 15"),                     # a code twice
    lambda t: t.replace("TRIMCHG 31", "TRIMCHG 30"),                     # a code not run
    lambda t: t + "TRIMCHG 0 1 1 1\n",                                   # after the end
    lambda t: "",
])
def test_bad_records_fail(edit):
    with pytest.raises(trim_charge.RecordError):
        trim_charge.parse(edit(record()))


def test_missing_files_fail(tmp_path):
    with pytest.raises(RuntimeError):
        trim_charge.extra_energy_fj(str(tmp_path / "nokit_header.spice"), str(tmp_path / "cells.spice"),
                                    str(tmp_path), 1.2, 27.0, 0.9, 0.45, 0.0)
    (tmp_path / "h.spice").write_text("* nokit\n")
    (tmp_path / "cells.spice").write_text(".subckt sar_comp A B\n.ends sar_comp\n")
    with pytest.raises(RuntimeError, match="lacks"):
        trim_charge.extra_energy_fj(str(tmp_path / "h.spice"), str(tmp_path / "cells.spice"),
                                    str(tmp_path), 1.2, 27.0, 0.9, 0.45, 0.0)


def test_deck_runs_the_three_codes_from_the_kit_files():
    d = trim_charge.deck("/h.spice", "/n.spice", 1.2, 27.0, 0.9, 0.45, 0.0)
    assert ".include /h.spice\n.include /n.spice\n" in d
    assert d.count("\nreset\n") == 3 and "echo TRIMCHG 31 " in d and "echo TRIMCHGDONE" in d
    assert " TRIMH" not in d and "T0 0 VCM VREFN VDD 0 sar_comp" in d
