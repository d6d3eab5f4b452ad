import pathlib
import re
import subprocess
import sys

import klayout.db as db

RULES = pathlib.Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, PSD, CONT, M1, M2, M5, TM2 = (1, 0), (14, 0), (6, 0), (8, 0), (10, 0), (67, 0), (134, 0)


def write(path, shapes):
    """shapes: list of (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for ld, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    done = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)", done.stdout, re.M))
    return done.returncode, figures, done.stdout + done.stderr


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 2), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 2.2), (CONT, x + 0.4, y + 0.9, x + 0.56, y + 1.06)]


# LU.B

def test_lu_b_clean_known_distance(tmp_path):
    rc, fig, out = run(write(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + tie(12, 0)))
    assert rc == 0, out
    assert abs(float(fig["lu_b_worst_um"]) - 12.0) <= 0.06
    assert fig["lu_b_violations"] == "0"


def test_lu_b_far_tie_fails(tmp_path):
    rc, fig, out = run(write(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + tie(25, 0)))
    assert rc == 1, out
    assert abs(float(fig["lu_b_worst_um"]) - 25.0) <= 0.06
    assert fig["lu_b_violations"] == "1"


def test_lu_b_worst_in_both_orders(tmp_path):
    near, far = [(ACTIV, 8, 0, 10, 2)], [(ACTIV, -6, 0, -4, 2)]
    for name, shapes in (("a", near + far), ("b", far + near)):
        rc, fig, out = run(write(tmp_path / f"{name}.gds", shapes + tie(12, 0)))
        assert rc == 0, out
        assert abs(float(fig["lu_b_worst_um"]) - 18.0) <= 0.06


def test_lu_b_no_tie_at_all_fails(tmp_path):
    rc, fig, out = run(write(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)]))
    assert rc == 1, out
    assert fig["lu_b_worst_um"] == "inf"


def test_lu_b_no_nplus_is_said(tmp_path):
    rc, fig, out = run(write(tmp_path / "a.gds", [(M2, 0, 0, 1, 1)]))
    assert rc == 0, out
    assert "no N+ area" in out
    assert fig["lu_b_nplus_um2"] == "0.000"


# WIDE-METAL SPACING

def test_m2_wide_clean_and_failing(tmp_path):
    clean = [(M2, 0, 0, 1, 5), (M2, 1.25, 0, 1.45, 5)]
    rc, fig, out = run(write(tmp_path / "a.gds", clean))
    assert rc == 0, out
    assert fig["m2_e_violations"] == "0"
    failing = [(M2, 0, 0, 1, 5), (M2, 1.22, 0, 1.42, 5)]
    rc, fig, out = run(write(tmp_path / "b.gds", failing))
    assert rc == 1, out
    assert fig["m2_e_violations"] == "1"
    assert "least space 0.220" in out


def test_m2_narrow_or_short_run_is_clean(tmp_path):
    narrow = [(M2, 0, 0, 0.3, 5), (M2, 0.52, 0, 0.72, 5)]
    short = [(M2, 0, 0, 1, 0.9), (M2, 1.22, 0, 1.42, 0.9)]
    for name, shapes in (("a", narrow), ("b", short)):
        rc, fig, out = run(write(tmp_path / f"{name}.gds", shapes))
        assert rc == 0, out


def test_m1_wide_rule(tmp_path):
    rc, fig, out = run(write(tmp_path / "a.gds", [(M1, 0, 0, 0.4, 5), (M1, 0.6, 0, 0.8, 5)]))
    assert rc == 1 and fig["m1_e_violations"] == "1", out
    rc, fig, out = run(write(tmp_path / "b.gds", [(M1, 0, 0, 0.4, 5), (M1, 0.62, 0, 0.8, 5)]))
    assert rc == 0, out


def test_m5_very_wide_rule(tmp_path):
    rc, fig, out = run(write(tmp_path / "a.gds", [(M5, 0, 0, 12, 12), (M5, 12.5, 0, 13, 12)]))
    assert rc == 1 and fig["m5_f_violations"] == "1", out
    rc, fig, out = run(write(tmp_path / "b.gds", [(M5, 0, 0, 12, 12), (M5, 12.6, 0, 13, 12)]))
    assert rc == 0, out


def test_tm2_wide_long_rule(tmp_path):
    rc, fig, out = run(write(tmp_path / "a.gds", [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 60)]))
    assert rc == 1 and fig["tm2_br_violations"] == "1", out
    rc, fig, out = run(write(tmp_path / "b.gds", [(TM2, 0, 0, 6, 40), (TM2, 10, 0, 12, 40)]))
    assert rc == 0, out


def test_least_space_in_both_orders(tmp_path):
    wide = (M2, 0, 0, 1, 5)
    at_021, at_022 = (M2, -0.43, 0, -0.21, 5), (M2, 1.22, 0, 1.42, 5)
    for name, shapes in (("a", [wide, at_021, at_022]), ("b", [at_022, at_021, wide])):
        rc, fig, out = run(write(tmp_path / f"{name}.gds", shapes))
        assert rc == 1, out
        assert fig["m2_e_violations"] == "2"
        assert "least space 0.210" in out


# INPUT

def test_missing_gds_fails(tmp_path):
    rc, fig, out = run(tmp_path / "none.gds")
    assert rc == 2 and "can't read" in out


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    rc, fig, out = run(bad)
    assert rc == 2, out


# ARRAY ARRANGEMENT (layout/sar_cdac.py)

def array():
    import importlib.util
    spec = importlib.util.spec_from_file_location("sar_cdac", RULES.parent / "sar_cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def units_of(module, side):
    """bottom net -> [(x, y) of each unit's MIM centre] on one side."""
    units = {}
    for x, y, g, s, col, row, top, bottom in module.grid():
        if s == side and bottom != "VSS":
            units.setdefault(bottom, []).append((x + 1.6, y + 1.6))
    return units


def centroid(places):
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def test_unit_counts():
    module = array()
    for side in "PN":
        counts = {net: len(places) for net, places in units_of(module, side).items()}
        assert [counts[f"BSH{side}{k}"] for k in range(8)] == [4, 2, 1, 1, 4, 2, 1, 1]
        assert [counts[f"BM{side}{k}"] for k in range(4)] == [4, 2, 1, 1]
    assert len(module.grid()) == 648


def test_groups_share_a_centroid():
    module = array()
    for side in "PN":
        units = units_of(module, side)
        sh = [centroid(units[f"BSH{side}{k}"]) for k in (0, 1, 4, 5)]   # Ca1 Ca2 C1 C2
        for x, y in sh:
            assert abs(x - sh[0][0]) < 1e-6 and abs(y - sh[0][1]) < 1e-6
        block = centroid([place for k in range(8) for place in units[f"BSH{side}{k}"]])
        (x5, y5), (x6, y6) = (centroid(units[f"BM{side}{k}"]) for k in (0, 1))   # C5 C6
        assert abs(x5 - block[0]) < 1e-6 and abs(x6 - block[0]) < 1e-6
        assert abs((y5 + y6) / 2 - block[1]) < 1e-6 and y5 < block[1] < y6


def test_main_nets_on_one_row_without_jumpers():
    module = array()
    assert not set(module.JUMPERS) & set(module.MAIN_NETS)
    for side in "PN":
        units = units_of(module, side)
        for k in range(4):
            rows = {y for _, y in units[f"BM{side}{k}"]}
            assert len(rows) == 1, (side, k, rows)


def test_jumpers_at_their_pitch_inside_the_strip():
    module = array()
    assert module.JUMPER >= 2.0
    last = module.JUMPER_0 + module.JUMPER * (len(module.JUMPERS) - 1) + 0.1
    assert last < module.STRIP


def test_single_units_beside_the_channel():
    module = array()
    inner = {"P": module.column_x(module.COLS - 1), "N": module.column_x(module.COLS)}
    for side in "PN":
        units = units_of(module, side)
        for k in (2, 3, 6, 7):   # Ca3 Ca4 C3 C4
            (x, _), = units[f"BSH{side}{k}"]
            assert abs(x - 1.6 - inner[side]) < 1e-6


def test_channel_width_and_distance():
    module = array()
    edge_p = module.column_x(module.COLS - 1) + 3.2 + module.STRIP
    edge_n = module.column_x(module.COLS) - module.STRIP
    assert abs(edge_n - edge_p - module.CHANNEL_W) < 1e-6
    for side, edge in (("P", edge_p), ("N", edge_n)):
        units = units_of(module, side)
        for k in (0, 4):   # Ca1 C1: nearest MIM edge of the furthest unit
            far = max(abs(x - edge) for x, _ in units[f"BSH{side}{k}"]) - 1.6
            assert far < 25.0, (side, k, far)
