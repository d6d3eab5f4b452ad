"""Tests of the array weights and k arithmetic of model/afe_params.py, without ngspice."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import afe_params  # noqa: E402

PORTS = ("TSHP TSHN TMP TMN " + " ".join("BSHP%d" % i for i in range(8)) + " "
         + " ".join("BSHN%d" % i for i in range(8)) + " BMP0 BMP1 BMP2 BMP3 BMN0 BMN1 BMN2 BMN3 VSS")


def netlist(extra=(), drop=None):
    lines = [".subckt sar_cdac " + PORTS]
    n = 0
    for top, bots, counts in (("TSHP", afe_params.SH_P, afe_params.NOMINAL_SH),
                              ("TSHN", afe_params.SH_N, afe_params.NOMINAL_SH),
                              ("TMP", afe_params.M_P, afe_params.NOMINAL_M),
                              ("TMN", afe_params.M_N, afe_params.NOMINAL_M)):
        for bot, c in zip(bots, counts):
            for _ in range(c - (1 if bot == drop else 0)):
                lines.append("X%d %s %s cap_cmim l=3.2u w=3.2u" % (n, top, bot))
                n += 1
    lines += list(extra)
    lines.append(".ends sar_cdac")
    return "\n".join(lines) + "\n"


def test_nominal_weights_and_unit():
    w, cu, _ = afe_params.weights(netlist(), 1.0, seed=None)
    assert cu == pytest.approx(15.872e-15, rel=1e-4)
    assert w["w_shp_0"] == pytest.approx(4.0)
    assert w["w_shn_1"] == pytest.approx(2.0)
    assert w["w_mp_3"] == pytest.approx(1.0)


def test_coupling_to_own_top_adds_to_the_weight():
    cu = 15.872e-15
    w, _, par = afe_params.weights(netlist(["Cw0 BSHP0 TSHP %.6g" % (0.1 * cu), "Cw1 BSHP1 VSS 5f"]),
                                   1.0, seed=None)
    assert w["w_shp_0"] == pytest.approx(4.1, abs=1e-3)
    assert w["w_shp_1"] == pytest.approx(2.0, abs=1e-9)
    assert par["BSHP1"] == pytest.approx(5e-15)


def test_draw_is_fixed_and_about_a_third_of_a_percent():
    a = afe_params.weights(netlist(), 1.0)[0]
    b = afe_params.weights(netlist(), 1.0)[0]
    assert a == b
    spread = [a["w_shp_%d" % i] / n - 1 for i, n in enumerate(afe_params.NOMINAL_SH)]
    assert 0.0 < max(abs(s) for s in spread) < 0.02


def test_missing_unit_fails():
    with pytest.raises(RuntimeError):
        afe_params.weights(netlist(drop="BSHN2"), 1.0)


def test_garbled_value_fails():
    with pytest.raises(RuntimeError):
        afe_params.weights(netlist(["Cw0 BSHP0 TSHP 1.2q"]), 1.0)


CU = 15.872e-15
PLATES = (0.9, 0.85, 1.02)                  # a_sh, a_m, k
C_SH = 16 * CU / 0.9                        # the plates' whole capacitances that PLATES give
C_M = 256 * CU / 0.85


def test_main_bottom_onto_sh_plate_raises_its_weight():
    """40 aF from C6's bottom onto TSHP moves TSHP by 40 aF / C_SH a volt: C_M / (k C_SH) 40 aF on TMP."""
    want = 2.0 + C_M / (1.02 * C_SH) * 40e-18 / CU
    for entry in ("Cx BMP1 TSHP 40a", "Cx TSHP BMP1 0.04f"):
        w = afe_params.weights(netlist([entry]), 1.0, seed=None, plates=PLATES)[0]
        assert w["w_mp_1"] == pytest.approx(want, rel=1e-9)
        assert w["w_mp_1"] - 2.0 == pytest.approx(0.0418574, rel=1e-4)
        assert w["w_mp_0"] == pytest.approx(4.0, rel=1e-12)
        assert w["w_mn_1"] == pytest.approx(2.0, rel=1e-12)


def test_n_side_mirrors_and_other_side_lowers():
    w = afe_params.weights(netlist(["Cx BMN1 TSHN 40a"]), 1.0, seed=None, plates=PLATES)[0]
    assert w["w_mn_1"] - 2.0 == pytest.approx(0.0418574, rel=1e-4)
    w = afe_params.weights(netlist(["Cx BMP1 TSHN 40a"]), 1.0, seed=None, plates=PLATES)[0]
    assert w["w_mp_1"] - 2.0 == pytest.approx(-0.0418574, rel=1e-4)


def test_plate_term_raises_every_main_weight_in_proportion():
    """1.3 fF from TMP to TSHP: a Main step's own move of TMP, times 1.3 fF / C_SH, over k."""
    w = afe_params.weights(netlist(["Cx TMP TSHP 1.3f"]), 1.0, seed=None, plates=PLATES)[0]
    rise = 1.3e-15 / (1.02 * C_SH)
    assert rise == pytest.approx(0.0045168, rel=1e-4)
    for j, n in enumerate(afe_params.NOMINAL_M):
        assert w["w_mp_%d" % j] == pytest.approx(n * (1 + rise), rel=1e-9)
        assert w["w_mn_%d" % j] == pytest.approx(n, rel=1e-12)
    # the S/H steps move TMP through it too, k 1.3 fF / C_M
    assert w["w_shp_0"] == pytest.approx(4 * (1 + 1.02 * 1.3e-15 / C_M), rel=1e-9)


def test_sh_bottom_onto_main_plate_raises_its_weight():
    w = afe_params.weights(netlist(["Cx BSHP4 TMP 20a"]), 1.0, seed=None, plates=PLATES)[0]
    assert w["w_shp_4"] - 4.0 == pytest.approx(1.02 * C_SH / C_M * 20e-18 / CU, rel=1e-9)
    assert w["w_shp_4"] - 4.0 == pytest.approx(1.02 * 0.85 * 20e-18 / (16 * 0.9 * CU), rel=1e-9)


def test_cross_part_is_normalised_with_the_draw():
    """With the draw the weights are over the plain C8 and Ca4; the cross part scales the same way."""
    plain = afe_params.weights(netlist(), 1.0)[0]
    cross = afe_params.weights(netlist(["Cx BMP1 TSHP 40a"]), 1.0, plates=PLATES)[0]
    assert cross["w_mp_1"] - plain["w_mp_1"] == pytest.approx(0.0418574, rel=1e-4)
    assert cross["w_mp_0"] == pytest.approx(plain["w_mp_0"], rel=1e-12)


def test_bad_plates_fail():
    for bad in ((0.9, 0.85), (0.9, 0.85, 1.0, 2.0), (0.9, 0.0, 1.0), (-0.9, 0.85, 1.0),
                (0.9, 0.85, float("nan")), (0.9, "x", 1.0)):
        with pytest.raises(RuntimeError):
            afe_params.weights(netlist(["Cx BMP1 TSHP 40a"]), 1.0, seed=None, plates=bad)
    with pytest.raises(RuntimeError):
        afe_params.weights(netlist(["Cx BMP1 TSHP 4o0a"]), 1.0, seed=None, plates=PLATES)


def test_plates_record():
    rec = afe_params.plates_from_record("ASHREC 0.908 0.8647 0.00024 0.0118\n")
    assert rec == (0.908, 0.8647, 0.00024, 0.0118)
    for bad in ("", "ASHREC 0.908 0.8647\n", "ASHREC 0.908 0.8647 0.00024 0.0118\n" * 2,
                "ASHREC 0.908 0.8647 0.00024 O.0118\n", "ASHREC 0.908 1.8647 0.00024 0.0118\n",
                "ASHREC 0.908 0.8647 0.00024 0.3\n"):
        with pytest.raises(RuntimeError):
            afe_params.plates_from_record(bad)


def test_weight_errors_known_answer():
    """k 1.02, a_m / a_sh 0.85 / 0.9: e = 1.02 x 0.85 / 0.9 - 1 = -3.667 %; C6 with 40 aF onto TSHP
    gains 0.0418574 / 2 of a unit: e_d7 = 1.02 x 0.85 x 1.0209287 / 0.9 - 1 = -1.651 %."""
    p = {"a_sh": 0.9, "a_m": 0.85}
    p.update({"k_d%d" % n: 1.02 for n in range(6, 11)})
    own = afe_params.weights(netlist(), 1.0, seed=None)[0]
    both = ["Cx BMP1 TSHP 40a", "Cx BMN1 TSHN 40a"]
    cross = afe_params.weights(netlist(both), 1.0, seed=None, plates=PLATES)[0]
    e = afe_params.weight_errors(p, own, cross)
    for n in range(6, 11):
        assert e["e_d%d_plain_pct" % n] == pytest.approx(-3.6667, abs=1e-3)
    assert e["e_d7_pct"] == pytest.approx(-1.6505, abs=1e-3)
    assert e["e_d6_pct"] == pytest.approx(-3.6667, abs=1e-3)
    # the whole range carries C6's 4 of 15 LSB
    assert e["e_d10_pct"] == pytest.approx(((1.02 * 0.85 / 0.9) * (1 + 4 / 15 * 0.0209287) - 1) * 100, abs=1e-6)


def k_record(k, offset=0.3e-3, steps=afe_params.K_STEPS, bracket=(0.75, 1.5), vdd=1.2):
    """KDEC lines of a comparator that decides 1 when ssh + k * vm_plate + offset < 0."""
    lines = []
    for step in range(6, 11):
        for sgn in (1, -1):
            ssh = sgn * 8.5e-3
            ends = sorted(-sgn * 9e-3 * 32 / b for b in bracket)
            lo, hi = ends
            for _ in range(steps):
                vm = (lo + hi) / 2
                plate = vm * 8 / 256
                dec = ssh + k * plate + offset < 0
                lines.append("KDEC %d %d %.9g %.9g %.9g %.9g %.3f %.3f"
                             % (step, sgn, vm, ssh, 0.45 + plate / 2, 0.45 - plate / 2,
                                vdd if dec else 0.0, 0.0 if dec else vdd))
                if dec:
                    lo = vm
                else:
                    hi = vm
    return "\n".join(lines + ["KDONE"]) + "\n"


def test_k_from_a_known_comparator():
    for k in (0.95, 1.25):
        ks = afe_params.k_from_record(k_record(k), 1.2)
        for step in range(6, 11):
            assert ks["k_d%d" % step] == pytest.approx(k, rel=0.006)


def test_k_outside_the_bracket_fails():
    with pytest.raises(RuntimeError):
        afe_params.k_from_record(k_record(2.0), 1.2)


def test_truncated_or_undecided_record_fails():
    text = k_record(1.0)
    with pytest.raises(RuntimeError):
        afe_params.k_from_record(text.replace("KDONE\n", ""), 1.2)
    with pytest.raises(RuntimeError):
        afe_params.k_from_record("\n".join(text.splitlines()[1:]), 1.2)
    with pytest.raises(RuntimeError):
        afe_params.k_from_record(text.replace(" 1.200 0.000", " 0.600 0.600", 1), 1.2)


def test_coarse_trim_passes_its_steps_and_leaves_the_search_alone(monkeypatch):
    seen = {}

    def fake_search(header, netlist, work, vdd, temp, vmo=0.0, steps=None):
        seen["steps"] = steps
        return "result"

    monkeypatch.setattr(afe_params.trim, "search", fake_search)
    assert afe_params.coarse_trim("h", "n", "w", 1.2, 27.0) == "result"
    assert seen["steps"] == afe_params.trim.Steps(wide=6, narrow=4, held=5, resolved_mv=1.3)
    assert afe_params.trim.PRODUCTION == afe_params.trim.Steps(wide=13, narrow=8, held=8, resolved_mv=0.01)
