import subprocess

import pytest

from benches.step_period import include
from cells.netlist import NetlistError
from cells.ugs_drv4 import SIZES, load, read_step, shortest_step, step_period
from support import ROOT, expect_failure, run_module, sizes_with, supplies
from tech.corners import read_corners

CASES = ROOT / "tests" / "cases"


def test_committed_include_is_rebuilt(tmp_path):
    out = tmp_path / "step_period.inc"
    result = run_module("benches.step_period", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "benches" / "step_period.inc").read_text()


def test_periods_by_hand():
    step = read_step({"step": {"period_ns": 2.0, "slow_ratio": 1.5, "tolerance": 0.1}})
    assert step_period(step, "tt") == pytest.approx(2e-9)
    assert step_period(step, "ss") == pytest.approx(3e-9)
    assert shortest_step(step, "tt") == pytest.approx(1.8e-9)
    assert shortest_step(step, "ss") == pytest.approx(2.7e-9)


def test_period_at_an_unknown_corner_fails():
    with pytest.raises(NetlistError, match="nokit"):
        step_period(load(SIZES).step, "nokit")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_include_in_ngspice_gives_the_periods(tmp_path, corner):
    step = load(SIZES).step
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* step period", f".param vddio={supplies(corner)['vddio']}", include(step, read_corners()),
        "V1 period 0 {step_period*1e9}", "V2 shortest 0 {shortest_step*1e9}", "R1 period 0 1", "R2 shortest 0 1",
        ".op", ".control", "run", "print v(period) v(shortest)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = dict(line.replace(" ", "").split("=") for line in result.stdout.splitlines() if line.startswith("v("))
    assert float(values["v(period)"]) == pytest.approx(step_period(step, corner) * 1e9)
    assert float(values["v(shortest)"]) == pytest.approx(shortest_step(step, corner) * 1e9)


@pytest.mark.parametrize("old, new, words", [
    ("period_ns = 2.5", "period_ns = -2.5", ["period_ns", "positive"]),
    ("period_ns = 2.5", "period_ns = inf", ["period_ns", "finite"]),
    ("period_ns = 2.5", "", ["missing parameter period_ns"]),
    ("slow_ratio = 1.5", "slow_ratio = 0.99", ["slow_ratio", "1 or more"]),
    ("tolerance = 0.1", "tolerance = 1.0", ["tolerance", "below 1"]),
    ("tolerance = 0.1", "tolerance = 0.1\nmargin = 0.1", ["unknown parameter margin"]),
    ("period_ns = 2.5", 'period_ns = "2.5"', ["period_ns", "positive"]),
])
def test_bad_step_fails(tmp_path, old, new, words):
    sizes = sizes_with(tmp_path, "step", old, new)
    (tmp_path / "out").mkdir()
    expect_failure("benches.step_period", "step_period", tmp_path / "out" / "step_period.inc", "--sizes", str(sizes),
                   words=words)


def test_sizes_without_step_fail(tmp_path):
    text = (CASES / "drv4_sizes.toml").read_text()
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text[:text.index("[step]")])
    (tmp_path / "out").mkdir()
    expect_failure("benches.step_period", "step_period", tmp_path / "out" / "step_period.inc", "--sizes", str(sizes),
                   words=["missing [step]"])


def test_corners_in_the_wrong_order_fail():
    corners = read_corners()
    corners["ss"] = corners["ss"] | {"vddio": corners["tt"]["vddio"]}
    with pytest.raises(NetlistError, match="must lie below"):
        include(load(SIZES).step, corners)
