import re
from pathlib import Path

import pytest

from cells.ugs_drv4 import SIZES, load, step_period
from support import limit, number, run_bench, supplies

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "seq4_ideal.sp"
STUCK = CASES / "seq4_stuck.sp"
PORT_MISSING = CASES / "seq4_port_missing.sp"
# The stand-in's selects turn within a few ps, so timing and energy need a step that resolves that.
# The decks' own step serves where only the order of events or a level at an instant is read.
FINE_STEP = "5p"
# The power-up run is longer, and 10 ps places its crossings within 5 ps.
POWER_UP_STEP = "10p"
# The reversal and forced-code runs are long. Read at set instants and over whole trials, they need no
# step finer than the stand-in's delays.
COARSE_STEP = "200p"
LATENCY = 1.4e-9
EDGE = 100e-12
# the stand-in's levels turn over 5 ps of RC, and its selects over 3 ps more
TURN = 8e-12
SELECT_LOAD = 30e-15
RAMP = 1e-9
# the rises of one sweep up and down: s1 to s4, then s3 to s0
SWEEP_RISES = 8

STEP = load(SIZES).step
# step k of the order bench and the stand-in delay that sets it
STEP_DELAYS = {1: "rise_step1", 2: "rise_step2", 3: "rise_step3", 4: "fall_step4", 5: "fall_step3", 6: "fall_step2"}


def period(corner="tt"):
    return step_period(STEP, corner)


def said(run):
    return run.stdout + run.stderr


def clean(corner="tt"):
    return {"step_delay": number(period(corner)), **supplies(corner)}


# order

def test_order_clean(tmp_path):
    figures, run = run_bench("order", IDEAL, tmp_path, max_step=FINE_STEP, **clean())
    assert run.returncode == 0, run.stderr
    assert figures["in_order"] == 1
    assert figures["overlap_ps"] == 0
    assert figures["min_step_ratio"] == pytest.approx(1, abs=0.002)
    assert figures["max_step_ratio"] == pytest.approx(1, abs=0.002)
    assert figures["min_step_ratio"] >= limit("order.min_step_ratio", "min")
    assert figures["max_step_ratio"] <= limit("order.max_step_ratio", "max", "tt")


def test_order_hand_calculation(tmp_path):
    figures, _ = run_bench("order", IDEAL, tmp_path, max_step=FINE_STEP, step_delay="3n")
    for k in STEP_DELAYS:
        assert figures[f"step{k}_ns"] == pytest.approx(3.00, abs=0.005)
    assert figures["min_step_ns"] == pytest.approx(3.00, abs=0.005)
    assert figures["max_step_ns"] == pytest.approx(3.00, abs=0.005)
    assert figures["rise_latency_ns"] == pytest.approx((LATENCY + TURN) * 1e9, abs=0.005)
    assert figures["fall_latency_ns"] == pytest.approx((LATENCY + TURN) * 1e9, abs=0.005)

    # each of the eight rises charges its 30 fF from iovdd, C*VDDIO**2 apiece
    vddio = supplies("tt")["vddio"]
    assert figures["energy_pj"] == pytest.approx(SWEEP_RISES * SELECT_LOAD * vddio**2 * 1e12, rel=2e-3)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("margin", [-0.01, 0.01])
def test_order_short_step_just_past_the_limit(tmp_path, corner, margin):
    bound = limit("order.min_step_ratio", "min")
    ratio = bound + margin
    figures, _ = run_bench("order", IDEAL, tmp_path, max_step=FINE_STEP, rise_step2=number(ratio * period(corner)),
                           **clean(corner))
    assert figures["min_step_ratio"] == pytest.approx(ratio, abs=0.002)
    assert (figures["min_step_ratio"] >= bound) == (margin > 0)


@pytest.mark.parametrize("margin", [-0.01, 0.01])
def test_order_long_step_just_past_the_limit(tmp_path, margin):
    bound = limit("order.max_step_ratio", "max", "tt")
    ratio = bound + margin
    figures, _ = run_bench("order", IDEAL, tmp_path, max_step=FINE_STEP, fall_step3=number(ratio * period()), **clean())
    assert figures["max_step_ratio"] == pytest.approx(ratio, abs=0.002)
    assert (figures["max_step_ratio"] <= bound) == (margin < 0)


@pytest.mark.parametrize("position", [1, 6])
def test_order_shortest_step_is_picked(tmp_path, position):
    short = 0.95 * period()
    figures, _ = run_bench("order", IDEAL, tmp_path, max_step=FINE_STEP, **{STEP_DELAYS[position]: number(short)}, **clean())
    for k in STEP_DELAYS:
        expected = short if k == position else period()
        assert figures[f"step{k}_ns"] == pytest.approx(expected * 1e9, abs=0.005)
    assert figures["min_step_ratio"] == pytest.approx(0.95, abs=0.002)
    assert figures["max_step_ratio"] == pytest.approx(1, abs=0.002)


@pytest.mark.parametrize("position", [1, 6])
def test_order_longest_step_is_picked(tmp_path, position):
    long = 1.05 * period()
    figures, _ = run_bench("order", IDEAL, tmp_path, max_step=FINE_STEP, **{STEP_DELAYS[position]: number(long)}, **clean())
    assert figures["max_step_ratio"] == pytest.approx(1.05, abs=0.002)
    assert figures["min_step_ratio"] == pytest.approx(1, abs=0.002)


@pytest.mark.parametrize("gap", [5e-12, -5e-12])
def test_order_overlap_of_a_few_ps(tmp_path, gap):
    assert limit("order.overlap_ps", "max") == 0
    figures, _ = run_bench("order", IDEAL, tmp_path, max_step=FINE_STEP, gap=number(gap), **clean())
    # every one of the eight rises overlaps the fall before it
    assert figures["overlap_ps"] == pytest.approx(max(0, -gap) * SWEEP_RISES * 1e12, abs=8)
    assert (figures["overlap_ps"] > 0) == (gap < 0)


def test_order_select_out_of_order(tmp_path):
    figures, _ = run_bench("order", IDEAL, tmp_path, swap=1, **clean())
    assert figures["in_order"] == 0
    assert figures["overlap_ps"] == 0


def test_order_select_that_never_rises(tmp_path):
    figures, _ = run_bench("order", IDEAL, tmp_path, last_stage=3, **clean())
    assert "s4_up" not in figures
    assert figures["in_order"] is None
    assert figures["min_step_ratio"] is None and figures["max_step_ratio"] is None


def test_order_extra_rise(tmp_path):
    # s1 rises a third time, in the gap with no select high before s3 rises on the way up
    s3_up = 3 * period() + EDGE / 2 + LATENCY + TURN
    figures, _ = run_bench("order", IDEAL, tmp_path, max_step=FINE_STEP, glitch_select=1,
                           glitch_at=number(s3_up - 130e-12), glitch_width="50p", **clean())
    assert figures["overlap_ps"] == 0
    assert figures["in_order"] == 0


def test_order_stands_still(tmp_path):
    figures, run = run_bench("order", STUCK, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["in_order"] is None
    assert figures["min_step_ratio"] is None


def test_order_stalled_transient_fails_the_run(tmp_path):
    figures, run = run_bench("order", IDEAL, tmp_path, stall_at="20n")
    assert run.returncode != 0
    assert re.search(r'Timestep too small; time = 2e-08.*trouble with node "xdut\.stall"', said(run))
    assert "in_order" not in figures and "min_step_ratio" not in figures


# reversal

def test_reversal_clean_at_the_slow_corner(tmp_path):
    figures, run = run_bench("reversal", IDEAL, tmp_path, max_step=COARSE_STEP, **clean("ss"))
    assert run.returncode == 0, run.stderr
    assert figures["misplaced_ns"] == 0
    assert figures["overlap_ps"] == 0


def test_reversal_glitch_in_a_turned_sweep_down(tmp_path):
    # s0 pulses while s4 stands at the start of the last trial, before c2p falls
    slot = 12 * period() + 2 * EDGE
    figures, _ = run_bench("reversal", IDEAL, tmp_path, max_step=COARSE_STEP, glitch_select=0,
                           glitch_at=number(38 * slot + period() / 4), glitch_width="200p", **clean())
    assert figures["misplaced_ns"] == 0
    assert figures["overlap_ps"] == pytest.approx(200, abs=60)


@pytest.mark.parametrize("stand_in, parameters", [(STUCK, {}), (IDEAL, {"last_stage": 3})])
def test_reversal_without_a_sweep_fails(tmp_path, stand_in, parameters):
    figures, _ = run_bench("reversal", stand_in, tmp_path, max_step=COARSE_STEP, **parameters)
    assert figures["misplaced_ns"] > 0
    assert figures["overlap_ps"] is None


# power-up

def test_powerup_clean(tmp_path):
    figures, run = run_bench("powerup_seq", IDEAL, tmp_path, **clean())
    assert run.returncode == 0, run.stderr
    assert figures["clear_steps"] == 0
    assert figures["overlap_ps"] == 0


@pytest.mark.parametrize("margin", [-0.02, 0.02])
def test_powerup_clear_just_past_the_limit(tmp_path, margin):
    # With vdd down the shifter reads high, so case b sweeps to s4. It clears a fall latency and three
    # steps after vdd passes half its value, 0.4 of the ramp before vdd reaches 90 %.
    bound = limit("powerup_seq.clear_steps", "max")
    latency = (bound + margin - 3) * period() + 0.4 * RAMP - TURN
    figures, _ = run_bench("powerup_seq", IDEAL, tmp_path, max_step=POWER_UP_STEP, float_up=1, ramp=number(RAMP),
                           fall_latency=number(latency), **clean())
    assert figures["clear_b_steps"] == pytest.approx(bound + margin, abs=0.005)
    assert figures["clear_steps"] == figures["clear_b_steps"]
    assert (figures["clear_steps"] <= bound) == (margin < 0)


@pytest.mark.parametrize("parameters, worse", [({"wake_high": "5n"}, "a"), ({"float_up": 1}, "b")])
def test_powerup_worse_case_is_picked(tmp_path, parameters, worse):
    figures, _ = run_bench("powerup_seq", IDEAL, tmp_path, **parameters, **clean())
    better = "b" if worse == "a" else "a"
    assert figures[f"clear_{worse}_steps"] > figures[f"clear_{better}_steps"] + 1
    assert figures["clear_steps"] == figures[f"clear_{worse}_steps"]


def test_powerup_select_left_high(tmp_path):
    figures, _ = run_bench("powerup_seq", IDEAL, tmp_path, glitch_select=2, glitch_at="50n", glitch_width="1u", **clean())
    assert figures["stays_a"] == 0 and figures["stays_b"] == 0
    assert figures["clear_steps"] is None
    assert figures["overlap_ps"] > 0


def test_powerup_overlap(tmp_path):
    figures, _ = run_bench("powerup_seq", IDEAL, tmp_path, float_up=1, gap="-50p", **clean())
    assert figures["overlap_ps"] > 0


def test_powerup_stalled_transient_fails_the_run(tmp_path):
    figures, run = run_bench("powerup_seq", IDEAL, tmp_path, stall_at="20n")
    assert run.returncode != 0
    assert re.search(r'Timestep too small; time = 2e-08.*trouble with node "xcase_[ab]\.stall"', said(run))
    assert "clear_steps" not in figures


# forced codes

def run_code(tmp_path, code, high, **parameters):
    return run_bench("codes", IDEAL, tmp_path / f"code{code}_{high}", max_step=COARSE_STEP, code=code, high=high,
                     **parameters, **clean())


@pytest.mark.parametrize("code", [0, 5, 10, 15])
@pytest.mark.parametrize("high", [0, 1])
def test_codes_clean(tmp_path, code, high):
    figures, run = run_code(tmp_path, code, high)
    assert run.returncode == 0, run.stderr
    assert figures["one_hot"] == 1
    assert figures["right_end"] == 1
    assert figures["overlap_ps"] == 0


@pytest.mark.parametrize("code, one_hot", [(5, 0), (3, 1)])
@pytest.mark.parametrize("high", [0, 1])
def test_codes_decode_to_two_selects(tmp_path, code, one_hot, high):
    # Without a look past the next stage, code 5 (stages 1 and 3) picks s1 and s3 alike.
    figures, _ = run_code(tmp_path, code, high, loose_decode=1)
    assert figures["one_hot"] == one_hot


@pytest.mark.parametrize("parameters, wrong", [({"last_stage": 3}, 1), ({"stage1_held": 1}, 0)])
@pytest.mark.parametrize("high", [0, 1])
def test_codes_end_at_the_wrong_select(tmp_path, parameters, wrong, high):
    figures, _ = run_code(tmp_path, 6, high, **parameters)
    assert figures["one_hot"] == 1
    assert figures["right_end"] == (0 if high == wrong else 1)


def test_codes_without_the_forced_nets(tmp_path):
    figures, run = run_bench("codes", STUCK, tmp_path, max_step=COARSE_STEP)
    assert "IC on non-existent node" in said(run)
    assert run.returncode != 0
    assert "one_hot" not in figures and "right_end" not in figures


# c2p drive

@pytest.mark.parametrize("bench, step", [("order", FINE_STEP), ("reversal", COARSE_STEP)])
def test_c2p_stays_between_the_rails(tmp_path, bench, step):
    # pwl() goes on along its last segment, so a level not held to the end would leave the rails.
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    transient = [line for line in deck if line.startswith(".tran")]
    assert len(transient) == 1
    reads = [".meas tran c2p_least min v(c2p)", ".meas tran c2p_most max v(c2p)"]
    figures, _ = run_bench(bench, IDEAL, tmp_path, max_step=step, edits={transient[0]: "\n".join(transient + reads)},
                           **clean())
    assert figures["c2p_least"] == pytest.approx(0, abs=1e-6)
    assert figures["c2p_most"] == pytest.approx(supplies("tt")["vdd"], abs=1e-6)


# a netlist that does not fit the benches

@pytest.mark.parametrize("bench", ["order", "reversal", "powerup_seq", "codes"])
def test_port_missing_fails_the_run(tmp_path, bench):
    figures, run = run_bench(bench, PORT_MISSING, tmp_path)
    assert run.returncode != 0
    assert 'Too many parameters for subcircuit type "ugs_seq4"' in said(run)
    assert not figures
