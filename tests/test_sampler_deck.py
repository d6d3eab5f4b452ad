"""The sampler's conductance deck: the input stair under each read and the boost filled before it."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import afe_params  # noqa: E402


def _si(tok):
    return float(tok[:-1]) * 1e-9 if tok.endswith("n") else float(tok)


def _pwl(deck, name):
    line = next(ln for ln in deck.splitlines() if ln.startswith(name + " "))
    toks = re.search(r"pwl\((.*)\)", line).group(1).replace("{vdd}", "1.2").split()
    pts = [(_si(toks[i]), float(toks[i + 1])) for i in range(0, len(toks), 2)]
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:])), "time not rising in " + name
    return pts


def _at(pts, t):
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    if t > pts[-1][0]:
        return pts[-1][1]
    raise ValueError("time %g outside the source" % t)


def _reads(deck):
    m = re.search(r"let tk = (\S+) \+ k\*(\S+)", deck)
    return [float(m.group(1)) + k * float(m.group(2)) for k in range(afe_params.NT)]


def test_each_read_sits_on_its_grid_point():
    deck = afe_params.dc_deck("h.lib", "n.spice")
    vin = _pwl(deck, "VV")
    for k, t in enumerate(_reads(deck)):
        assert _at(vin, t) == pytest.approx(k * afe_params.GRID, abs=1e-9)
        assert _at(vin, t - 5e-9) == pytest.approx(k * afe_params.GRID, abs=1e-9)


def test_the_grid_reaches_full_scale_and_not_beyond():
    deck = afe_params.dc_deck("h.lib", "n.spice")
    vin = _pwl(deck, "VV")
    assert max(v for _, v in vin) == pytest.approx(0.9, abs=1e-9)
    assert _at(vin, _reads(deck)[-1]) == pytest.approx(0.9, abs=1e-9)


def test_hold_fills_the_boost_before_track_and_track_before_the_first_read():
    deck = afe_params.dc_deck("h.lib", "n.spice")
    smp = _pwl(deck, "VSM")
    first = _reads(deck)[0]
    assert _at(smp, 1e-9) == 0.0
    assert _at(smp, first) == pytest.approx(1.2)
    assert _at(smp, first - 5e-9) == pytest.approx(1.2)
    end = float(re.search(r"^tran 10p (\S+)n$", deck, re.M).group(1)) * 1e-9
    assert _reads(deck)[-1] < end


def test_a_deck_without_its_stair_fails():
    deck = afe_params.dc_deck("h.lib", "n.spice").replace("VV vin 0 pwl", "VV vin 0 dc")
    with pytest.raises(AttributeError):
        _pwl(deck, "VV")
