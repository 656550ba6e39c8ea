import math
import subprocess

import pytest

from studies import diode_stall as study
from support import ROOT

RESULTS = ROOT / "doc" / "studies" / "diode_stall_results.rst"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
FALL = study.RAMPS[0]


def sweep_text(currents, start=0.1, step=1e-3):
    return "".join(f" {start + k * step:.8e} {current:.8e} {start + k * step:.8e} 0.0\n"
                   for k, current in enumerate(currents))


def staircase(steps):
    currents = [0.0]
    for step in steps:
        currents.append(currents[-1] + step)
    return [0.1 + k * 1e-3 for k in range(len(currents))], currents


def finished(stdout="", stderr="", code=0):
    return subprocess.CompletedProcess(["ngspice"], code, stdout, stderr)


# whole study

def test_study_rebuilds_its_committed_results(tmp_path):
    out = tmp_path / "diode_stall_results.rst"
    assert study.main(["--work", str(tmp_path / "work"), "--results", str(out)]) == 0
    assert out.read_bytes() == RESULTS.read_bytes()


def test_missing_results_folder_fails_before_any_run(tmp_path, capsys):
    assert study.main(["--work", str(tmp_path / "work"), "--results", str(tmp_path / "none" / "r.rst")]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("diode_stall: output folder")
    assert not (tmp_path / "work").exists()


# hand figures and the real sweep

def test_hand_figures_of_darea():
    card = study.kit_devices()["dantenna"][0].card
    assert card.name == "darea"
    # n = 1.009 at 398.15 K; bv_T = 11.64 - 0.001 * (125 - 27) = 11.542 V; nbv = 48.9, ibv = 3.458e-7 A
    vt = BOLTZMANN_OVER_CHARGE * 398.15
    knee = 3 * 1.009 * vt
    assert study.knee(card, 125) == pytest.approx(knee, rel=1e-6)
    breakdown, current = study.soft_breakdown(card, 125)
    assert breakdown == pytest.approx(11.542)
    assert current == pytest.approx(3.458e-7 * math.exp(-(11.542 - knee) / (48.9 * vt)), rel=1e-6)
    assert current == pytest.approx(3.79e-10, rel=0.01)


def test_dc_jump_at_ss_against_hand_calculation(tmp_path):
    devices = study.kit_devices()["dantenna"]
    found = study.dc_run("dantenna", devices, "ss", tmp_path)
    card = devices[0].card
    _, formula = study.soft_breakdown(card, 125)
    assert found.jump.position == pytest.approx(study.knee(card, 125), abs=1e-4)
    assert found.jump.size == pytest.approx(formula, rel=0.05)
    assert found.charge_step == pytest.approx(card.value("tt") * found.jump.size, rel=0.05)


# jump finder

@pytest.mark.parametrize("factor, found", [(1.001, True), (0.999, False)])
def test_jump_just_past_and_short_of_the_ratio(factor, found):
    voltages, currents = staircase([1.0, 1.0, study.JUMP_RATIO * factor, 1.0, 1.0])
    jump = study.find_jump(voltages, currents)
    if found:
        assert jump.index == 2 and jump.below == pytest.approx(0.102) and jump.above == pytest.approx(0.103)
        assert jump.size == pytest.approx(study.JUMP_RATIO * factor)
    else:
        assert jump is None


@pytest.mark.parametrize("steps, index", [([1.0, 500.0, 1.0, 1.0, 300.0, 1.0], 1),
                                          ([1.0, 300.0, 1.0, 1.0, 500.0, 1.0], 4)])
def test_larger_of_two_jumps_in_either_order(steps, index):
    voltages, currents = staircase(steps)
    jump = study.find_jump(voltages, currents)
    assert jump.index == index and jump.size == pytest.approx(500.0) and jump.ratio == pytest.approx(500.0)


def test_falling_jump_counts_by_its_size():
    voltages, currents = staircase([1.0, -400.0, 1.0, 300.0, 1.0])
    jump = study.find_jump(voltages, currents)
    assert jump.index == 1 and jump.size == pytest.approx(-400.0)


def test_smooth_sweep_has_no_jump():
    voltages = [0.02 + k * 1e-4 for k in range(1801)]
    currents = [1e-12 * (1 + math.exp(voltage / 0.03)) + 1e-12 * voltage for voltage in voltages]
    assert study.find_jump(voltages, currents) is None


def test_sweep_file_is_read_in_order():
    sweep = study.read_sweep(sweep_text([1e-12, 2e-12, 5e-10]))
    assert sweep.voltages == pytest.approx([0.1, 0.101, 0.102])
    assert sweep.currents == pytest.approx([1e-12, 2e-12, 5e-10])
    assert sweep.charges == [0.0, 0.0, 0.0]


SWEEP_LINES = [" 1.0e-01 1.0e-12 1.0e-01 0", " 1.1e-01 1.0e-12 1.1e-01 0", " 1.2e-01 1.0e-12 1.2e-01 0"]


@pytest.mark.parametrize("line, text, words", [
    (0, " 1.0e-01 1.0e-12 1.0e-01", "unparsed line 1"),
    (1, " 1.1e-01 abc 1.1e-01 0", "line 2 holds a field that is not a number"),
    (1, " 1.1e-01 nan 1.1e-01 0", "not a finite number"),
    (1, " 1.1e-01 1.0e-12 1.2e-01 0", "two sweep voltages"),
    (1, " 1.0e-01 1.0e-12 1.0e-01 0", "does not rise at line 2"),
    (2, "", "2 sweep points, at least 3"),
])
def test_garbled_sweep_fails(line, text, words):
    lines = list(SWEEP_LINES)
    lines[line] = text
    assert len(study.read_sweep("\n".join(SWEEP_LINES) + "\n").voltages) == 3
    with pytest.raises(study.StudyError, match=words):
        study.read_sweep("\n".join(lines) + "\n")


def test_empty_sweep_fails():
    with pytest.raises(study.StudyError, match="0 sweep points"):
        study.read_sweep("")


def test_too_few_points_for_the_finder_fail():
    with pytest.raises(study.StudyError, match="2 sweep points"):
        study.find_jump([0.1, 0.2], [0.0, 1.0])
    with pytest.raises(study.StudyError, match="3 sweep voltages against 2 currents"):
        study.find_jump([0.1, 0.2, 0.3], [0.0, 1.0])


# the kit's cards

def test_subcircuits_list_their_area_diode_first():
    devices = study.kit_devices()
    assert [(device.instance, device.card.name) for device in devices["dantenna"]] == [
        ("d1", "darea"), ("d2", "dperim"), ("d3", "dcorner")]
    assert devices["dpantenna"][0].card.name == "dparea"
    assert devices["dantenna"][0].card.value("tt") == pytest.approx(7.009e-7)
    assert devices["dantenna"][0].card.value("nbv") == pytest.approx(48.9)


LIBRARY = """.MODEL dx D (tnom=27 is=1E-019 n=1.009 bv=11.64 ibv=3.458E-007 tcv=0.001 nbv = 48.9)
.MODEL dy D (tnom=27 is=1E-021 n=1.02)
.subckt dantenna 1 2
.params l=780n w=780n DEV_A=(l*w)/1p DEV_P=(l+w)/0.5u
D1 1 2 dx area=DEV_A
D2 1 2 dy area=DEV_P
.ends dantenna
"""


@pytest.mark.parametrize("old, new, words", [
    ("D1 1 2 dx area=DEV_A", "D1 1 2 dx area=DEV_P", "no single diode scaled by DEV_A"),
    ("D2 1 2 dy", "D2 1 2 dz", "no model card dz"),
    (".subckt dantenna", ".subckt dother", "no subcircuit dantenna"),
    ("n=1.02)", "n=1.0x2)", "model dy gives n as '1.0x2'"),
])
def test_garbled_library_fails(old, new, words):
    assert study.read_devices(LIBRARY, "dantenna")[0].card.name == "dx"
    with pytest.raises(study.StudyError, match=words):
        study.read_devices(LIBRARY.replace(old, new), "dantenna")


def test_card_without_a_parameter_fails():
    card = study.read_devices(LIBRARY, "dantenna")[1].card
    with pytest.raises(study.StudyError, match="model dy has no bv"):
        study.soft_breakdown(card, 125)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(study.StudyError, match="kit ihp-sg13g2 not installed"):
        study.kit_devices(tmp_path)
    with pytest.raises(study.StudyError, match="kit ihp-sg13g2 not installed"):
        study.diode_lines("ss", tmp_path)


# transient outcomes

STALL = ('doAnalyses: TRAN:  Timestep too small; time = 2.09715e-08, timestep = 1.25e-22: '
         'trouble with node "d.x1.d1#internal"\n')


def test_stall_gives_time_and_node_and_reads_no_figure():
    result = finished("points = 2.28e+02\nlast = failed\n", STALL + "run simulation(s) aborted\n", code=1)
    found = study.classify(result, "run", "ss", FALL, 1e-10)
    assert (found.state, found.time, found.node, found.points) == ("stalled", 2.09715e-08, "d.x1.d1#internal", None)


def test_count_reached_is_not_done_and_reads_no_figure():
    result = finished("points = 1.0e+05\nlast = failed\n", f"1 : condition met: stop  after {study.COUNT}\n")
    found = study.classify(result, "run", "ss", FALL, 1e-10)
    assert found.state == "not done" and found.points is None
    assert found.cell() == f"not done in {study.COUNT} points"


def test_run_to_its_stop_time_ran():
    found = study.classify(finished(f"points = 96\nlast = {FALL.stop:.6e}\n"), "run", "tt", FALL, 5e-10)
    assert (found.state, found.points) == ("ran", 96)


@pytest.mark.parametrize("result, words", [
    (finished(f"points = 96\nlast = {FALL.stop * 0.99:.6e}\n"), "the run ends at"),
    (finished("points = 96\n"), "no figure last"),
    (finished(f"points = 96\nlast = {FALL.stop:.6e}\n", "fatal\n", code=1), "exited 1 without a stall"),
    (finished("", "Timestep too small somewhere\n", code=1), "unparsed stall line"),
    (finished("", "1 : condition met: stop  after 50\n"), "stopped after 50 points"),
])
def test_unexplained_end_fails(result, words):
    with pytest.raises(study.StudyError, match=words):
        study.classify(result, "run", "tt", FALL, 5e-10)


def test_real_fall_stalls_at_the_area_diode(tmp_path):
    found = study.transient_run(FALL, 1e-10, "ss", tmp_path)
    assert found.state == "stalled" and found.node == "d.x1.d1#internal"
    knee = study.knee(study.kit_devices()["dantenna"][0].card, 125)
    assert FALL.pad(found.time) == pytest.approx(knee, abs=0.01)


def test_pad_by_hand():
    # 20 mV/ns through 1 kohm into 5 pF: 0.1 V behind the source, less 0.1 exp(-t/5 ns)
    assert FALL.pad(0.5e-9) == 0.4
    assert FALL.pad(21e-9) == pytest.approx(0.1 * (1 - math.exp(-4)), rel=1e-9)
    assert FALL.pad(26e-9) == pytest.approx(0.1 * (1 - math.exp(-4)) * math.exp(-1), rel=1e-9)
    assert FALL.stop == pytest.approx(41e-9)
