import math
import re
from pathlib import Path

import pytest

from cells.ugs_drv4 import SIZES, load, shortest_step, step_period
from model.stepwise import closed_form, residual, run_cycle
from support import limit, load_config, number, run_bench, supplies

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "ugstair.toml"
KNOWN_MISSES = {}
IDEAL = CASES / "drv4_ideal.sp"
STUCK = CASES / "drv4_stuck.sp"
PORT_MISSING = CASES / "drv4_port_missing.sp"
# The ideal gates cross their threshold within 1 ps, so the timing benches need a step that resolves
# a crossing to a few ps. The decks' 200 ps would put it anywhere inside one step.
FINE_STEP = "5p"
LEVEL_HOLD = 20e-9
EDGE = 100e-12
SHORTEST_DELAY = 100e-12
NEVER = "100n"
# Without gates in the cell, a bench's probe of a gate is a node with nothing on it.
GATE_PROBE_FLOATS = r"singular matrix:  check node xdut\.(g0|g1|g2|gb3|gb4)\n"

STEP = load(SIZES).step
# the deck's tanks replaced by ideal sources at i*VDDIO/4, for cases that test the measures alone
IDEAL_LEVELS = {
    "Ct1 t1 iovss {ctank}": "Vt1 t1 iovss {step}",
    "Ct2 t2 iovss {ctank}": "Vt2 t2 iovss {2*step}",
    "Ct3 t3 iovss {ctank}": "Vt3 t3 iovss {3*step}",
    ".ic v(t1)={(ratio+1)/(4*ratio+1)*vddio} v(t2)={(2*ratio+1)/(4*ratio+1)*vddio} "
    "v(t3)={(3*ratio+1)/(4*ratio+1)*vddio}": "",
}
TANK = 15e-12

# The staircase decks select these levels from transition 0 on, and measure the steps that begin at
# transitions 9 to 24.
STAIRCASE = [0, 1, 2, 3, 4, 3, 2, 1]
MEASURED = range(9, 25)
FAST_RON = 10
DRIVER_LOAD = 1e-15
STEPS_PER_CYCLE = 8
PAIR_HIGH = 10e-9


def gate_delays(dead_times):
    # Each dead time is the on delay of one gate less the off delay of another, which ties the ten
    # delays into two chains. Each chain is lifted until its shortest delay is 100 ps.
    dead1, dead2, dead3, dead4, dead5, dead6, dead7, dead8 = dead_times
    first = {"on_delay0": 0.0}
    first["off_delay1"] = first["on_delay0"] - dead8
    first["on_delay2"] = first["off_delay1"] + dead2
    first["off_delay3"] = first["on_delay2"] - dead6
    first["on_delay4"] = first["off_delay3"] + dead4
    second = {"off_delay0": 0.0}
    second["on_delay1"] = second["off_delay0"] + dead1
    second["off_delay2"] = second["on_delay1"] - dead7
    second["on_delay3"] = second["off_delay2"] + dead3
    second["off_delay4"] = second["on_delay3"] - dead5

    delays = {}
    for chain in (first, second):
        lift = SHORTEST_DELAY - min(chain.values())
        delays |= {name: number(value + lift) for name, value in chain.items()}
    return delays


def offset_at(interval, offset):
    # The window is a quarter hold late. The bench reads the pad just before each hold ends, and an
    # offset stepping next to a reading would spoil its interpolation.
    return {
        "offset": number(offset),
        "offset_from": number((interval - 0.75) * LEVEL_HOLD),
        "offset_to": number((interval + 0.25) * LEVEL_HOLD),
    }


def dead_times_with(transition, dead, elsewhere=300e-12):
    return [dead if position == transition else elsewhere for position in range(1, 9)]


def said(run):
    return run.stdout + run.stderr


def corner_load(corner):
    entry = [row for row in load_config(CONFIG)["corner"] if row["name"] == corner]
    assert len(entry) == 1, f"{len(entry)} corners named {corner}"
    return entry[0]["params"]["cload"]


def staircase_level(transition):
    return STAIRCASE[transition % len(STAIRCASE)]


def conduction_time(corner, on_delay=300e-12, off_delay=100e-12):
    return shortest_step(STEP, corner) + off_delay - on_delay


def ron_for_miss(miss, corner="tt"):
    """The switch resistance that leaves a full step short by miss when the switch stops conducting."""
    return conduction_time(corner) / (corner_load(corner) * math.log(1 / miss))


def offset_over_step(step, offset, corner="tt"):
    # The window opens halfway through the step and closes halfway through the next, while a switch
    # holds the pad, so the offset never lands in a dead time.
    return {
        "offset": number(offset),
        "offset_from": number((step + 0.5) * shortest_step(STEP, corner)),
        "offset_to": number((step + 1.5) * shortest_step(STEP, corner)),
    }


def kick_after(transition, move, corner="tt"):
    # With the default delays the pad floats from 150 ps to 350 ps after the transition, and the
    # kick falls inside that.
    step = supplies(corner)["vddio"] / 4
    return {
        "kick_charge": number(move * step * corner_load(corner)),
        "kick_at": number(transition * shortest_step(STEP, corner) + 200e-12),
        "kick_width": "100p",
    }


# level

def test_level_ideal_reads_no_error(tmp_path):
    figures, run = run_bench("level", IDEAL, tmp_path)
    assert run.returncode == 0, run.stderr
    assert 0 <= figures["max_error"] < 1e-4


@pytest.mark.parametrize("margin", [-0.001, 0.001])
def test_level_just_past_the_limit(tmp_path, margin):
    bound = limit("level.max_error", "max")
    figures, _ = run_bench("level", IDEAL, tmp_path, **offset_at(5, bound + margin))
    assert figures["max_error"] == pytest.approx(bound + margin, abs=1e-4)


@pytest.mark.parametrize("interval", range(1, 10))
def test_level_worst_interval_is_picked(tmp_path, interval):
    figures, _ = run_bench("level", IDEAL, tmp_path, **offset_at(interval, 0.05))
    assert figures["max_error"] == pytest.approx(0.05, abs=1e-4)
    assert figures[f"error{interval}"] == pytest.approx(0.05, abs=1e-4)
    assert all(figures[f"error{other}"] < 1e-4 for other in range(1, 10) if other != interval)


def test_level_pad_below_its_level(tmp_path):
    figures, _ = run_bench("level", IDEAL, tmp_path, **offset_at(3, -0.05))
    assert figures["max_error"] == pytest.approx(0.05, abs=1e-4)


def test_level_pad_that_never_moves(tmp_path):
    figures, run = run_bench("level", STUCK, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["max_error"] == pytest.approx(4, abs=1e-3)


def test_level_at_the_slow_corner(tmp_path):
    figures, run = run_bench("level", IDEAL, tmp_path, **supplies("ss"))
    assert run.returncode == 0, run.stderr
    levels = [0, 1, 2, 3, 4, 3, 2, 1, 0]
    for interval, level in enumerate(levels, start=1):
        assert figures[f"pad{interval}"] == pytest.approx(level * supplies("ss")["vddio"] / 4, abs=1e-3)
    assert 0 <= figures["max_error"] < 1e-4


def test_level_stalled_transient_fails_the_run(tmp_path):
    figures, run = run_bench("level", IDEAL, tmp_path, stall_at="100n")
    assert run.returncode != 0
    assert re.search(r'Timestep too small; time = 1e-07.*trouble with node "xdut\.stall"', said(run))
    assert "max_error" not in figures


# interlock

def test_interlock_clean(tmp_path):
    figures, run = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, off_delay1="100p", release="300p")
    assert run.returncode == 0, run.stderr
    assert figures["overlap_ps"] == 0
    assert figures["order_ns"] == pytest.approx(0.2, abs=0.01)


def test_interlock_overlap_of_200ps(tmp_path):
    figures, _ = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, off_delay1="500p", release="300p")
    assert figures["overlap_ps"] == pytest.approx(200, abs=20)
    assert figures["order_ns"] == pytest.approx(-0.2, abs=0.01)


@pytest.mark.parametrize("gap", [10e-12, -10e-12])
def test_interlock_just_past_the_limits(tmp_path, gap):
    # both rows are bounded at zero
    assert limit("interlock.overlap_ps", "max") == 0
    assert limit("interlock.order_ns", "min") == 0

    release = number(300e-12 + gap)
    figures, _ = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, off_delay1="300p", release=release)
    assert figures["overlap_ps"] == pytest.approx(max(0.0, -gap * 1e12), abs=2)
    assert figures["order_ns"] == pytest.approx(gap * 1e9, abs=0.002)


def test_interlock_at_the_slow_corner(tmp_path):
    figures, run = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, off_delay1="100p", release="300p",
                             **supplies("ss"))
    assert run.returncode == 0, run.stderr
    assert figures["s1_fall"] == pytest.approx(15e-9 + EDGE / 2, abs=1e-12)
    assert figures["overlap_ps"] == 0
    assert figures["order_ns"] == pytest.approx(0.2, abs=0.01)


def test_interlock_switch3_never_on(tmp_path):
    figures, run = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, release=NEVER)
    assert "switch3_on" not in figures
    assert figures["order_ns"] is None


def test_interlock_switch1_never_off(tmp_path):
    figures, _ = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, off_delay1=NEVER)
    assert figures["overlap_ps"] > 10000
    assert figures.get("order_ns") is None


def test_interlock_without_gates(tmp_path):
    figures, run = run_bench("interlock", STUCK, tmp_path)
    assert run.returncode != 0
    assert re.search(GATE_PROBE_FLOATS, said(run))
    assert figures.get("overlap_ps") is None and figures.get("order_ns") is None


# dead time

def test_gate_delays_give_the_dead_times():
    dead_times = [40e-12, 300e-12, -100e-12, 55e-12, 300e-12, 120e-12, 300e-12, 45e-12]
    delays = {name: float(value) for name, value in gate_delays(dead_times).items()}
    steps = [(0, 1), (1, 2), (2, 3), (3, 4), (4, 3), (3, 2), (2, 1), (1, 0)]
    for (before, after), dead in zip(steps, dead_times):
        assert delays[f"on_delay{after}"] - delays[f"off_delay{before}"] == pytest.approx(dead)
    assert min(delays.values()) == pytest.approx(SHORTEST_DELAY)


def test_deadtime_even(tmp_path):
    figures, run = run_bench("deadtime_drv4", IDEAL, tmp_path, max_step=FINE_STEP, **gate_delays([300e-12] * 8))
    assert run.returncode == 0, run.stderr
    for transition in range(1, 9):
        assert figures[f"dead{transition}_ps"] == pytest.approx(300, abs=10)
    assert figures["min_ps"] == pytest.approx(300, abs=10)


@pytest.mark.parametrize("transition", range(1, 9))
def test_deadtime_least_transition_is_picked(tmp_path, transition):
    delays = gate_delays(dead_times_with(transition, 40e-12))
    figures, _ = run_bench("deadtime_drv4", IDEAL, tmp_path, max_step=FINE_STEP, **delays)
    assert figures[f"dead{transition}_ps"] == pytest.approx(40, abs=10)
    assert figures["min_ps"] == pytest.approx(40, abs=10)


@pytest.mark.parametrize("margin", [-5, 5])
def test_deadtime_just_past_the_limit(tmp_path, margin):
    bound = limit("deadtime_drv4.min_ps", "min")
    delays = gate_delays(dead_times_with(4, (bound + margin) * 1e-12))
    figures, _ = run_bench("deadtime_drv4", IDEAL, tmp_path, max_step=FINE_STEP, **delays)
    assert figures["min_ps"] == pytest.approx(bound + margin, abs=3)


def test_deadtime_overlap_reads_negative(tmp_path):
    delays = gate_delays(dead_times_with(6, -100e-12))
    figures, _ = run_bench("deadtime_drv4", IDEAL, tmp_path, max_step=FINE_STEP, **delays)
    assert figures["min_ps"] == pytest.approx(-100, abs=10)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_deadtime_steps_at_the_step_period(tmp_path, corner):
    delays = gate_delays([300e-12] * 8)
    figures, run = run_bench("deadtime_drv4", IDEAL, tmp_path, max_step=FINE_STEP, **delays, **supplies(corner))
    assert run.returncode == 0, run.stderr
    period = step_period(STEP, corner)
    steps = [(0, 1), (1, 2), (2, 3), (3, 4), (4, 3), (3, 2), (2, 1), (1, 0)]
    for transition, (before, after) in enumerate(steps, start=1):
        select_edge = transition * period + EDGE / 2
        assert figures[f"off{transition}"] == pytest.approx(select_edge + float(delays[f"off_delay{before}"]), abs=3e-12)
        assert figures[f"on{transition}"] == pytest.approx(select_edge + float(delays[f"on_delay{after}"]), abs=3e-12)
    assert figures["min_ps"] == pytest.approx(300, abs=10)


@pytest.mark.parametrize("switch", [1, 2, 3, 4])
def test_deadtime_switch_never_on(tmp_path, switch):
    figures, _ = run_bench("deadtime_drv4", IDEAL, tmp_path, max_step=FINE_STEP, **{f"on_delay{switch}": NEVER})
    assert figures[f"dead{switch}_ps"] is None
    assert figures["total_ps"] is None
    assert figures["min_ps"] is None


def test_deadtime_without_gates(tmp_path):
    figures, run = run_bench("deadtime_drv4", STUCK, tmp_path)
    assert run.returncode != 0
    assert re.search(GATE_PROBE_FLOATS, said(run))
    assert figures.get("min_ps") is None


# drive

def test_drive_hand_calculation(tmp_path):
    figures, run = run_bench("drive_drv4", IDEAL, tmp_path, ron=330)
    assert run.returncode == 0, run.stderr
    assert figures["sink_ma"] == pytest.approx(supplies("tt")["vddio"] / 330 * 1e3, rel=0.01)
    assert figures["source_ma"] == pytest.approx(supplies("tt")["vddio"] / 330 * 1e3, rel=0.01)


def test_drive_at_the_slow_corner(tmp_path):
    figures, run = run_bench("drive_drv4", IDEAL, tmp_path, ron=330, **supplies("ss"))
    assert run.returncode == 0, run.stderr
    assert figures["sink_ma"] == pytest.approx(supplies("ss")["vddio"] / 330 * 1e3, rel=0.01)
    assert figures["source_ma"] == pytest.approx(supplies("ss")["vddio"] / 330 * 1e3, rel=0.01)


@pytest.mark.parametrize("figure", ["sink_ma", "source_ma"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_drive_just_past_the_limit(tmp_path, figure, corner, share):
    bound = limit(f"drive_drv4.{figure}", "min", corner)
    vddio = supplies(corner)["vddio"]
    figures, _ = run_bench("drive_drv4", IDEAL, tmp_path, ron=number(vddio / (bound * share * 1e-3)), **supplies(corner))
    assert figures[figure] == pytest.approx(bound * share, rel=0.002)


def test_drive_open_switches(tmp_path):
    figures, _ = run_bench("drive_drv4", IDEAL, tmp_path, ron="1e12")
    assert abs(figures["sink_ma"]) < 1e-3
    assert abs(figures["source_ma"]) < 1e-3


# interlock, two selects from idle

def test_interlock_pairs_both_conduct(tmp_path):
    figures, run = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP)
    assert run.returncode == 0, run.stderr
    each = PAIR_HIGH - 300e-12 + 100e-12
    assert figures["together_ps"] == pytest.approx(2 * each * 1e12, abs=20)
    assert figures["granted_first"] == 2 and figures["granted_second"] == 2
    assert figures["granted"] == 2


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_interlock_pairs_exclusive(tmp_path, corner):
    figures, run = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, exclusive=1, **supplies(corner))
    assert run.returncode == 0, run.stderr
    assert figures["together_ps"] == 0
    assert figures["granted_first"] == 1 and figures["granted_second"] == 1
    assert figures["granted"] == 1
    assert figures["overlap_ps"] == 0
    assert figures["order_ns"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("gap", [10e-12, -10e-12])
def test_interlock_pairs_just_past_the_limit(tmp_path, gap):
    # Switch 2 is released when s0 has been low for the release time, while switch 0 and switch 2
    # both stop 300 ps after their selects fall.
    assert limit("interlock.together_ps", "max") == 0
    figures, _ = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, exclusive=1, off_delay0="300p",
                           off_delay2="300p", release=number(300e-12 + gap))
    assert figures["together_ps"] == pytest.approx(max(0.0, -gap * 1e12), abs=2)
    assert figures["granted"] == 1


@pytest.mark.parametrize("never, first, second", [
    (["on_delay2"], 1, 2),
    (["on_delay4"], 2, 1),
    (["on_delay0", "on_delay2"], 0, 1),
    (["on_delay0", "on_delay4"], 1, 0),
])
def test_interlock_grant_is_the_smaller_count(tmp_path, never, first, second):
    figures, _ = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, **{name: NEVER for name in never})
    assert figures["granted_first"] == first and figures["granted_second"] == second
    assert figures["granted"] == min(first, second)
    both = [first, second].count(2)
    assert figures["together_ps"] == pytest.approx(both * (PAIR_HIGH - 200e-12) * 1e12, abs=20)


def test_interlock_grant_neither_conducts(tmp_path):
    # Switch 0 wins each pair and never turns on, which holds the other switch off as well.
    figures, _ = run_bench("interlock", IDEAL, tmp_path, max_step=FINE_STEP, exclusive=1, on_delay0=NEVER)
    assert figures["granted_first"] == 0 and figures["granted_second"] == 0
    assert figures["granted"] == 0
    assert figures["together_ps"] == 0


# staircase

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_staircase_hand_calculation(tmp_path, corner):
    figures, run = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON, ron2=330,
                             **supplies(corner))
    assert run.returncode == 0, run.stderr
    miss = math.exp(-conduction_time(corner) / (330 * corner_load(corner)))
    for step in MEASURED:
        if staircase_level(step) == 2:
            assert figures[f"miss{step}"] == pytest.approx(miss, rel=2e-3)
        else:
            assert figures[f"miss{step}"] < 1e-4
    assert figures["settle_error"] == pytest.approx(miss, rel=2e-3)


@pytest.mark.parametrize("margin", [-0.001, 0.001])
def test_staircase_settle_just_past_the_limit(tmp_path, margin):
    bound = limit("staircase_drv4.settle_error", "max")
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON,
                           ron2=number(ron_for_miss(bound + margin)))
    assert figures["settle_error"] == pytest.approx(bound + margin, abs=2e-4)


@pytest.mark.parametrize("miss1, miss3", [(0.04, 0.02), (0.02, 0.04)])
def test_staircase_larger_miss_is_picked(tmp_path, miss1, miss3):
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON,
                           ron1=number(ron_for_miss(miss1)), ron3=number(ron_for_miss(miss3)))
    for step in MEASURED:
        expected = {1: miss1, 3: miss3}.get(staircase_level(step), 0.0)
        assert figures[f"miss{step}"] == pytest.approx(expected, abs=2e-4)
    assert figures["settle_error"] == pytest.approx(max(miss1, miss3), abs=2e-4)


@pytest.mark.parametrize("step", MEASURED)
def test_staircase_worst_step_is_picked(tmp_path, step):
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON,
                           **offset_over_step(step, 0.08))
    assert figures[f"miss{step}"] == pytest.approx(0.08, abs=1e-4)
    assert all(figures[f"miss{other}"] < 1e-4 for other in MEASURED if other != step)
    assert figures["settle_error"] == pytest.approx(0.08, abs=1e-4)
    assert figures["float_move"] < 1e-3


@pytest.mark.parametrize("switch", [1, 2, 3, 4])
def test_staircase_switch_never_on(tmp_path, switch):
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, **{f"on_delay{switch}": NEVER})
    assert figures["settle_error"] is None
    assert figures["float_move"] is None
    assert figures["dead_ps"] is None


def test_staircase_switch_never_stops(tmp_path):
    # Switch 0 is on from the start, so an off delay past the run keeps it conducting throughout.
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, off_delay0=NEVER)
    assert figures["miss16"] is None and figures["miss24"] is None
    assert figures["settle_error"] is None
    assert figures["float_move"] is None
    assert figures["dead_ps"] is None


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_staircase_steps_at_the_step_period(tmp_path, corner):
    delays = gate_delays([300e-12] * 8)
    figures, run = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, **delays, **supplies(corner))
    assert run.returncode == 0, run.stderr
    period = shortest_step(STEP, corner)
    for transition in MEASURED:
        before, after = staircase_level(transition - 1), staircase_level(transition)
        select_edge = transition * period + EDGE / 2
        assert figures[f"off{transition}"] == pytest.approx(select_edge + float(delays[f"off_delay{before}"]), abs=3e-12)
        assert figures[f"on{transition}"] == pytest.approx(select_edge + float(delays[f"on_delay{after}"]), abs=3e-12)
    assert figures["dead_ps"] == pytest.approx(300, abs=10)


@pytest.mark.parametrize("position", range(1, 9))
def test_staircase_least_dead_time_is_picked(tmp_path, position):
    delays = gate_delays(dead_times_with(position, 40e-12))
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, **delays)
    for transition in MEASURED:
        expected = 40 if (transition - 1) % 8 + 1 == position else 300
        assert figures[f"dead{transition}_ps"] == pytest.approx(expected, abs=10)
    assert figures["dead_ps"] == pytest.approx(40, abs=10)


def test_staircase_stalled_transient_fails_the_run(tmp_path):
    figures, run = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, stall_at="40n")
    assert run.returncode != 0
    assert re.search(r'Timestep too small; time = 4e-08.*trouble with node "xdut\.stall"', said(run))
    assert "settle_error" not in figures and "float_move" not in figures


def test_staircase_without_gates(tmp_path):
    figures, run = run_bench("staircase_drv4", STUCK, tmp_path)
    assert run.returncode != 0
    assert re.search(GATE_PROBE_FLOATS, said(run))
    assert figures.get("settle_error") is None and figures.get("float_move") is None


def model_steps(corner, resistances):
    """Pad and miss of each step of the warm-up and the two measured cycles by the charge-sharing model, from
    the after-fall levels, for ideal switches of the given resistances that each conduct for the same time."""
    load = corner_load(corner)
    ratio = TANK / load
    order = [1, 2, 3, 4, 3, 2, 1, 0]
    residuals = [residual(resistances[level], load, ratio, conduction_time(corner), rail=level in (0, 4))
                 for level in order]
    state = (0.0, *closed_form(4, ratio)[1])
    pads, misses = [], []
    for _ in range(3):
        state, _, cycle_pads, cycle_misses, _, _ = run_cycle(state, 4, ratio, residuals)
        pads += cycle_pads
        misses += cycle_misses
    return pads, misses


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_staircase_tanks_start_after_a_fall(tmp_path, corner):
    figures, run = run_bench("staircase_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron=FAST_RON, **supplies(corner))
    assert run.returncode == 0, run.stderr
    vddio = supplies(corner)["vddio"]

    # by hand: the pad shares each tank's charge, so the rising sweep leaves it at 3/13, 6/13 and 9/13 of VDDIO
    assert figures["pad10"] == pytest.approx(3 / 13 * vddio, abs=1e-4)
    assert figures["pad11"] == pytest.approx(6 / 13 * vddio, abs=1e-4)
    assert figures["pad12"] == pytest.approx(9 / 13 * vddio, abs=1e-4)

    pads, _ = model_steps(corner, [FAST_RON] * 5)
    for transition in MEASURED:
        assert figures[f"pad{transition + 1}"] == pytest.approx(pads[transition - 1] * vddio, abs=1e-4)
        assert figures[f"miss{transition}"] < 1e-4


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("slow", [1, 2, 3])
def test_staircase_tank_step_against_the_model(tmp_path, corner, slow):
    # one slow tank switch, whose step settles through the load and the tank in series
    resistances = [FAST_RON] * 5
    resistances[slow] = 330
    figures, run = run_bench("staircase_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron=FAST_RON,
                             **{f"ron{slow}": 330}, **supplies(corner))
    assert run.returncode == 0, run.stderr
    _, misses = model_steps(corner, resistances)
    for transition in MEASURED:
        expected = misses[transition - 1]
        if staircase_level(transition) == slow:
            assert figures[f"miss{transition}"] == pytest.approx(expected, rel=0.01)
        else:
            assert figures[f"miss{transition}"] < 1e-4
    assert figures["settle_error"] == pytest.approx(max(misses[8:24]), rel=0.01)


def test_staircase_rail_step_against_the_model(tmp_path):
    resistances = [FAST_RON] * 4 + [330]
    figures, run = run_bench("staircase_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron=FAST_RON, ron4=330)
    assert run.returncode == 0, run.stderr
    _, misses = model_steps("tt", resistances)
    for transition in MEASURED:
        if staircase_level(transition) == 4:
            assert figures[f"miss{transition}"] == pytest.approx(misses[transition - 1], rel=0.01)
    assert figures["settle_error"] == pytest.approx(max(misses[8:24]), rel=0.01)


# floating pad

@pytest.mark.parametrize("ron", [FAST_RON, 330])
def test_float_move_without_kick(tmp_path, ron):
    figures, run = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=ron)
    assert run.returncode == 0, run.stderr
    assert 0 <= figures["float_move"] < 1e-3


@pytest.mark.parametrize("margin", [-0.001, 0.001])
def test_float_move_just_past_the_limit(tmp_path, margin):
    bound = limit("staircase_drv4.float_move", "max")
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON,
                           **kick_after(12, bound + margin))
    assert figures["float12"] == pytest.approx(bound + margin, abs=1e-4)
    assert figures["float_move"] == pytest.approx(bound + margin, abs=1e-4)


@pytest.mark.parametrize("transition", [9, 12, 13, 16, 20, 24])
def test_float_move_largest_dead_time_is_picked(tmp_path, transition):
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON,
                           **kick_after(transition, 0.06))
    assert figures[f"float{transition}"] == pytest.approx(0.06, abs=1e-4)
    assert all(figures[f"float{other}"] < 1e-4 for other in MEASURED if other != transition)
    assert figures["float_move"] == pytest.approx(0.06, abs=1e-4)


def test_float_move_kick_down(tmp_path):
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON,
                           **kick_after(21, -0.06))
    assert figures["float_move"] == pytest.approx(0.06, abs=1e-4)


@pytest.mark.parametrize("transition", [8, 25])
def test_float_move_outside_the_measured_cycles(tmp_path, transition):
    figures, _ = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON,
                           **kick_after(transition, 0.5))
    assert figures["float_move"] < 1e-4


def test_float_move_at_the_slow_corner(tmp_path):
    figures, run = run_bench("staircase_drv4", IDEAL, tmp_path, edits=IDEAL_LEVELS, max_step=FINE_STEP, ron=FAST_RON,
                             **kick_after(18, 0.06, "ss"), **supplies("ss"))
    assert run.returncode == 0, run.stderr
    assert figures["float18"] == pytest.approx(0.06, abs=1e-4)
    assert figures["float_move"] == pytest.approx(0.06, abs=1e-4)


# energy

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_energy_hand_calculation(tmp_path, corner):
    figures, run = run_bench("energy_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron=FAST_RON, **supplies(corner))
    assert run.returncode == 0, run.stderr
    vddio = supplies(corner)["vddio"]
    assert figures["load_pj"] == pytest.approx(corner_load(corner) * vddio**2 / 4 * 1e12, rel=1e-3)
    assert figures["driver_pj"] == pytest.approx(DRIVER_LOAD * vddio**2 / 4 * 1e12, rel=1e-2)
    assert abs(figures["levels_pj"]) < 1e-3


@pytest.mark.parametrize("current, width", [(1e-3, 500e-12), (3e-3, 200e-12)])
def test_energy_known_supply_charge(tmp_path, current, width):
    # The switches stay open, so the injected charge is all that iovdd delivers.
    figures, run = run_bench("energy_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron="1e12",
                             supply_current=number(current), supply_width=number(width))
    assert run.returncode == 0, run.stderr
    energy = STEPS_PER_CYCLE * current * width * supplies("tt")["vddio"] * 1e12
    assert figures["driver_pj"] == pytest.approx(energy, rel=1e-4)
    assert figures["load_pj"] == pytest.approx(energy, rel=1e-4)
    assert figures["peak_driver_ma"] == pytest.approx(current * 1e3, rel=1e-4)
    assert figures["peak_load_ma"] == pytest.approx(current * 1e3, rel=1e-4)


def test_energy_supply_charge_adds_to_the_load(tmp_path):
    figures, _ = run_bench("energy_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron=FAST_RON,
                           supply_current="1m", supply_width="500p")
    vddio = supplies("tt")["vddio"]
    injected = STEPS_PER_CYCLE * 1e-3 * 500e-12 * vddio * 1e12
    assert figures["load_pj"] == pytest.approx(corner_load("tt") * vddio**2 / 4 * 1e12 + injected, rel=1e-3)
    assert figures["driver_pj"] == pytest.approx(DRIVER_LOAD * vddio**2 / 4 * 1e12 + injected, rel=1e-3)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_energy_driver_just_past_the_limit(tmp_path, share):
    bound = limit("energy_drv4.driver_pj", "max", "tt")
    width = 500e-12
    current = bound * share * 1e-12 / (STEPS_PER_CYCLE * width * supplies("tt")["vddio"])
    figures, _ = run_bench("energy_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron="1e12",
                           supply_current=number(current), supply_width=number(width))
    assert figures["driver_pj"] == pytest.approx(bound * share, rel=1e-4)


def test_energy_stalled_transient_fails_the_run(tmp_path):
    figures, run = run_bench("energy_drv4", IDEAL, tmp_path, stall_at="40n")
    assert run.returncode != 0
    assert re.search(r'Timestep too small; time = 4e-08.*trouble with node "x\w+\.stall"', said(run))
    assert "driver_pj" not in figures and "load_pj" not in figures


# a netlist that does not fit the benches

@pytest.mark.parametrize("bench", ["level", "interlock", "deadtime_drv4", "drive_drv4", "staircase_drv4", "energy_drv4"])
def test_port_missing_fails_the_run(tmp_path, bench):
    figures, run = run_bench(bench, PORT_MISSING, tmp_path)
    assert run.returncode != 0
    assert 'Too many parameters for subcircuit type "ugs_drv4"' in said(run)
    assert not figures


def test_misses_are_listed():
    misses = {name for name in globals() if name.startswith("test_miss_")}
    assert misses == set(KNOWN_MISSES)


# full-rail steps

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_rail_hand_calculation(tmp_path, corner):
    # the pad charges and discharges through one resistance to within 5 %, ln(20) time constants
    figures, run = run_bench("rail_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron=200, **supplies(corner))
    assert run.returncode == 0, run.stderr
    settle = 200 * corner_load(corner) * math.log(20) * 1e9
    assert figures["rise_settle_ns"] == pytest.approx(settle, rel=0.01)
    assert figures["fall_settle_ns"] == pytest.approx(settle, rel=0.01)
    assert figures["rise_dead_ps"] == pytest.approx(200, abs=5)
    assert figures["fall_dead_ps"] == pytest.approx(200, abs=5)


@pytest.mark.parametrize("rise, fall", [(100, 400), (400, 100)])
def test_rail_steps_keep_their_own_switch(tmp_path, rise, fall):
    figures, _ = run_bench("rail_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron4=rise, ron0=fall)
    load = corner_load("tt") * math.log(20) * 1e9
    assert figures["rise_settle_ns"] == pytest.approx(rise * load, rel=0.01)
    assert figures["fall_settle_ns"] == pytest.approx(fall * load, rel=0.01)


@pytest.mark.parametrize("off, on", [("off_delay0", "on_delay4"), ("off_delay4", "on_delay0")])
def test_rail_dead_time_of_each_handover(tmp_path, off, on):
    figures, _ = run_bench("rail_drv4", IDEAL, tmp_path, max_step=FINE_STEP, **{off: "100p", on: "700p"})
    read = "rise_dead_ps" if on == "on_delay4" else "fall_dead_ps"
    other = "fall_dead_ps" if read == "rise_dead_ps" else "rise_dead_ps"
    assert figures[read] == pytest.approx(600, abs=5)
    assert figures[other] == pytest.approx(200, abs=5)


def test_rail_pad_that_never_arrives(tmp_path):
    # 20 ns of hold are about 2.7 time constants of 1.5 kOhm and 5 pF, short of the 3 that 5 % needs
    figures, _ = run_bench("rail_drv4", IDEAL, tmp_path, max_step=FINE_STEP, ron=1500)
    assert figures["rise_settle_ns"] is None
    assert figures["fall_settle_ns"] is None


def test_rail_switch4_never_on(tmp_path):
    # Switch 0 conducts from the operating point on, which the stand-in's delay lines hold for their
    # whole delay, so only switch 4 can be kept from ever conducting.
    figures, _ = run_bench("rail_drv4", IDEAL, tmp_path, max_step=FINE_STEP, on_delay4=NEVER)
    assert figures["rise_dead_ps"] is None
    assert figures["rise_settle_ns"] is None


def test_rail_without_gates(tmp_path):
    figures, run = run_bench("rail_drv4", STUCK, tmp_path)
    assert run.returncode != 0
    assert re.search(GATE_PROBE_FLOATS, said(run))
