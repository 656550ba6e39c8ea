import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from studies import spice
from studies import switch_widths as sweep

ROOT = Path(__file__).resolve().parents[1]
CASE_SIZES = ROOT / "tests" / "cases" / "drv4_sizes.toml"
RESULTS = ROOT / "doc" / "studies" / "switch_widths_results.rst"
BOUNDS = {"settle": 0.05, "dead": 50.0, "sink_tt": 4.0, "sink_ss": 2.3, "source_tt": 4.0, "source_ss": 2.3,
          "toggle": 25.0, "pulse": 20.0}


def good_figures(**changes):
    figures = {"settle_tt": 0.03, "settle_ss": 0.04, "dead_tt": 300.0, "dead_ss": 500.0, "sink_tt": 8.0,
               "sink_ss": 5.0, "source_tt": 8.0, "source_ss": 5.0, "driver_tt": 20.0, "load_tt": 35.0,
               "move_tt": 0.02, "move_ss": 0.02, "misses_tt": [0.03] * 16, "misses_ss": [0.04] * 16,
               "rail_dead_ss": 800.0, "rail_settle_ss": 3.0, "pulse_ss": 18.0}
    figures.update(changes)
    return figures


def sizes():
    with open(CASE_SIZES, "rb") as handle:
        return tomllib.load(handle)


# knobs

def test_knob_order_is_switches_then_last_stages_then_the_rest():
    names = [knob.name for knob in sweep.knobs(sizes())]
    assert names[:5] == [f"switch {k} finger" for k in range(5)]
    assert names[5:10] == ["driver 0 stage 3", "driver 1 stage 3", "driver 2 stage 3", "driver 3 stage 2",
                           "driver 4 stage 2"]
    assert names[10:] == ["driver 0 stage 1", "driver 0 stage 2", "driver 1 stage 1", "driver 1 stage 2",
                          "driver 2 stage 1", "driver 2 stage 2", "driver 3 stage 1", "driver 4 stage 1"]


def test_switch_knob_moves_the_finger_width_at_its_count():
    knob = sweep.knobs(sizes())[2]
    start = sizes()
    assert knob.get(start) == 12 and knob.show(12) == "6 um"
    moved = knob.set(start, 13)
    assert moved["switch"]["2"]["finger"] == 6.5
    assert moved["switch"]["2"]["w"] == pytest.approx(130.0)
    assert start["switch"]["2"]["w"] == 120.0


def test_switch_knob_moves_a_micron_a_finger():
    knob = sweep.knobs(sizes())[2]
    assert knob.step * sweep.HALF_MICRON == 1.0
    assert all(knob.step == 1 for knob in sweep.knobs(sizes())[5:])


def test_switch_knob_stops_at_two_microns():
    knob = sweep.knobs(sizes())[0]
    assert knob.least * sweep.HALF_MICRON == 2.0 and knob.get(sizes()) == 8


def test_stage_knob_moves_one_stage():
    knob = [knob for knob in sweep.knobs(sizes()) if knob.name == "driver 3 stage 2"][0]
    moved = knob.set(sizes(), 6)
    assert moved["driver"]["3"]["stages"][1]["fingers"] == 6
    assert moved["driver"]["3"]["stages"][0] == sizes()["driver"]["3"]["stages"][0]


# ranking

@pytest.mark.parametrize("name, value, bound, sense", [
    ("settle_tt", 0.05, "settle", "max"), ("settle_ss", 0.05, "settle", "max"),
    ("dead_tt", 50.0, "dead", "min"), ("dead_ss", 50.0, "dead", "min"),
    ("sink_tt", 4.0, "sink_tt", "min"), ("sink_ss", 2.3, "sink_ss", "min"),
    ("source_tt", 4.0, "source_tt", "min"), ("source_ss", 2.3, "source_ss", "min"),
    ("pulse_ss", 20.0, "pulse", "max"),
])
def test_violation_just_past_each_bound(name, value, bound, sense):
    inside = value * (0.999 if sense == "max" else 1.001)
    outside = value * (1.001 if sense == "max" else 0.999)
    assert sweep.violation(good_figures(**{name: inside}), BOUNDS) == 0
    assert sweep.violation(good_figures(**{name: outside}), BOUNDS) == pytest.approx(0.001)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("step", [0, 7, 15])
def test_every_step_that_misses_counts(corner, step):
    misses = [0.03] * 16
    misses[step] = 0.0505
    assert sweep.violation(good_figures(**{f"misses_{corner}": misses}), BOUNDS) == pytest.approx(0.01)
    misses[15 - step if step != 7 else 8] = 0.0505
    assert sweep.violation(good_figures(**{f"misses_{corner}": misses}), BOUNDS) == pytest.approx(0.02)


def test_first_pulse_by_hand():
    # 1 ns of level shift, three steps of 3 ns x 1.5 x 1.1 at ss, 1 ns of dead time and 4 ns of settling
    figures = good_figures(rail_dead_ss=1000.0, rail_settle_ss=4.0)
    assert sweep.first_pulse(figures, sweep.with_period(sizes(), 3e-9)) == pytest.approx(1 + 3 * 4.95 + 1 + 4)


def test_first_pulse_grows_with_the_period():
    short = sweep.with_period(sizes(), 2.5e-9)
    long = sweep.with_period(sizes(), 3e-9)
    assert sweep.first_pulse(good_figures(), long) - sweep.first_pulse(good_figures(), short) \
        == pytest.approx(3 * 0.5 * 1.5 * 1.1)


@pytest.mark.parametrize("name", ["rail_dead_ss", "rail_settle_ss"])
@pytest.mark.parametrize("value", [None, float("nan"), -1.0, "3"])
def test_first_pulse_refuses_a_missing_or_garbled_figure(name, value):
    with pytest.raises(sweep.StudyError, match=name):
        sweep.first_pulse(good_figures(**{name: value}), sizes())


def test_first_pulse_needs_the_step_table():
    moved = sizes()
    del moved["step"]
    with pytest.raises(sweep.StudyError, match="step"):
        sweep.first_pulse(good_figures(), moved)


def test_driver_energy_is_not_a_constraint():
    assert sweep.violation(good_figures(driver_tt=100.0), BOUNDS) == 0


@pytest.mark.parametrize("first, second", [(30.0, 31.0), (31.0, 30.0)])
def test_less_energy_ranks_first_among_good_candidates(first, second):
    ranks = [sweep.score(good_figures(load_tt=value), BOUNDS) for value in (first, second)]
    assert (ranks[0] < ranks[1]) == (first < second)


@pytest.mark.parametrize("order", [0, 1])
def test_a_good_candidate_beats_one_that_misses_whatever_the_energy(order):
    good = sweep.score(good_figures(load_tt=90.0), BOUNDS)
    missed = sweep.score(good_figures(load_tt=10.0, settle_ss=0.06), BOUNDS)
    pair = [good, missed] if order == 0 else [missed, good]
    assert min(pair) == good


@pytest.mark.parametrize("first, second", [(0.06, 0.07), (0.07, 0.06)])
def test_the_smaller_miss_ranks_first(first, second):
    ranks = [sweep.score(good_figures(settle_ss=value), BOUNDS) for value in (first, second)]
    assert (ranks[0] < ranks[1]) == (first < second)


def test_an_unmeasured_candidate_ranks_last():
    assert sweep.score(None, BOUNDS) > sweep.score(good_figures(settle_tt=5.0), BOUNDS)


# search

def bowl(target):
    """A judge whose energy is least at the target knob values and that meets every bound."""
    calls = []

    def judge(labels, trials):
        calls.append(list(labels))
        found = []
        for sizes_of in trials:
            values = [knob.get(sizes_of) for knob in sweep.knobs(sizes_of)]
            energy = 30.0 + sum((value - wanted) ** 2 for value, wanted in zip(values, target))
            found.append((good_figures(load_tt=energy), None))
        return found

    return judge, calls


def start_values():
    return [knob.get(sizes()) for knob in sweep.knobs(sizes())]


def test_search_walks_to_the_least_energy():
    target = start_values()
    target[2] += 4
    target[7] -= 1
    judge, calls = bowl(target)
    best, seen, count = sweep.search(sizes(), judge, BOUNDS, evaluations=200)
    assert [knob.get(best.sizes) for knob in sweep.knobs(best.sizes)] == target
    assert best.figures["load_tt"] == 30.0
    assert calls[0] == ["start"]
    assert calls[1] == ["switch 0 finger 4 um to 3 um", "switch 0 finger 4 um to 5 um"]


def test_search_stops_at_the_count():
    target = [value + 3 for value in start_values()]
    judge, calls = bowl(target)
    best, seen, count = sweep.search(sizes(), judge, BOUNDS, evaluations=7)
    assert count == 7
    assert len(seen) == 7
    assert sum(len(labels) for labels in calls) == 7


def test_search_keeps_the_start_when_no_move_helps():
    judge, calls = bowl(start_values())
    best, seen, count = sweep.search(sizes(), judge, BOUNDS, evaluations=200)
    assert best.label == "start"
    moves = sum(len([value for value in (knob.get(sizes()) - knob.step, knob.get(sizes()) + knob.step)
                     if value >= knob.least]) for knob in sweep.knobs(sizes()))
    assert moves == 2 * 18 - 7
    assert count == len(seen) == 1 + moves


def test_search_without_evaluations_fails():
    judge, _ = bowl(start_values())
    with pytest.raises(sweep.StudyError, match="at least one evaluation"):
        sweep.search(sizes(), judge, BOUNDS, evaluations=0)


def test_unmeasured_start_is_left_for_any_measured_move():
    def judge(labels, trials):
        return [(None, "stalled") if label == "start" else (good_figures(), None) for label in labels]

    best, seen, _ = sweep.search(sizes(), judge, BOUNDS, evaluations=3)
    assert best.label == "switch 0 finger 4 um to 3 um"
    assert seen[0].reason == "stalled"


@pytest.mark.parametrize("order", [0, 1])
def test_runner_up_is_the_best_other_candidate(order):
    start = sizes()
    moved = sweep.knobs(start)[0].set(start, 9)
    other = sweep.knobs(start)[1].set(start, 11)
    best = sweep.Candidate("best", start, good_figures(load_tt=30.0), None, (0, 30.0))
    near = sweep.Candidate("near", moved, good_figures(load_tt=31.0), None, (0, 31.0))
    far = sweep.Candidate("far", other, good_figures(load_tt=33.0), None, (0, 33.0))
    copy = sweep.Candidate("again", start, good_figures(load_tt=30.0), None, (0, 30.0))
    seen = [best, near, far, copy] if order == 0 else [copy, far, near, best]
    assert sweep.runner_up(best, seen).label == "near"


@pytest.mark.parametrize("kind, trip, off, wanted", [
    ("nmos", 1.0, 1.1, "closed"), ("nmos", 1.2, 1.1, "conducting"),
    ("pmos", 2.2, 2.1, "closed"), ("pmos", 2.0, 2.1, "conducting"),
])
def test_side_of_the_off_point(kind, trip, off, wanted):
    assert sweep.side(kind, trip, off) == wanted


def test_sense_trip_of_a_balanced_inverter(tmp_path):
    # an inverter trips at half the rail when its NMOS and PMOS are equally strong; the hv PMOS needs about
    # three times the width, so a 0.5/0.5 inverter trips low and a 0.5/3.0 one high
    start = sizes()
    start["driver"]["0"]["sense"] = {"n": 0.5, "p": 0.5, "fingers": 1}
    start["driver"]["3"]["sense"] = {"n": 0.5, "p": 3.0, "fingers": 1}
    rows = {row[0]: row for row in sweep.sense_rows(start, tmp_path)}
    assert float(rows["0"][1]) < 1.5 < float(rows["3"][1])
    assert float(rows["0"][4]) < float(rows["0"][1])


def test_undrawable_candidate_is_not_measured(tmp_path):
    start = sizes()
    tall = sweep.knobs(start)[2].set(start, 40)
    netlist, reason = sweep.extract(tall, tmp_path / "tall")
    assert netlist is None and reason.startswith("layout: the switches reach y = ")
    with ThreadPoolExecutor(2) as pool:
        judge = sweep.spice_judge(tmp_path, 2.5e-9, pool)
        (figures, reason), = judge(["tall"], [tall])
    assert figures is None and reason.startswith("layout: ")
    assert not list(tmp_path.glob("candidate001/*_tt"))


def test_candidate_is_extracted_from_its_own_layout(tmp_path):
    start = sizes()
    wide = sweep.knobs(start)[0].set(start, sweep.knobs(start)[0].get(start) + sweep.SWITCH_STEP)
    netlist, reason = sweep.extract(wide, tmp_path / "wide")
    assert reason is None
    widths = {line.split()[0]: line for line in netlist.read_text().splitlines() if " pad " in f" {line} "}
    drawn = [line for line in widths.values() if "sg13_hv_nmos" in line and "l=0.6u" in line]
    finger = wide["switch"]["0"]["finger"]
    assert drawn and all(f"w={finger:g}u" in line for line in drawn)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    def absent(*arguments, **keywords):
        raise FileNotFoundError("signoff")
    monkeypatch.setattr(spice.subprocess, "run", absent)
    with pytest.raises(sweep.StudyError, match="signoff not found"):
        sweep.extract(sizes(), tmp_path)


def test_failed_extraction_is_not_measured(tmp_path, monkeypatch):
    def failing(*arguments, **keywords):
        return spice.subprocess.CompletedProcess(arguments, 1, "", "SIGNOFF ERROR: no such cell")
    monkeypatch.setattr(spice.subprocess, "run", failing)
    netlist, reason = sweep.extract(sizes(), tmp_path)
    assert netlist is None and reason.startswith("extraction failed")
    assert "no such cell" in (tmp_path / "extract.log").read_text()


# step periods

def test_longest_period_by_hand():
    # half of 40 ns less 10 % is 18.18 ns, less 4.5 ns leaves 13.68 ns for three steps at 1.5 times the period
    assert sweep.longest_period(25, 1.5) == pytest.approx((20e-9 / 1.1 - 4.5e-9) / 4.5, rel=1e-12)
    assert sweep.longest_period(25, 1.5) == pytest.approx(3.0404e-9, rel=1e-4)


@pytest.mark.parametrize("toggle, ratio", [(0, 1.5), (-25, 1.5), (25, 0.9), (float("nan"), 1.5)])
def test_longest_period_refuses_bad_input(toggle, ratio):
    with pytest.raises(sweep.StudyError, match="no step period"):
        sweep.longest_period(toggle, ratio)


@pytest.mark.parametrize("longest, wanted", [
    (3.0404e-9, [2.5e-9, 2.75e-9, 3e-9]),
    (3e-9, [2.5e-9, 2.75e-9, 3e-9]),
    (2.999e-9, [2.5e-9, 2.75e-9]),
    (2.5e-9, [2.5e-9]),
])
def test_search_periods_just_past_each_step(longest, wanted):
    assert sweep.search_periods(longest) == pytest.approx(wanted, rel=1e-12)


def test_period_below_the_first_fails():
    with pytest.raises(sweep.StudyError, match="less than the first period of 2.5 ns"):
        sweep.search_periods(2.49e-9)


def test_ss_runs_at_the_slow_ratio():
    assert sweep.step_parameters(sizes(), 3e-9) == {"tt": {"step_period": "3n"}, "ss": {"step_period": "4.5n"}}
    assert sweep.with_period(sizes(), 2.75e-9)["step"]["period_ns"] == 2.75
    assert sizes()["step"]["period_ns"] == 2.5


def test_sizes_without_a_step_table_fail():
    broken = sizes()
    del broken["step"]
    with pytest.raises(sweep.StudyError, match="missing \\[step\\]"):
        sweep.step_parameters(broken, 3e-9)


def candidate(rank, label="best"):
    return sweep.Candidate(label, sizes(), good_figures(), None, rank)


@pytest.mark.parametrize("order", [0, 1])
def test_the_period_whose_best_ranks_first_is_chosen(order):
    searches = {2.5e-9: (candidate((0, 40.0)), [], 60), 3e-9: (candidate((0, 35.0)), [], 60)}
    if order:
        searches = dict(reversed(searches.items()))
    assert sweep.choose(searches)[0] == 3e-9


@pytest.mark.parametrize("order", [0, 1])
def test_a_period_that_meets_beats_one_that_misses(order):
    searches = {2.5e-9: (candidate((1, 0.01)), [], 60), 3e-9: (candidate((0, 60.0)), [], 60)}
    if order:
        searches = dict(reversed(searches.items()))
    assert sweep.choose(searches)[0] == 3e-9


def test_equal_ranks_take_the_shorter_period():
    searches = {3e-9: (candidate((0, 35.0)), [], 60), 2.75e-9: (candidate((0, 35.0)), [], 60)}
    assert sweep.choose(searches)[0] == 2.75e-9


# stalled runs

def stall(folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.out").write_text('doAnalyses: TRAN:  Timestep too small; time = 3e-08, timestep = 2.5e-22: '
                                        'trouble with node "d.xdut.xdn1.d1#internal"\n')
    return sweep.SpiceError(f"{name}: ngspice exited 1, see {folder / (name + '.out')}")


def test_a_stalled_run_is_run_again_at_the_next_step(tmp_path, monkeypatch):
    decks = []

    def fake(deck, folder, name, measures=False):
        decks.append(deck)
        if len(decks) == 1:
            raise stall(Path(folder), name)
        return {"settle_error": 0.01}

    monkeypatch.setattr(sweep, "run", fake)
    found = sweep.run_bench("staircase_drv4", "cell.spice", "ss", {"step_period": "4.5n"}, tmp_path)
    assert found == {"settle_error": 0.01}
    assert ".param max_step=150p" not in decks[0] and decks[1].splitlines()[-2] == ".param max_step=150p"


def test_a_run_that_stalls_at_every_step_fails(tmp_path, monkeypatch):
    def fake(deck, folder, name, measures=False):
        raise stall(Path(folder), name)

    monkeypatch.setattr(sweep, "run", fake)
    with pytest.raises(sweep.SpiceError, match="staircase_drv4_ss_100p"):
        sweep.run_bench("staircase_drv4", "cell.spice", "ss", {}, tmp_path)


def test_another_failure_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def fake(deck, folder, name, measures=False):
        calls.append(name)
        raise sweep.SpiceError(f"{name}: dead_ps reads 'failed'")

    monkeypatch.setattr(sweep, "run", fake)
    with pytest.raises(sweep.SpiceError, match="reads 'failed'"):
        sweep.run_bench("staircase_drv4", "cell.spice", "tt", {}, tmp_path)
    assert calls == ["staircase_drv4_tt"]


# inputs

def test_sizes_round_trip_through_the_writer():
    assert tomllib.loads(sweep.dump_sizes(sizes())) == sizes()


def test_missing_start_fails(tmp_path):
    with pytest.raises(sweep.StudyError, match="no such sizes file"):
        sweep.read_sizes(tmp_path / "none.toml")


def test_garbled_start_fails(tmp_path):
    path = tmp_path / "start.toml"
    path.write_text(CASE_SIZES.read_text().replace("[switch.0]", "[switch.0"))
    with pytest.raises(sweep.StudyError, match="not TOML"):
        sweep.read_sizes(path)


@pytest.mark.parametrize("switch, old, new", [
    ("0", "l = 0.6", "l = 0.45"),
    ("4", "l = 0.6", "l = 0.8"),
    ("1", "l = 0.45", "l = 0.6"),
])
def test_switch_at_another_length_fails(tmp_path, switch, old, new):
    text = CASE_SIZES.read_text()
    start = text.index(f"[switch.{switch}]")
    end = text.index("[", start + 1)
    path = tmp_path / "start.toml"
    path.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])
    with pytest.raises(sweep.StudyError, match=f"switch {switch} has L"):
        sweep.read_sizes(path)


def test_limits_come_from_the_rows():
    assert sweep.limits() == BOUNDS


def test_missing_row_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "drv4_settle"\nfigure = "staircase_drv4.settle_error"\nmax = 0.05\n')
    with pytest.raises(sweep.StudyError, match="no row drv4_dead_time"):
        sweep.limits(config)


def test_corner_supplies_come_after_the_deck():
    text = sweep.bench_deck("staircase_drv4", "cell.spice", "ss", {"hold": "2n"})
    lines = text.splitlines()
    own = lines.index(".param vdd=1.2 vddio=3.3 cload=5p")
    assert lines.index(".param vddio=3") > own
    assert lines.index(".param hold=2n") > lines.index(".param vddio=3")
    assert lines.index(".include cell.spice") < own
    assert lines[0] == "ugs_drv4 staircase bench" and lines[-1] == ".end"


def test_missing_bench_fails():
    with pytest.raises(sweep.StudyError, match="no such bench"):
        sweep.bench_deck("nobench", "cell.spice", "tt")


def test_failed_run_leaves_no_figures():
    found = {key: {"settle_error": 0.01, "dead_ps": 300.0, "float_move": 0.01, "sink_ma": 8.0, "source_ma": 8.0,
                   "driver_pj": 20.0, "load_pj": 30.0, "rise_dead_ps": 800.0, "rise_settle_ns": 3.0}
             | {f"miss{step}": 0.01 for step in range(9, 25)}
             for key in sweep.jobs(slow_energy=True)}
    figures, reason = sweep.summary(found)
    assert reason is None and figures["load_tt"] == 30.0
    found[("staircase_drv4", "ss")] = sweep.SpiceError("staircase_drv4_ss: ngspice exited 1")
    figures, reason = sweep.summary(found)
    assert figures is None and "exited 1" in reason
    del found[("staircase_drv4", "ss")]
    figures, reason = sweep.summary(found)
    assert figures is None and "staircase_drv4 at ss" in reason


# the committed results

def table_after(heading):
    lines = RESULTS.read_text().splitlines()
    start = lines.index(heading)
    rules = [k for k in range(start, len(lines)) if re.fullmatch(r"=+(  =+)*", lines[k])]
    return lines[rules[0]:rules[2] + 1]


def test_committed_sizes_are_the_chosen_ones():
    with open(ROOT / "cells" / "ugs_drv4.toml", "rb") as handle:
        committed = tomllib.load(handle)
    table = table_after("Chosen sizes")
    assert table[3:-1] == sweep.rst_table(
        ["switch", "type", "level", "W", "L", "fingers", "driver stages", "sense n, p"],
        sweep.size_rows(committed))[3:-1]
    assert (ROOT / "cells" / "ugs_drv4.toml").read_text() == sweep.dump_sizes(committed)


@pytest.fixture(scope="module")
def committed_run(tmp_path_factory):
    with open(ROOT / "cells" / "ugs_drv4.toml", "rb") as handle:
        committed = tomllib.load(handle)
    period = committed["step"]["period_ns"] * 1e-9
    with ThreadPoolExecutor(4) as pool:
        (found, reason), = sweep.evaluate([(committed, tmp_path_factory.mktemp("committed"))], period, pool,
                                          slow_energy=True)
    assert reason is None, reason
    return committed, found


def test_chosen_sizes_measure_as_committed(committed_run):
    _, found = committed_run
    table = table_after("Figures of the chosen sizes")
    assert table[3:-1] == sweep.rst_table(["figure", "tt", "ss"], sweep.figure_rows(found))[3:-1]


# Listed miss: the committed sizes were chosen at 3 ns before the search kept the first pulse at ss within
# min_pulse_width, and their first pulse takes about 20.9 ns against 20 (row min_pulse_width in signoff/pending).
@pytest.mark.xfail(strict=True, reason="the committed sizes miss the first-pulse budget at ss (design review F1)")
def test_chosen_sizes_meet_every_constraint_of_the_search(committed_run):
    committed, found = committed_run
    figures, reason = sweep.judged(found, committed)
    assert reason is None, reason
    assert sweep.score(figures, sweep.limits())[0] == 0
