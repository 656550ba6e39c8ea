import os
import subprocess
import sys
from pathlib import Path

import pytest

from model.energy import SIZES, cell_energy
from studies.spice import figures

ROOT = Path(__file__).resolve().parents[1]


def post(corner=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, "-m", "benches.energy_model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("corner, vddio", [("tt", 3.3), ("ss", 3.0)])
def test_model_figures_with_ideal_levels(corner, vddio):
    result = post(corner)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # with ideal levels the rest is C_L*VDDIO^2/4, 13.61 pJ at tt and 11.25 pJ at ss
    assert found["model_pj"] - found["model_driver_pj"] == pytest.approx(5e-12 * vddio ** 2 / 4 * 1e12, abs=2e-4)
    parts, _ = cell_energy(SIZES, corner, 1e6)
    assert found["model_driver_pj"] == pytest.approx((parts["gates"] + parts["drivers"]) * 1e12, abs=1e-4)


def test_missing_corner_fails():
    result = post()
    assert result.returncode == 1
    assert result.stderr.strip() == "energy_model: SIGNOFF_CORNER is not set"
    assert result.stdout == ""


def test_unknown_corner_fails():
    result = post("ff")
    assert result.returncode == 1
    assert result.stderr.startswith("energy_model: ") and "no corner 'ff'" in result.stderr
    assert result.stdout == ""
