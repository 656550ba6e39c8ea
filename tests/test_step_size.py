import pytest

from studies import step_size as study
from studies.step_size import Outcome, StudyError

DECK = """* bench
.param max_step=500p
.tran 10p 10n 0 {max_step}
.meas tran settle_error find v(pad) at=5n
.end
"""

STAIRCASE = """
  Measurements for Transient Analysis

off9                =   3.48907e-08
settle_error        =  9.07818e-02
dead_ps             =  8.24155e+02
float_move          =   failed
"""


def ran(bench="level", corner="tt", step=500e-12, **figures):
    values = {name: 0.01 for name in study.FIGURES[bench]} | figures
    return Outcome(bench, corner, step, "ran", figures=values)


# decks

def test_counted_deck_sets_the_step_and_the_count():
    lines = study.counted_deck(DECK, 200e-12, count=1234).splitlines()
    assert lines[-7:] == [".param max_step=200p", ".control", "stop after 1234", "run", "quit", ".endc", ".end"]
    assert lines[:4] == DECK.splitlines()[:4]


def test_counted_deck_without_end_fails():
    with pytest.raises(StudyError, match="no .end"):
        study.counted_deck(DECK.replace(".end", ""), 200e-12)


def test_counted_deck_with_its_own_control_block_fails():
    with pytest.raises(StudyError, match="control block"):
        study.counted_deck(DECK.replace(".end", ".control\nrun\n.endc\n.end"), 200e-12)


@pytest.mark.parametrize("text, value", [("500p", 500e-12), ("1n", 1e-9), ("50p, 2n", None)])
def test_steps_read(text, value):
    steps = study.parse_steps(text)
    if value is None:
        assert steps == (50e-12, 2e-9)
    else:
        assert steps == (pytest.approx(value),)


@pytest.mark.parametrize("text", ["500", "1u", "0p", "500p,,1n", "fast"])
def test_garbled_steps_fail(text):
    with pytest.raises(StudyError):
        study.parse_steps(text)


# runs

def test_stall_is_classed_with_its_time_and_node():
    text = ('doAnalyses: TRAN:  Timestep too small; time = 3.47941e-08, timestep = 6.25e-22: trouble with node '
            '"d.xdut.x161.d1#internal"\n')
    outcome = study.classify(1, text, "staircase_drv4", "ss", 500e-12, "run")
    assert outcome.state == "stalled"
    assert outcome.time == pytest.approx(34.7941e-9)
    assert outcome.node == "d.xdut.x161.d1#internal"
    assert outcome.cell() == "stalled at 34.8 ns"


def test_unparsed_stall_line_fails():
    with pytest.raises(StudyError, match="unparsed stall"):
        study.classify(1, "Timestep too small somewhere\n", "level", "tt", 500e-12, "run")


@pytest.mark.parametrize("points, state", [(study.COUNT, "not done"), (study.COUNT - 1, None)])
def test_count_reached_is_not_a_pass(points, state):
    text = f"1 : condition met: stop  after {points}\ndoAnalyses: pause requested\n"
    if state is None:
        with pytest.raises(StudyError, match="not 100000"):
            study.classify(0, text, "level", "tt", 500e-12, "run")
    else:
        outcome = study.classify(0, text, "level", "tt", 500e-12, "run")
        assert outcome.state == state
        assert outcome.cell() == f"not done in {study.COUNT} points"


def test_failed_run_without_a_stall_fails():
    with pytest.raises(StudyError, match="exited 1"):
        study.classify(1, "Error: unknown subckt\n", "level", "tt", 500e-12, "run")


def test_finished_run_reads_its_first_measurements():
    outcome = study.classify(0, STAIRCASE, "staircase_drv4", "ss", 500e-12, "run")
    assert outcome.state == "ran"
    assert outcome.figures == {"settle_error": pytest.approx(0.0907818), "float_move": None, "dead_ps": 824.155}
    assert outcome.cell() == "ran, no float_move"


def test_finished_run_without_measurements_fails():
    with pytest.raises(StudyError, match="no measurements"):
        study.classify(0, "No. of Data Rows : 809\n", "staircase_drv4", "ss", 500e-12, "run")


def test_finished_run_without_a_figure_fails():
    with pytest.raises(StudyError, match="no figure float_move"):
        study.classify(0, STAIRCASE.replace("float_move", "floating"), "staircase_drv4", "ss", 500e-12, "run")


def test_garbled_figure_fails():
    with pytest.raises(StudyError, match="reads"):
        study.classify(0, STAIRCASE.replace("8.24155e+02", "8.2x"), "staircase_drv4", "ss", 500e-12, "run")


def test_figure_printed_twice_fails():
    with pytest.raises(StudyError, match="twice"):
        study.classify(0, STAIRCASE + "dead_ps = 1\n", "staircase_drv4", "ss", 500e-12, "run")


# choice

def test_clean_steps_need_every_run():
    stalled = Outcome("staircase_drv4", "ss", 200e-12, "stalled", time=1e-8, node="n")
    outcomes = [ran(step=200e-12), stalled, ran(step=500e-12), ran("staircase_drv4", "ss", 500e-12)]
    assert study.clean_steps(outcomes) == [500e-12]
    assert study.clean_steps(list(reversed(outcomes))) == [500e-12]


def test_clean_steps_refuse_a_run_without_a_figure():
    outcomes = [ran(step=200e-12), ran("staircase_drv4", "ss", 200e-12, float_move=None)]
    assert study.clean_steps(outcomes) == []


def test_clean_steps_refuse_a_counted_run():
    outcomes = [ran(step=1e-9), Outcome("interlock", "tt", 1e-9, "not done")]
    assert study.clean_steps(outcomes) == []


def test_clean_steps_of_no_runs_fail():
    with pytest.raises(StudyError, match="no runs"):
        study.clean_steps([])


def test_report_names_every_bench_and_corner():
    outcomes = [ran(bench, corner, step) for bench in study.FIGURES for corner in study.CORNER_NAMES
                for step in (100e-12, 1e-9)]
    text = study.report(outcomes, (100e-12, 1e-9))
    for bench in study.FIGURES:
        assert text.count(f"{bench} ") >= 2
    assert "Maximum steps with which every run ran: 100 ps, 1 ns." in text


@pytest.mark.parametrize("count, state", [(100000, "ran"), (50, "not done")])
def test_counted_run_in_ngspice(tmp_path, count, state):
    deck = tmp_path / "run.sp"
    deck.write_text("* rc\n.include cells.spice\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)\nR1 a pad 1k\nC1 pad 0 1p\n"
                    ".tran 10p 20n 0 {max_step}\n.meas tran max_error max v(pad)\n.end\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "init").write_text("set num_threads=1\n")
    files = {"deck": deck, "cells": tmp_path / "cells.spice", "init": tmp_path / "init"}
    outcome = study.counted_run("level", "tt", 100e-12, files, tmp_path / "run", count)
    assert outcome.state == state
    if state == "ran":
        assert outcome.figures["max_error"] == pytest.approx(1.0, abs=0.01)
