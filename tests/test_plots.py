# ----------------------------------------------------------------------------------------------
# test_plots.py: tests of the datasheet's plots script
# ----------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def test_slope_of_a_cubic_on_the_bench_grid():
    # Z = 0.8 X + 0.01 X(X^2 - 1)/4, on the dc bench's grid of 0.025 FS steps to +-1.25 FS
    x = np.round(np.arange(-50, 51) * 0.025, 12)
    z = 0.8 * x + 0.01 * x * (x ** 2 - 1) / 4
    exact = 0.8 + 0.01 * (3 * x ** 2 - 1) / 4
    s = plots.slopes(x, z)
    # central differences inside: error h^2 Z''' / 6 = 1.6e-6; one-sided at the ends: h Z'' / 2,
    # 2.3e-4 at X = +-1.25
    assert s[1:-1] == pytest.approx(exact[1:-1], abs=2e-6)
    assert s[[0, -1]] == pytest.approx(exact[[0, -1]], abs=3e-4)


def test_slope_needs_increasing_x():
    with pytest.raises(plots.Fail):
        plots.slopes(np.array([0.0, 0.1, 0.1, 0.2]), np.zeros(4))


def test_spread_uses_the_sample_deviation():
    m, s, lo, hi = plots.spread([1.0, 2.0, 3.0, 4.0])
    assert (m, s) == pytest.approx((2.5, np.sqrt(5 / 3)))
    assert (lo, hi) == pytest.approx((2.5 - 3 * np.sqrt(5 / 3), 2.5 + 3 * np.sqrt(5 / 3)))


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan]])
def test_spread_fails_on_too_few_or_bad_values(values):
    with pytest.raises(plots.Fail):
        plots.spread(values)


def test_missing_run_fails_loudly_and_draws_nothing(tmp_path):
    out = tmp_path / "plots"
    p = subprocess.run([sys.executable, str(SCRIPT), "--spec", str(tmp_path / "spec"),
                        "--out", str(out)], capture_output=True, text=True)
    assert p.returncode == 1
    assert p.stdout == ""
    assert p.stderr.strip().endswith("run make signoff first")
    assert len(p.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_a_missing_sample_fails_before_any_png(tmp_path):
    # a run folder with the tt curves and the four ac corners but no mismatch samples
    spec = tmp_path / "spec"
    runs = [("dc/tt", "transfer.dat")] + [(f"ac/{c}", "xgain.dat") for c in plots.CORNERS]
    for run, data in runs:
        (spec / run).mkdir(parents=True)
        (spec / run / "cells.spice").write_text("* The cells of bench\n* pasq_core, extracted\n")
        (spec / run / data).write_text("")
    out = tmp_path / "plots"
    p = subprocess.run([sys.executable, str(SCRIPT), "--spec", str(spec), "--out", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 1
    assert "tt_sample_1" in p.stderr and "run make signoff first" in p.stderr
    assert not out.exists()


def test_a_schematic_core_is_refused(tmp_path):
    run = tmp_path / "spec" / "dc" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench dc\n.subckt pasq_core xp xn\n.ends\n")
    with pytest.raises(plots.Fail, match="not the extracted layout"):
        plots.extracted(run)
