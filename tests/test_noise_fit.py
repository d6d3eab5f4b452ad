import math
import os
import random
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise_fit  # noqa: E402
import comp_noise_tran  # noqa: E402


def exact_counts(levels, mu, sigma, n):
    return [int(round(n * noise_fit.cdf((v - mu) / sigma))) for v in levels]


def test_known_answer():
    levels = [-0.9e-3, -0.3e-3, 0.1e-3, 0.5e-3, 1.1e-3]
    highs = exact_counts(levels, 0.1e-3, 0.4e-3, 100000)
    mu, sigma, se_mu, se_sigma = noise_fit.fit(levels, highs, [100000] * 5)
    assert sigma == pytest.approx(0.4e-3, rel=2e-3)
    assert mu == pytest.approx(0.1e-3, abs=2e-6)
    assert 0 < se_sigma < 0.01 * sigma


def test_doubled_sigma_doubles():
    levels = [-2.0e-3, -0.8e-3, 0.0, 0.8e-3, 2.0e-3]
    s1 = noise_fit.fit(levels, exact_counts(levels, 0.0, 0.5e-3, 50000), [50000] * 5)[1]
    s2 = noise_fit.fit(levels, exact_counts(levels, 0.0, 1.0e-3, 50000), [50000] * 5)[1]
    assert s2 / s1 == pytest.approx(2.0, rel=5e-3)


def test_order_of_levels_does_not_matter():
    levels = [-0.6e-3, 0.0, 0.6e-3, -0.2e-3]
    highs = [3, 21, 37, 14]
    a = noise_fit.fit(levels, highs, [40] * 4)
    b = noise_fit.fit(levels[::-1], highs[::-1], [40] * 4)
    for x, y in zip(a, b):
        assert x == pytest.approx(y, rel=1e-6)


def test_standard_error_matches_scatter():
    rnd = random.Random(3)
    levels = [-1.5e-3, -0.6e-3, 0.6e-3, 1.5e-3]
    sig = []
    se = []
    for _ in range(150):
        highs = [sum(rnd.random() < noise_fit.cdf(v / 1e-3) for _ in range(50)) for v in levels]
        _, s, _, e = noise_fit.fit(levels, highs, [50] * 4)
        sig.append(s)
        se.append(e)
    mean = sum(sig) / len(sig)
    spread = math.sqrt(sum((s - mean) ** 2 for s in sig) / (len(sig) - 1))
    assert mean == pytest.approx(1e-3, rel=0.05)
    assert spread == pytest.approx(sum(se) / len(se), rel=0.25)


def test_falling_counts_fail():
    with pytest.raises(ValueError):
        noise_fit.fit([-1e-3, 0.0, 1e-3], [35, 20, 4], [40] * 3)


@pytest.mark.parametrize("levels, highs, totals", [
    ([0.0, 1e-3], [1, 2], [4]),                 # lengths differ
    ([0.0, 1e-3], [5, 2], [4, 4]),              # more highs than decisions
    ([0.0, float("nan")], [1, 2], [4, 4]),      # a level that is not a number
    ([0.0, 1e-3], [0, 0], [4, 4]),              # every decision one way
    ([0.0, 1e-3], [0, 4], [4, 4]),              # a clean step: sigma unbounded
    ([1e-3, 1e-3], [1, 3], [4, 4]),             # one level only
])
def test_garbled_input_fails(levels, highs, totals):
    with pytest.raises(ValueError):
        noise_fit.fit(levels, highs, totals)


def test_tally_counts_outp_low_as_high():
    assert comp_noise_tran.tally([1.2, 1e-7, 1e-7, 1.19], 1.2) == 2
    assert comp_noise_tran.tally([1e-7, 1.2], 1.2) == 1


def test_tally_undecided_fails():
    with pytest.raises(RuntimeError):
        comp_noise_tran.tally([1.2, 0.6], 1.2)


def test_missing_value_fails():
    with pytest.raises(RuntimeError):
        comp_noise_tran.number("d2 = 1.2\n", "d3")
    with pytest.raises(RuntimeError):
        comp_noise_tran.number("smin = nan\n", "smin")
    assert comp_noise_tran.number("d3                  =  1.029e-07\n", "d3") == pytest.approx(1.029e-7)


def test_pwl_unit_sequences(tmp_path):
    path = tmp_path / "pwl.sp"
    comp_noise_tran.write_pwl(str(path), 5, 3)
    text = path.read_text()
    sources = [l for l in text.splitlines() if l.startswith("V")]
    assert len(sources) == len(comp_noise_tran.SOURCES)
    body = text.split("\nV")[1]
    nums = [float(x) for x in body.replace("pwl(", " ").replace(")", " ").replace("+", " ").split()[3:]]
    t, v = nums[0::2], nums[1::2]
    n = int(round((comp_noise_tran.WIN_END - comp_noise_tran.WIN_START) / comp_noise_tran.DT))
    assert len(v) == 1 + 3 * (n + 1)
    assert t[2] - t[1] == pytest.approx(comp_noise_tran.DT, rel=1e-4)
    assert t[1] == pytest.approx(comp_noise_tran.T_RISE0 + comp_noise_tran.WIN_START, rel=1e-6)
    assert v[1] == 0 and v[n + 1] == 0
    inside = [x for i, x in enumerate(v[1:]) if i % (n + 1) not in (0, n)]
    mean = sum(inside) / len(inside)
    std = math.sqrt(sum((x - mean) ** 2 for x in inside) / len(inside))
    assert abs(mean) < 0.1 and std == pytest.approx(1.0, rel=0.1)
    again = tmp_path / "again.sp"
    comp_noise_tran.write_pwl(str(again), 5, 3)
    assert again.read_text() == text
