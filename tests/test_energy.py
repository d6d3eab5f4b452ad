"""Tests of model/energy.py, the switching-energy calculator."""
import csv
import importlib.util
import math
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("model_energy", ROOT / "model" / "energy.py")
E = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = E
_spec.loader.exec_module(E)

KNOWN = ROOT / "tests" / "cases" / "energy_known.csv"
TOL = 1e-9          # Cu*Vref^2, on exact hand-derived answers


def known_answers():
    rows = []
    with open(KNOWN, newline="") as f:
        for line in csv.reader(r for r in f if r.strip() and not r.startswith("#")):
            code, step, source, value = line[:4]
            rows.append((int(code), step, source, float(Fraction(value))))
    assert len(rows) >= 20, "known-answer case file is short"
    return rows


def energy_of(walk, step, source):
    if step == "total":
        return walk.sum(source)
    return walk.step(step).get(source, 0.0)


# ---- cited figures ------------------------------------------------------------------------
def test_equation_18_evaluates_to_the_printed_6_10():
    assert E.paper_eq18() == Fraction(3127, 512)            # 6.1074, printed ~6.10
    assert abs(float(E.paper_eq18()) - E.PAPER_EQ18_PRINTED) < 0.01
    assert E.paper_eq18_terms() == (Fraction(99, 32), Fraction(1543, 512))


def test_equation_19_evaluates_to_the_printed_0_99():
    assert E.paper_eq19() == 1 - Fraction(1, 2 ** 7)
    assert abs(float(E.paper_eq19()) - E.PAPER_EQ19_PRINTED) < 0.005


def test_conventional_walk_averages_the_published_1363_3():
    assert E.conventional_average() == pytest.approx(E.PAPER_CONVENTIONAL, abs=0.05)
    # one array alone is half: a factor of 2 in the array or in the sides cannot pass
    assert E.conventional_average(differential=False) == pytest.approx(1363.3334 / 2, abs=0.01)


# ---- the capacitor table -------------------------------------------------------------------
def test_table_has_544_units_from_equations_1_to_4():
    assert E.check_table() == 544
    assert sum(u for _, u in E.SH_TABLE) == 16 and sum(u for _, u in E.MAIN_TABLE) == 256
    assert (E.SH_TABLE, E.MAIN_TABLE) == E.expected_table()


@pytest.mark.parametrize("index", range(len(E.SH_TABLE) + len(E.MAIN_TABLE)))
def test_a_capacitor_doubled_is_refused_and_would_move_the_figure(index):
    table = list(E.SH_TABLE) + list(E.MAIN_TABLE)
    name, units = table[index]
    table[index] = (name, 2 * units)
    sh, main = tuple(table[:len(E.SH_TABLE)]), tuple(table[len(E.SH_TABLE):])
    with pytest.raises(ValueError):
        E.check_table(sh, main)
    with pytest.raises(ValueError):
        E.walk_dca(700, sh=sh, main=main)
    # unchecked, the walk either misconverts or leaves the known answer
    try:
        results = [E._walk(c, 1.0, 0.0, 0.0, E.switching_table, sh, main)
                   for c in (0, 700, 991, 1023)]
    except E.WalkError:
        return
    want = {c: (r.sum("VREFP"), r.sum("VCM")) for c, r in
            zip((0, 700, 991, 1023), (E.walk_dca(c, 1.0) for c in (0, 700, 991, 1023)))}
    assert any(abs(r.sum("VREFP") - want[r.code][0]) > 1e3 * TOL or
               abs(r.sum("VCM") - want[r.code][1]) > 1e3 * TOL for r in results), name


@pytest.mark.parametrize("sh, main", [
    (E.SH_TABLE[:-1], E.MAIN_TABLE),                                       # C4 missing
    (E.SH_TABLE, E.MAIN_TABLE[:-1]),                                       # CC missing
    (E.SH_TABLE, E.MAIN_TABLE[:-1] + (("CC", 248.0),)),                    # not whole units
    (E.SH_TABLE, E.MAIN_TABLE[:-1] + (("CC", "248"),)),                    # garbled
    (E.SH_TABLE, E.MAIN_TABLE + (("C9", 1),)),                             # extra cap
    (E.SH_TABLE[4:] + E.SH_TABLE[:4], E.MAIN_TABLE),                       # MaSB/MiSB swapped
])
def test_a_wrong_table_fails(sh, main):
    with pytest.raises(ValueError):
        E.check_table(sh, main)


# ---- the walk: known answers -------------------------------------------------------------
@pytest.mark.parametrize("vref", [1.0, 0.9])
def test_walk_matches_hand_derived_answers(vref):
    walks = {}
    for code, step, source, value in known_answers():
        w = walks.setdefault(code, E.walk_dca(code, vref))
        assert energy_of(w, step, source) == pytest.approx(value, abs=TOL), (code, step, source)


def test_every_code_converts_to_itself_and_reset_costs_c5():
    for code in range(E.CODES):
        w = E.walk_dca(code)                                  # raises WalkError on a wrong code
        assert w.step("D1")["VREFP"] == pytest.approx(2.0, abs=TOL)
        assert w.step("reset")["VREFP"] == pytest.approx(4 - 2 / 256, abs=TOL)


def test_walk_gives_the_s_h_sums_of_equation_18_exactly():
    s = E.summarise()
    coarse, _ = E.paper_eq18_terms()
    walk_coarse = sum(s[f"step_D{j}_vrefp"] for j in range(1, 5))
    assert walk_coarse == pytest.approx(float(coarse), abs=TOL)
    # the figures the module states (regression of the printed mean, in Cu*Vref^2)
    assert s["total"] == pytest.approx(10.390625, abs=1e-6)
    assert s["vrefp_reset"] == pytest.approx(3.9921875, abs=1e-6)


def test_pj_known_answer_and_factor_of_two_in_cu():
    cu, vref = 15.9e-15, 0.9
    want = (10.19921875 + 0.4052734375) * cu * vref ** 2 * 1e12           # code 700, by hand
    got = E.analytic_pj(cu, vref, [700])["e_analytic_pj"]
    assert got == pytest.approx(want, rel=1e-9)
    doubled = E.analytic_pj(2 * cu, vref, [700])["e_analytic_pj"]
    assert doubled != pytest.approx(want, rel=1e-3)                        # out of tolerance
    assert doubled == pytest.approx(2 * want, rel=1e-9)


def test_parasitic_shrinks_the_step_as_its_equation():
    p = 0.1
    w = E.walk_dca(1023, 1.0, parasitic=p)
    # D1: plate +Vref/4/(1+p) under 8 Cu moved by Vref/2: 8 (1/2 - 1/(4(1+p)))
    assert w.step("D1")["VREFP"] == pytest.approx(4 - 2 / (1 + p), abs=TOL)


# ---- swapped references -------------------------------------------------------------------
def _swapped_table(j, d):
    swap = {"VREFP": "VREFN", "VREFN": "VREFP"}
    return [(side, cap, swap.get(src, src)) for side, cap, src in E.switching_table(j, d)]


def test_swapped_references_fail():
    with pytest.raises(ValueError):
        E.walk_dca(700, vrefp=0.0, vrefn=0.9)                 # VREFP and VREFN exchanged
    with pytest.raises(ValueError):
        E.analytic_pj(15.9e-15, -0.9)
    with pytest.raises(E.WalkError):
        for code in E.STATIC_CODES:
            E.walk_dca(code, table=_swapped_table)


def test_sink_counted_negative_and_apart():
    w = E.walk_dca(991, 1.0)
    assert w.sum("VCM", ("switch",), sign=-1) == pytest.approx(-7 / 32, abs=TOL)
    assert w.sum("VCM", ("switch",), sign=+1) == pytest.approx(255 / 1024, abs=TOL)
    assert w.sum("VCM") == pytest.approx(255 / 1024 - 7 / 32, abs=TOL)


@pytest.mark.parametrize("values", [(2.0, -1.0), (-1.0, 2.0)])
def test_delivered_and_sunk_split_in_either_order(values):
    c = E.Conversion(0, [("switch", "a", {"VCM": values[0]}), ("switch", "b", {"VCM": values[1]})])
    assert c.sum("VCM", sign=+1) == 2.0
    assert c.sum("VCM", sign=-1) == -1.0
    assert c.sum("VCM") == 1.0


def test_mean_over_codes_in_either_order():
    a = E.summarise([700, 1023], 1.0)
    b = E.summarise([1023, 700], 1.0)
    want = (10.19921875 + 0.4052734375 + 9.560546875 + 255 / 1024) / 2
    assert a["total"] == pytest.approx(want, abs=TOL)
    assert b["total"] == pytest.approx(want, abs=TOL)


# ---- missing or garbled input -------------------------------------------------------------
@pytest.mark.parametrize("code", [1024, -1, 3.5, "12", None, True])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        E.walk_dca(code)
    with pytest.raises(ValueError):
        E.analytic_pj(15.9e-15, 0.9, [2, code])


@pytest.mark.parametrize("cu", ["15.9f", None, float("nan"), 0.0, -15.9e-15, 1.0, True])
def test_bad_unit_capacitor_fails(cu):
    with pytest.raises(ValueError):
        E.analytic_pj(cu, 0.9)


@pytest.mark.parametrize("vrefp, vrefn", [(-0.9, 0.0), (0.9, 0.9), (0.9, 1.0), ("0.9", 0.0),
                                          (float("inf"), 0.0), (None, 0.0)])
def test_bad_reference_fails(vrefp, vrefn):
    with pytest.raises(ValueError):
        E.walk_dca(511, vrefp, vrefn)


def test_no_codes_fails():
    with pytest.raises(ValueError):
        E.analytic_pj(15.9e-15, 0.9, [])


def test_bad_parasitic_fails():
    with pytest.raises(ValueError):
        E.walk_dca(511, parasitic=-0.1)


@pytest.mark.parametrize("argv", [["--codes", "12a"], ["--codes", "1024"], ["--vref", "-0.9"],
                                  ["--cu", "0"], ["--codes", "2,", "x"]])
def test_cli_refuses_garbled_input(argv, capsys):
    assert E.main(argv) != 0
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--cu", "abc"], ["--codes"], ["--vref"]])
def test_cli_refuses_unparsable_arguments(argv):
    with pytest.raises(SystemExit) as exc:
        E.main(argv)
    assert exc.value.code != 0


def test_cli_prints_name_equals_number(capsys):
    assert E.main([]) == 0
    out = capsys.readouterr().out
    lines = [l for l in out.splitlines() if l and not l.startswith("#")]
    figures = {}
    for line in lines:
        name, _, rest = line.partition(" = ")
        figures[name] = float(rest.split()[0])
    assert figures["units"] == 544
    assert figures["paper_eq18_cuv2"] == pytest.approx(6.107422, abs=1e-6)
    assert figures["paper_eq19_cuv2"] == pytest.approx(0.992188, abs=1e-6)
    assert figures["e_analytic_pj"] == pytest.approx(
        E.summarise(E.STATIC_CODES)["total"] * 15.9e-15 * 0.81 * 1e12, rel=1e-5)
    assert not any(math.isnan(v) for v in figures.values())


def test_trim_energy_known_answer_and_factor_of_two():
    # 15 units of 0.34 fF a plate: 2 * 15 * 0.34 fF * 0.45 V * 0.45 V = 2.0655 fJ
    assert E.trim_fj(15, 0.34e-15) == pytest.approx(2.0655, rel=1e-9)
    assert E.trim_fj(15, 0.68e-15) == pytest.approx(2 * 2.0655, rel=1e-9)
    # the old trim on the Main plates: 5.4 fF units cost 2.19 fJ a step
    assert E.trim_fj(1, 5.4e-15) == pytest.approx(2.187, rel=1e-3)


def test_trim_energy_sign_moves_no_charge_and_code_0_costs_nothing():
    assert E.trim_fj(31, 0.34e-15) == E.trim_fj(15, 0.34e-15)
    assert E.trim_fj(16, 0.34e-15) == 0.0
    assert E.trim_fj(0, 0.34e-15) == 0.0
    assert E.trim_fj(3, 0.34e-15) < E.trim_fj(12, 0.34e-15)


def test_trim_energy_follows_the_reference_gap_not_vrefn_alone():
    # VREFN raised by 0.1 V: the step is 0.35 V at 0.45 V
    assert E.trim_fj(15, 0.34e-15, vcm=0.45, vrefn=0.1) == pytest.approx(2 * 15 * 0.34 * 0.35 * 0.45, rel=1e-9)


@pytest.mark.parametrize("code, ct, vcm, vrefn", [
    (32, 0.34e-15, 0.45, 0.0), (-1, 0.34e-15, 0.45, 0.0), (1.5, 0.34e-15, 0.45, 0.0), (True, 0.34e-15, 0.45, 0.0),
    ("15", 0.34e-15, 0.45, 0.0), (15, 0.0, 0.45, 0.0), (15, float("nan"), 0.45, 0.0), (15, 1e-12, 0.45, 0.0),
    (15, 0.34e-15, 0.0, 0.45), (15, 0.34e-15, float("inf"), 0.0), (15, 0.34e-15, None, 0.0)])
def test_trim_energy_refuses_bad_input(code, ct, vcm, vrefn):
    with pytest.raises(ValueError):
        E.trim_fj(code, ct, vcm, vrefn)
