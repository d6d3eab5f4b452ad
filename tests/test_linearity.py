"""Tests of the code-density DNL and INL (model/linearity.py) on ramps through known transfers."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import linearity  # noqa: E402


def ramp_codes(edges, per_lsb=64):
    """Codes of a ramp from -2 to 1026 LSB through a transfer with the given upper code edges."""
    x = np.arange(-2 * per_lsb, 1026 * per_lsb) / per_lsb + 0.5 / per_lsb
    return np.searchsorted(edges, x, side="right").clip(0, 1023)


def ideal_edges():
    return np.arange(1, 1024, dtype=float)


def test_ideal_transfer_is_flat():
    dnl, inl = linearity.dnl_inl(ramp_codes(ideal_edges()))
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02


def test_one_wide_code_and_its_narrow_neighbour():
    e = ideal_edges()
    e[300] += 0.5            # code 300 half an LSB wide more, code 301 half narrower
    dnl, inl = linearity.dnl_inl(ramp_codes(e))
    assert dnl[300 - 1] == pytest.approx(0.5, abs=0.03)
    assert dnl[301 - 1] == pytest.approx(-0.5, abs=0.03)
    assert inl[300 - 1] == pytest.approx(0.5, abs=0.03)
    assert np.argmax(dnl) == 300 - 1


def test_narrow_then_wide_in_the_other_order():
    e = ideal_edges()
    e[300] -= 0.5
    dnl, _ = linearity.dnl_inl(ramp_codes(e))
    assert dnl[300 - 1] == pytest.approx(-0.5, abs=0.03)
    assert dnl[301 - 1] == pytest.approx(0.5, abs=0.03)


def test_gain_bow_gives_inl_at_mid_scale():
    x = np.arange(1, 1024, dtype=float)
    e = x + 2.0 * (1 - ((x - 512) / 512) ** 2)   # 2 LSB bow at mid scale
    _, inl = linearity.dnl_inl(ramp_codes(e))
    assert np.max(inl) == pytest.approx(2.0, abs=0.1)
    assert abs(int(np.argmax(inl)) - 511) < 64          # a flat top near mid scale


def test_empty_and_garbled_records_fail():
    with pytest.raises(linearity.RecordError):
        linearity.dnl_inl([])
    with pytest.raises(linearity.RecordError):
        linearity.dnl_inl([1.5] * 5000)
    with pytest.raises(linearity.RecordError):
        linearity.dnl_inl([1024] * 5000)
    with pytest.raises(linearity.RecordError):
        linearity.dnl_inl(list(range(1024)))      # one hit a code: too thin
