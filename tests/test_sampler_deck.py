"""The sampler's decks: the conductance deck's stair and boost, and the bench's scan of every device."""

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


ROOT = os.path.join(HERE, "..")
PORTS = {"VIN": {"xsmpp": "v(vip)", "xsmpn": "v(vin)"}, "SMP": "v(smp)", "VDD": "v(vdd)", "VSS": "0"}


def _devices(text):
    """(name, drain, gate, source) of each MOS in sar_sampler."""
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if len(t) > 5 and t[0].startswith("X") and t[5].startswith("sg13_lv_"):
            out.append((t[0].lower(), t[1], t[2], t[3]))
    return out


def _node(n, inst):
    if n.startswith("BOT"):
        return "v(bsh%s%s)" % (inst[-1], n[3:])
    p = PORTS.get(n)
    if p is None:
        return "v(%s.%s)" % (inst, n.lower())
    return p[inst] if isinstance(p, dict) else p


def _scan_gaps(bench, devices):
    """Devices the bench's terminal scan leaves out or reads on the wrong nodes."""
    names = re.search(r"^set names = \( (.*) \)$", bench, re.M).group(1).split()
    gaps = []
    for inst in ("xsmpp", "xsmpn"):
        for name, d, g, s in devices:
            key = "%s_%s" % (inst, name)
            D, G, S = (_node(x, inst) for x in (d, g, s))
            first = "let s_%s = abs(%s-%s)" % (key, D, G)
            pairs = ["abs(%s-%s)+abs(s_%s-abs(%s-%s))" % (a, b, key, a, b) for a, b in ((D, S), (G, S))]
            if key not in names or first not in bench or not all(p in bench for p in pairs):
                gaps.append(key)
    if len(names) != 2 * len(devices) or "let nn = %d" % len(names) not in bench:
        gaps.append("count")
    return gaps


def _read(*path):
    with open(os.path.join(ROOT, *path)) as f:
        return f.read()


def test_the_terminal_scan_reads_every_sampler_device():
    devices = _devices(_read("spice", "sar_sampler.spice"))
    assert len(devices) > 40
    assert _scan_gaps(_read("benches", "sampler.sp"), devices) == []


def test_a_scan_that_leaves_out_a_device_or_a_node_fails():
    bench = _read("benches", "sampler.sp")
    devices = _devices(_read("spice", "sar_sampler.spice"))
    dropped = [ln for ln in bench.splitlines() if not ln.startswith("let s_xsmpn_xm1b ")]
    assert "xsmpn_xm1b" in _scan_gaps("\n".join(dropped), devices)
    swapped = bench.replace("let s_xsmpp_xmga = abs(v(xsmpp.gp)-v(xsmpp.sr))",
                            "let s_xsmpp_xmga = abs(v(xsmpp.gp)-v(xsmpp.sn))")
    assert "xsmpp_xmga" in _scan_gaps(swapped, devices)
    extra = devices + [("xnew", "gp", "sn", "VSS")]
    assert "xsmpp_xnew" in _scan_gaps(bench, extra)


def test_every_node_the_scan_reads_is_saved():
    bench = _read("benches", "sampler.sp")
    saved = set()
    for ln in re.findall(r"^(?:save|\+) (.*)$", bench.split("tran ")[0], re.M):
        saved |= set(ln.split())
    read = set(re.findall(r"v\([a-z0-9_.]+\)", bench.split("* TERMINALS")[1]))
    assert read - saved == set()



def test_the_scan_block_is_its_generators_output():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import gen_sampler_scan
    bench = _read("benches", "sampler.sp")
    block = bench.split("do not edit by hand\n")[1].split("\n* END OF SCAN")[0]
    assert block.splitlines() == gen_sampler_scan.block(_read("spice", "sar_sampler.spice"))
    with pytest.raises(RuntimeError):
        gen_sampler_scan.block("* no devices\n")
