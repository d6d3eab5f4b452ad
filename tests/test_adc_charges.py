"""Tests of the adc bench's record parsing and its table of charge per half cycle (benches/adc.py)."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import adc  # noqa: E402

VDD = 1.2


def records(code, q_vrefp, q_vcm, drop=None, garble=None):
    """ngspice output of one conversion: the code's bits, energies, and the charge of each half cycle."""
    lines = ["ADCREC done0 1.2"]
    lines += ["ADCREC b0_%d %s" % (b, "1.2" if (code >> b) & 1 else "0.0") for b in range(10)]
    lines += ["ADCREC ep0 1e-13", "ADCREC ec0 2e-14", "ADCREC ed0 5e-12"]
    for h in range(2 * adc.CYCLES):
        lines.append("ADCREC qp0_%d %g" % (h, q_vrefp[h]))
        lines.append("ADCREC qc0_%d %g" % (h, q_vcm[h]))
    lines.append("ADCREC end 1")
    if drop:
        lines = [l for l in lines if not l.startswith("ADCREC %s " % drop)]
    if garble:
        lines = [("ADCREC %s 1.2.3" % garble) if l.startswith("ADCREC %s " % garble) else l for l in lines]
    return "\n".join(lines) + "\n"


def ramp():
    # VREFP delivers 10 fC in the hold half cycle (9) and sinks 4 fC in the next; VCM delivers h fC
    q_vrefp = [0.0] * 32
    q_vrefp[9], q_vrefp[10] = 10e-15, -4e-15
    q_vcm = [h * 1e-15 for h in range(32)]
    return q_vrefp, q_vcm


def test_charge_table_known_values_and_order():
    q_vrefp, q_vcm = ramp()
    convs = adc.parse(records(700, q_vrefp, q_vcm), 1, VDD)
    assert convs[0]["code"] == 700
    rows = adc.charge_table(convs).splitlines()
    assert rows[0].split() == ["conversion", "code", "half", "cycle", "clk", "q_vrefp_fc", "q_vcm_fc"]
    by_half = {int(r.split()[2]): r.split() for r in rows[1:]}
    assert len(by_half) == 32
    assert by_half[9][3:] == ["4", "low", "10.000", "9.000"]
    assert by_half[10][3:] == ["5", "high", "-4.000", "10.000"]
    assert float(by_half[31][6]) == pytest.approx(31.0)


def test_missing_charge_record_fails():
    q_vrefp, q_vcm = ramp()
    with pytest.raises(RuntimeError):
        adc.parse(records(700, q_vrefp, q_vcm, drop="qc0_17"), 1, VDD)


def test_garbled_charge_record_fails():
    q_vrefp, q_vcm = ramp()
    with pytest.raises(RuntimeError):
        adc.parse(records(700, q_vrefp, q_vcm, garble="qp0_3"), 1, VDD)
