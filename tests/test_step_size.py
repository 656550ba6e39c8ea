import subprocess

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


SHIFT = 23e-12


def ran(bench="level", corner="tt", step=500e-12, offset=0.0, **figures):
    values = {name: 0.01 for name in study.FIGURES[bench]} | figures
    return Outcome(bench, corner, step, offset, "ran", figures=values)


def every_run(steps):
    return [ran(bench, corner, step, offset) for step in steps for bench in study.FIGURES
            for corner in study.CORNER_NAMES for offset in study.OFFSETS]


def replaced(outcomes, new):
    key = (new.bench, new.corner, new.step, new.offset)
    return [new if (outcome.bench, outcome.corner, outcome.step, outcome.offset) == key else outcome
            for outcome in outcomes]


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


# offsets

@pytest.mark.parametrize("line, expected", [
    ("Vs1 s1 0 PWL(0 0 {hold} 0 {hold+edge} {vddio})",
     "Vs1 s1 0 PWL({(0)+23p} 0 {(hold)+23p} 0 {(hold+edge)+23p} {vddio})"),
    ("Vs1 s1 0 pwl (0, 0, 5n, 1.2)", "Vs1 s1 0 pwl({(0)+23p} 0 {(5n)+23p} 1.2)"),
    ("Vs4 s4 0 PULSE(0 {vddio} {4*hold} {edge} {edge} {hold-edge} {8*hold})",
     "Vs4 s4 0 PULSE(0 {vddio} {(4*hold)+23p} {edge} {edge} {hold-edge} {8*hold})"),
    ("Ibias b 0 PULSE(0 1m 'delay' 1n 1n 5n 20n)", "Ibias b 0 PULSE(0 1m {(delay)+23p} 1n 1n 5n 20n)"),
    ("Vt1 t1 0 {step}", "Vt1 t1 0 {step}"),
    ("Bs0 s0 0 V=pwl(time, 0, 0, 1n, 1.2)", "Bs0 s0 0 V=pwl((time-23p), 0, 0, 1n, 1.2)"),
    ("Bgap1 gap1 0 V=v(pad)-v(t1)", "Bgap1 gap1 0 V=v(pad)-v(t1)"),
    (".meas tran pad1 find v(pad) at={1*hold-edge}", ".meas tran pad1 find v(pad) at={(1*hold-edge)+23p}"),
    (".meas tran high9 max v(pad_high) from={9*hold} to={10*hold}",
     ".meas tran high9 max v(pad_high) from={(9*hold)+23p} to={(10*hold)+23p}"),
    (".meas tran overlap integ par('(v(g1) > threshold) * (v(t3) > threshold)') from=0 to={first_end}",
     ".meas tran overlap integ par('(v(g1) > threshold) * (v(t3) > threshold)') from={(0)+23p} "
     "to={(first_end)+23p}"),
    (".meas tran off1 when par('v(g0)-v(iovss)')={threshold} fall=1 td={1*hold}",
     ".meas tran off1 when par('v(g0)-v(iovss)')={threshold} fall=1 td={(1*hold)+23p}"),
    (".meas tran dead1_ps param='(on1-off1)*1e12'", ".meas tran dead1_ps param='(on1-off1)*1e12'"),
    (".tran 10p {26*hold} 0 {max_step}", ".tran 10p {(26*hold)+23p} 0 {max_step}"),
])
def test_shift_of_each_kind_of_line(line, expected):
    assert study.shifted_deck(f"* title\n{line}\n.end\n", SHIFT) == f"* title\n{expected}\n.end\n"


def test_shift_joins_a_continued_line_and_keeps_the_rest():
    deck = "ugs_drv4 bench\nVs1 s1 0 PWL(0 0 {hold} 0\n+ {hold+edge} {vddio})\nCload pad 0 {cload}\n.end\n"
    expected = ("ugs_drv4 bench\nVs1 s1 0 PWL({(0)+23p} 0 {(hold)+23p} 0 {(hold+edge)+23p} {vddio})\n"
                "Cload pad 0 {cload}\n.end\n")
    assert study.shifted_deck(deck, SHIFT) == expected


def test_offset_of_zero_leaves_the_deck():
    deck = DECK.replace(".end", "Vs0 s0 0 PULSE(0 1 1n 1n 1n 5n 20n)\nVx x 0 SIN(0 1 1meg)\n.end")
    assert study.shifted_deck(deck, 0.0) == deck


@pytest.mark.parametrize("line", [
    "Vx x 0 SIN(0 1 1meg)",
    "Vx x 0 sin (0 1 1meg)",
    "Vs0 s0 0 PWL FILE=stimulus.txt",
    "Vs0 s0 0 PWL(0 0 1n)",
    "Vs0 s0 0 PWL(0 0 1n 1) r=0",
    "Vs0 s0 0 PWL(0 0 hold 1)",
    "Vs0 s0 0 PWL(0 0 {hold 1)",
    "Vs0 s0 0 PULSE(0)",
    ".meas tran pad1 find v(pad) at = 5n",
    ".meas dc pad1 find v(pad) at=1",
    "Eramp ramp 0 vol='time*1e9'",
    "a1 [s0] [d0] stimulus",
])
def test_line_the_shift_cannot_parse_fails(line):
    with pytest.raises(StudyError, match="cannot shift"):
        study.shifted_deck(f"* title\n{line}\n.end\n", SHIFT)


def test_included_file_with_a_source_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n.subckt cell a\nR1 a 0 1k\n.ends\n")
    (tmp_path / "stimulus.inc").write_text("Vs0 s0 0 PWL(0 0 1n 1)\n")
    study.check_includes(".include cells.spice\n", tmp_path, SHIFT)
    with pytest.raises(StudyError, match="offset would move"):
        study.check_includes(".include cells.spice\n.include stimulus.inc\n", tmp_path, SHIFT)
    with pytest.raises(StudyError, match="no file"):
        study.check_includes(".include missing.spice\n", tmp_path, SHIFT)


def test_shifted_deck_moves_its_waveforms_in_ngspice(tmp_path):
    deck = ("* shift\n.param hold=1n edge=100p\n"
            "Va a 0 PWL(0 0 {hold} 0 {hold+edge} 1)\nVb b 0 PULSE(0 1 {hold} {edge} {edge} 1n 4n)\n"
            "Bc c 0 V=pwl(time, 0, 0, 1n, 0, 1.1n, 1)\nRa a 0 1k\nRb b 0 1k\nRc c 0 1k\n.tran 1p 2n 0 10p\n"
            ".meas tran a_edge find v(a) at={hold+edge/2}\n.meas tran b_edge find v(b) at={hold+edge/2}\n"
            ".meas tran c_edge find v(c) at={hold+edge/2}\n.end\n")
    # fixed probes are added after the shift, so they stay at 1.05 ns
    probes = "".join(f".meas tran {node}_fixed find v({node}) at=1.05n\n" for node in "abc")
    found = {}
    for name, offset in (("plain", 0.0), ("shifted", 41e-12)):
        (tmp_path / f"{name}.sp").write_text(study.shifted_deck(deck, offset).replace(".end\n", probes + ".end\n"))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        for line in result.stdout.splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].endswith(("_edge", "_fixed")):
                found[name, words[0]] = float(words[2])
    for node in "abc":
        assert found["plain", f"{node}_edge"] == pytest.approx(0.5, abs=1e-6)
        assert found["plain", f"{node}_fixed"] == pytest.approx(0.5, abs=1e-6)
        assert found["shifted", f"{node}_edge"] == pytest.approx(0.5, abs=1e-6)
        assert found["shifted", f"{node}_fixed"] == pytest.approx(0.09, abs=1e-6)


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
    outcome = study.classify(1, text, "staircase_drv4", "ss", 500e-12, 0.0)
    assert outcome.state == "stalled"
    assert outcome.time == pytest.approx(34.7941e-9)
    assert outcome.node == "d.xdut.x161.d1#internal"
    assert outcome.cell() == "stalled at 34.8 ns"


def test_unparsed_stall_line_fails():
    with pytest.raises(StudyError, match="unparsed stall"):
        study.classify(1, "Timestep too small somewhere\n", "level", "tt", 500e-12, 0.0)


@pytest.mark.parametrize("points, state", [(study.COUNT, "not done"), (study.COUNT - 1, None)])
def test_count_reached_is_not_a_pass(points, state):
    text = f"1 : condition met: stop  after {points}\ndoAnalyses: pause requested\n"
    if state is None:
        with pytest.raises(StudyError, match="not 100000"):
            study.classify(0, text, "level", "tt", 500e-12, 0.0)
    else:
        outcome = study.classify(0, text, "level", "tt", 500e-12, 0.0)
        assert outcome.state == state
        assert outcome.cell() == f"not done in {study.COUNT} points"


def test_failed_run_without_a_stall_fails():
    with pytest.raises(StudyError, match="exited 1"):
        study.classify(1, "Error: unknown subckt\n", "level", "tt", 500e-12, 0.0)


def test_finished_run_reads_its_first_measurements():
    outcome = study.classify(0, STAIRCASE, "staircase_drv4", "ss", 500e-12, 0.0)
    assert outcome.state == "ran"
    assert outcome.figures == {"settle_error": pytest.approx(0.0907818), "float_move": None, "dead_ps": 824.155}
    assert outcome.cell() == "ran, no float_move"


def test_finished_run_without_measurements_fails():
    with pytest.raises(StudyError, match="no measurements"):
        study.classify(0, "No. of Data Rows : 809\n", "staircase_drv4", "ss", 500e-12, 0.0)


def test_finished_run_without_a_figure_fails():
    with pytest.raises(StudyError, match="no figure float_move"):
        study.classify(0, STAIRCASE.replace("float_move", "floating"), "staircase_drv4", "ss", 500e-12, 0.0)


def test_garbled_figure_fails():
    with pytest.raises(StudyError, match="reads"):
        study.classify(0, STAIRCASE.replace("8.24155e+02", "8.2x"), "staircase_drv4", "ss", 500e-12, 0.0)


def test_figure_printed_twice_fails():
    with pytest.raises(StudyError, match="twice"):
        study.classify(0, STAIRCASE + "dead_ps = 1\n", "staircase_drv4", "ss", 500e-12, 0.0)


# choice

def test_clean_steps_keep_a_step_that_every_offset_ran():
    assert study.clean_steps(every_run((200e-12, 500e-12)), (200e-12, 500e-12)) == [200e-12, 500e-12]


@pytest.mark.parametrize("order", [list, lambda outcomes: list(reversed(outcomes))])
def test_clean_steps_drop_a_step_that_one_offset_stalled(order):
    stalled = Outcome("staircase_drv4", "ss", 200e-12, 41e-12, "stalled", time=1e-8, node="n")
    outcomes = order(replaced(every_run((200e-12, 500e-12)), stalled))
    assert study.clean_steps(outcomes, (200e-12, 500e-12)) == [500e-12]


def test_clean_steps_refuse_a_run_without_a_figure():
    outcomes = replaced(every_run((200e-12,)), ran("staircase_drv4", "ss", 200e-12, 67e-12, float_move=None))
    assert study.clean_steps(outcomes, (200e-12,)) == []


def test_clean_steps_refuse_a_counted_run():
    outcomes = replaced(every_run((1e-9,)), Outcome("interlock", "tt", 1e-9, 23e-12, "not done"))
    assert study.clean_steps(outcomes, (1e-9,)) == []


def test_clean_steps_of_no_runs_fail():
    with pytest.raises(StudyError, match="no runs"):
        study.clean_steps([], (200e-12,))


def test_clean_steps_with_a_missing_run_fail():
    outcomes = [outcome for outcome in every_run((200e-12,))
                if (outcome.bench, outcome.corner, outcome.offset) != ("energy_drv4", "ss", 67e-12)]
    with pytest.raises(StudyError, match="no outcome of energy_drv4 at ss, 200 ps, offset 67 ps"):
        study.clean_steps(outcomes, (200e-12,))


@pytest.mark.parametrize("extra, message", [
    (ran(offset=23e-12), "given twice"),
    (ran(offset=10e-12), "not a run of the study"),
    (ran(step=300e-12), "not a run of the study"),
    (Outcome("reversal", "tt", 500e-12, 0.0, "ran"), "not a run of the study"),
])
def test_clean_steps_with_a_garbled_run_fail(extra, message):
    with pytest.raises(StudyError, match=message):
        study.clean_steps(every_run((500e-12,)) + [extra], (500e-12,))


def test_clean_steps_with_an_unknown_state_fail():
    outcomes = replaced(every_run((500e-12,)), Outcome("level", "tt", 500e-12, 0.0, "paused"))
    with pytest.raises(StudyError, match="no state 'paused'"):
        study.clean_steps(outcomes, (500e-12,))


def test_report_names_every_bench_corner_and_offset():
    stalled = Outcome("energy_drv4", "ss", 100e-12, 67e-12, "stalled", time=40.1e-9, node="d.xdut.x157.d1#internal")
    outcomes = replaced(every_run((100e-12, 1e-9)), stalled)
    text = study.report(outcomes, (100e-12, 1e-9))
    for bench in study.FIGURES:
        assert text.count(f"{bench} ") >= 2 * len(study.OFFSETS)
    assert "energy_drv4     ss      67 ps   stalled at 40.1 ns  ran" in text
    assert "Maximum steps with which every run ran: 1 ns." in text
    assert "Nodes named by the stalls: ``d.xdut.x157.d1#internal``." in text


@pytest.mark.parametrize("count, state, offset", [(100000, "ran", 0.0), (100000, "ran", 23e-12), (50, "not done", 0.0)])
def test_counted_run_in_ngspice(tmp_path, count, state, offset):
    deck = tmp_path / "run.sp"
    deck.write_text("* rc\n.include cells.spice\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)\nR1 a pad 1k\nC1 pad 0 1p\n"
                    ".tran 10p 20n 0 {max_step}\n.meas tran max_error max v(pad)\n.end\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "init").write_text("set num_threads=1\n")
    files = {"deck": deck, "cells": tmp_path / "cells.spice", "init": tmp_path / "init"}
    outcome = study.counted_run("level", "tt", 100e-12, offset, files, tmp_path / "run", count)
    assert (outcome.state, outcome.offset) == (state, offset)
    if state == "ran":
        assert outcome.figures["max_error"] == pytest.approx(1.0, abs=0.01)
