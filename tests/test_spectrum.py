"""Tests of the spectrum code (model/spectrum.py) on records with a known answer."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import spectrum  # noqa: E402

N, CYCLES = 4096, 1019


def tone(amplitude, k, phase=0.3):
    n = np.arange(N)
    return amplitude * np.sin(2 * math.pi * k * n / N + phase)


def test_two_spurs_known_sndr_and_sfdr():
    # signal 400, spurs 4 (bin 3 x 1019 folded) and 2: SNDR = 10 log(400^2 / (4^2 + 2^2)), SFDR 40 dB
    x = 512 + tone(400, CYCLES) + tone(4, (3 * CYCLES) % N) + tone(2, 77)
    r = spectrum.analyse(x, CYCLES)
    assert r["sndr_db"] == pytest.approx(10 * math.log10(400 ** 2 / 20.0), abs=0.01)
    assert r["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert r["enob"] == pytest.approx((r["sndr_db"] - 1.76) / 6.02, abs=1e-9)
    assert r["signal_dbfs"] == pytest.approx(20 * math.log10(400 / 512.0), abs=0.01)


def test_spur_levels_in_either_order():
    a = spectrum.analyse(512 + tone(400, CYCLES) + tone(8, 5) + tone(2, 9), CYCLES)
    b = spectrum.analyse(512 + tone(400, CYCLES) + tone(2, 5) + tone(8, 9), CYCLES)
    assert a["sfdr_db"] == pytest.approx(b["sfdr_db"], abs=1e-6)
    assert a["sfdr_db"] == pytest.approx(20 * math.log10(400 / 8.0), abs=0.01)


def test_quantised_sine_gives_ten_bits():
    # -1 dBFS sine quantised to 10 bits: 6.02 x 10 + 1.76 - 1 = 60.96 dB
    x = np.floor(512 + tone(512 * 10 ** (-1 / 20), CYCLES)).clip(0, 1023)
    r = spectrum.analyse(x, CYCLES)
    assert 60.5 < r["sndr_db"] < 61.5
    assert 9.7 < r["enob"] < 9.9


def test_tone_in_another_bin_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(512 + tone(400, 1021) + tone(1, 5), CYCLES)


def test_not_coherent_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(512 + tone(400, 1024), 1024)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(str(tmp_path / "none.txt"), N)


def test_garbled_record_fails(tmp_path):
    p = tmp_path / "codes.txt"
    p.write_text("512\n513\nx13\n" + "512\n" * (N - 3))
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(str(p), N)


def test_short_record_fails(tmp_path):
    p = tmp_path / "codes.txt"
    p.write_text("512\n" * (N - 1))
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(str(p), N)


def test_constant_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(np.full(N, 512.0), CYCLES)
