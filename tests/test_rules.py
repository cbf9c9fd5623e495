# ----------------------------------------------------------------------------------------------
# test_rules.py: the layout rule script on small drawn cases
# ----------------------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest
import klayout.db as db  # the cases are drawn with this Python's klayout: no module, no tests

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
ENV = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER = {"activ": (1, 0), "psd": (14, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0),
         "tm2": (134, 0)}
# an N+ area 2 um from a tie and a Metal1 line, far from what each case draws
BASE = [("activ", -60, 0, -59, 1), ("activ", -57, 0, -56, 1), ("psd", -57.2, -0.2, -55.8, 1.2),
        ("m1", -60, 0, -59.8, 1)]


def draw(tmp_path, boxes, base=True, name="case.gds"):
    """A one-cell GDS of boxes (layer, x1, y1, x2, y2 in um)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    for k, *b in (BASE if base else []) + list(boxes):
        top.shapes(ly.layer(*LAYER[k])).insert(db.DBox(*b))
    path = tmp_path / name
    ly.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2), ("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def run(path):
    """rules.py as make gds runs it: (exit code, figures by name, stderr)."""
    p = subprocess.run([PYTHON_EXE, str(SCRIPT), str(path)], capture_output=True, text=True,
                       env=ENV, timeout=300)
    figs = {m[1]: m[2] for m in re.finditer(r"^(\w+) = (.*)$", p.stdout, re.M)}
    return p.returncode, figs, p.stderr


def value(fig):
    """A figure's number and place."""
    m = re.match(r"([\d.]+) at \((-?[\d.]+), (-?[\d.]+)\)", fig)
    assert m, fig
    return float(m[1]), (float(m[2]), float(m[3]))


def failed(code, err, word):
    assert code != 0
    assert len(err.strip().splitlines()) == 1 and word in err, err


# ---- LU.b ----
@pytest.mark.parametrize("gap, passes", [(19.0, True), (21.0, False)])
def test_tie_at_19_and_21_um(tmp_path, gap, passes):
    # N+ 0.5 x 0.5 at the origin, a tall tie from x = gap: its far side is gap away
    code, figs, err = run(draw(tmp_path, [("activ", 0, 0, 0.5, 0.5)] + tie(gap, -5, gap + 1, 5.5)))
    d, (x, y) = value(figs["lu_b_um"])
    assert gap <= d <= gap + 0.01 and x == 0.0 and 0 <= y <= 0.5
    if passes:
        assert code == 0, err
    else:
        failed(code, err, "LU.b")


def test_distance_is_euclidean(tmp_path):
    # a tie diagonally off: 14 um in x and y from the N+ corner, 19.80 um
    code, figs, err = run(draw(tmp_path, [("activ", 0, 0, 0.2, 0.2)] + tie(14, 14, 15, 15)))
    d, place = value(figs["lu_b_um"])
    assert code == 0 and 19.798 <= d <= 19.81 and place == (0.0, 0.0)


def test_farthest_point_inside_an_area(tmp_path):
    # N+ 28 um square in a ring tie: every edge is 1 um from the ring, the centre 15 um
    ring = tie(-1, -1, 31, 0) + tie(-1, 30, 31, 31) + tie(-1, 0, 0, 30) + tie(30, 0, 31, 30)
    code, figs, err = run(draw(tmp_path, [("activ", 1, 1, 29, 29)] + ring))
    d, (x, y) = value(figs["lu_b_um"])
    assert code == 0 and 15.0 <= d <= 15.01 and abs(x - 15) <= 0.01 and abs(y - 15) <= 0.01


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_of_two_areas_in_either_order(tmp_path, far_first):
    far, near = ("activ", 5, 10, 5.5, 10.5), ("activ", 15, 0, 15.5, 0.5)
    boxes = [far, near] if far_first else [near, far]
    code, figs, err = run(draw(tmp_path, boxes + tie(20, -5, 21, 30)))
    d, (x, y) = value(figs["lu_b_um"])
    assert code == 0 and 15.0 <= d <= 15.01 and x == 5.0 and 10 <= y <= 10.5


# ---- wide-line spacing ----
@pytest.mark.parametrize("space, passes", [(0.23, False), (0.25, True)])
def test_two_wide_metal2_lines(tmp_path, space, passes):
    lines = [("m2", 0, 0, 0.5, 5), ("m2", 0.5 + space, 0, 1 + space, 5)]
    code, figs, err = run(draw(tmp_path, lines))
    d, (x, y) = value(figs["space_m2_e_um"])
    assert d == space and abs(x - (0.5 + space / 2)) < 0.01 and y == 2.5
    if passes:
        assert code == 0, err
    else:
        failed(code, err, "M2.e")


@pytest.mark.parametrize("layer, wide, narrow, space, rule", [
    ("m1", 0.4, 0.16, 0.20, "M1.e"),    # M1.b 0.18 < 0.20 < 0.22
    ("m2", 0.5, 0.2, 0.22, "M2.e")])    # Mn.b 0.21 < 0.22 < 0.24
@pytest.mark.parametrize("length", [0.9, 1.1])
def test_parallel_run_of_0_9_and_1_1_um(tmp_path, layer, wide, narrow, space, rule, length):
    x = wide + space
    lines = [(layer, 0, 0, wide, 5), (layer, x, 2, x + narrow, 2 + length)]
    code, figs, err = run(draw(tmp_path, lines))
    fig = figs[f"space_{layer}_e_um"]
    if length < 1:
        assert code == 0 and fig.startswith("above 10"), (fig, err)
    else:
        assert value(fig)[0] == space
        failed(code, err, rule)


@pytest.mark.parametrize("width, passes", [(0.39, True), (0.40, False)])
def test_wider_than_is_strict(tmp_path, width, passes):
    code, figs, err = run(draw(tmp_path, [("m2", 0, 0, width, 5),
                                          ("m2", width + 0.22, 0, 2 * width + 0.22, 5)]))
    if passes:
        assert code == 0 and figs["space_m2_e_um"].startswith("none (no Metal2 line wider"), err
    else:
        failed(code, err, "M2.e")


@pytest.mark.parametrize("run_um, passes", [(9.5, True), (12.0, False)])
def test_metal3_lines_wider_than_10_um(tmp_path, run_um, passes):
    # a 10.5 um line 30 um long, and one 0.5 um beside it: clear of M3.e (0.24), not of M3.f
    # (0.6) once their run passes 10 um
    lines = [("m3", 0, 0, 10.5, 30), ("m3", 11, 10, 21.5, 10 + run_um)]
    code, figs, err = run(draw(tmp_path, lines))
    assert value(figs["space_m3_e_um"])[0] == 0.5
    if passes:
        assert code == 0 and figs["space_m3_f_um"].startswith("above 10"), err
    else:
        assert value(figs["space_m3_f_um"])[0] == 0.5
        failed(code, err, "M3.f")


@pytest.mark.parametrize("space, run_um, passes",
                         [(4.5, 55, False), (5.0, 55, True), (4.5, 45, True)])
def test_topmetal2_class(tmp_path, space, run_um, passes):
    lines = [("tm2", 0, 0, 6, run_um), ("tm2", 6 + space, 0, 12 + space, run_um)]
    code, figs, err = run(draw(tmp_path, lines))
    fig = figs["space_tm2_br_um"]
    if passes:
        assert code == 0, err
        assert value(fig)[0] == 5.0 if run_um > 50 else fig.startswith("above 50")
    else:
        assert value(fig)[0] == 4.5
        failed(code, err, "TM2.bR")


@pytest.mark.parametrize("near_first", [True, False])
def test_least_of_two_pairs_in_either_order(tmp_path, near_first):
    near = [("m2", 0, 0, 0.5, 5), ("m2", 0.76, 0, 1.26, 5)]          # 0.26 apart
    far = [("m2", 20, 0, 20.5, 5), ("m2", 20.8, 0, 21.3, 5)]         # 0.30 apart
    code, figs, err = run(draw(tmp_path, near + far if near_first else far + near))
    d, (x, y) = value(figs["space_m2_e_um"])
    assert code == 0 and d == 0.26 and abs(x - 0.63) < 0.01, (figs, err)


def test_an_absent_upper_metal_has_nothing_to_judge(tmp_path):
    code, figs, err = run(draw(tmp_path, []))
    assert code == 0, err
    assert figs["space_tm2_br_um"].startswith("none (no TopMetal2 in the layout)")
    assert figs["space_m1_e_um"].startswith("none (no Metal1 line wider than 0.3 um)")


# ---- what can't be measured fails ----
@pytest.mark.parametrize("left_out, word", [("m1", "no Metal1"), ("activ", "no Activ"),
                                            ("psd", "no substrate tie")])
def test_a_missing_layer_fails(tmp_path, left_out, word):
    boxes = [b for b in BASE if b[0] != left_out]
    code, figs, err = run(draw(tmp_path, boxes, base=False))
    failed(code, err, word)


def test_an_unreadable_gds_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    code, figs, err = run(path)
    failed(code, err, "unreadable")


def test_a_missing_file_fails(tmp_path):
    code, figs, err = run(tmp_path / "none.gds")
    failed(code, err, "no such file")


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path, [])
    ly = db.Layout()
    ly.read(str(path))
    ly.create_cell("other").shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    ly.write(str(path))
    code, figs, err = run(path)
    failed(code, err, "2 top cells")
