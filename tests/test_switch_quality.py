import math
from dataclasses import dataclass

import pytest

from studies import spice
from studies import switch_quality as study
from support import ROOT, run_module
from tech.kitfiles import KitError, write_atomic


@dataclass(frozen=True)
class IdealSwitch:
    ohm: float = 2000.0
    farad: float = 20e-15
    name: str = "ideal"
    label: str = "ideal"
    devices = ()

    def lines(self, drain, source, scale=1.0):
        return [f"Rswitch {drain} {source} {self.ohm / scale:.7g}", f"Cgate gn 0 {self.farad * scale:.7g}"]


def fake_run(found):
    def run(deck, folder, name="deck", pdk_root=None):
        return dict(found)
    return run


def flat_sweep(ohm=1000.0, farad=10e-15):
    return study.Sweep([ohm] * 9, [farad] * 9)


# whole study

def test_study_rebuilds_committed_tables(tmp_path):
    gate_table = tmp_path / "gate.toml"
    results = tmp_path / "results.rst"
    result = run_module("studies.switch_quality", "--jobs", "4", "--work", str(tmp_path / "work"),
                        "--gate-table", str(gate_table), "--results", str(results),
                        "--plot", str(tmp_path / "plot.png"))
    assert result.returncode == 0, result.stderr
    assert gate_table.read_bytes() == (ROOT / "model" / "gate.toml").read_bytes()
    assert results.read_bytes() == (ROOT / "doc" / "studies" / "switch_quality_results.rst").read_bytes()
    assert (tmp_path / "plot.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# choice of type

def test_choice_takes_least_worst_in_either_order():
    cases = {"nmos": [4e-12, 9e-12], "pmos": [8e-12, 7e-12], "tg1": [math.inf], "tg2": [30e-12]}
    assert study.choose(cases) == "pmos"
    cases = {"nmos": [7e-12, 8e-12], "pmos": [9e-12, 4e-12], "tg1": [math.inf], "tg2": [30e-12]}
    assert study.choose(cases) == "nmos"


def test_choice_tie_goes_to_first_listed():
    cases = {"nmos": [math.inf], "pmos": [5e-12], "tg1": [5e-12], "tg2": [6e-12]}
    assert study.choose(cases) == "pmos"
    assert study.choose(cases, types=("tg1", "pmos")) == "tg1"


def test_choice_needs_every_type():
    with pytest.raises(study.StudyError, match="tg2"):
        study.choose({"nmos": [1e-12], "pmos": [1e-12], "tg1": [1e-12]})
    with pytest.raises(study.StudyError, match="pmos"):
        study.choose({"nmos": [1e-12], "pmos": [], "tg1": [1e-12], "tg2": [1e-12]})


def test_choice_fails_when_no_type_reaches_the_level():
    with pytest.raises(study.StudyError, match="no switch type"):
        study.choose({name: [math.inf] for name in study.TYPE_NAMES})


# measurement against an ideal switch

def test_ideal_switch_gives_its_own_figures(tmp_path):
    switch = IdealSwitch()
    reference = study.sweep(switch, "ss", tmp_path / "sweep")
    for k in study.EIGHTHS:
        assert reference.resistance[k] == pytest.approx(2000.0, rel=0.01)
        assert reference.capacitance[k] == pytest.approx(20e-15, rel=0.01)
        assert reference.quality(k) == pytest.approx(40e-12, rel=0.01)
    for steps, level, direction in [(4, 2, "falling"), (8, 8, "rising")]:
        found = study.step(switch, "ss", steps, level, direction, reference, tmp_path / f"{steps}_{level}")
        assert found.ratio == pytest.approx(1.0, rel=0.01)
        assert found.p_step == pytest.approx(40e-12, rel=0.01)


def test_step_arithmetic_against_hand_calculation(monkeypatch, tmp_path):
    # N = 4 into level 2 at tt: C_s = 3.75 pF and R_step = 1.5 * 167 ohm, so t_3 = 3 * 250.5 ohm * 3.75 pF
    # after the middle of the gate edge, and p_step = 1.5 * 1000 ohm * 10 fF
    settle = 5e-12 + 3 * 250.5 * 3.75e-12
    figures = {"gap_start": 0.825, "share_end": 1e-4, "settle": settle, "vds_n": 0.8, "vdss_n": 0.8}
    monkeypatch.setattr(study.spice, "run", fake_run(figures))
    found = study.step(study.NMOS, "tt", 4, 2, "falling", flat_sweep(), tmp_path)
    assert found.ratio == pytest.approx(1.5, rel=1e-9)
    assert found.p_step == pytest.approx(15e-12, rel=1e-9)
    assert found.saturated == {"n": True}


def test_step_just_short_of_settled_is_unusable(monkeypatch, tmp_path):
    figures = {"gap_start": 0.825, "share_end": study.SETTLED * 1.001, "vds_n": 0.79, "vdss_n": 0.8}
    monkeypatch.setattr(study.spice, "run", fake_run(figures))
    found = study.step(study.NMOS, "tt", 4, 2, "falling", flat_sweep(), tmp_path)
    assert found.ratio is None and found.p_step == math.inf
    assert found.saturated == {"n": False}


def test_step_that_starts_away_from_its_gap_fails(monkeypatch, tmp_path):
    figures = {"gap_start": 0.825 * 1.0011, "share_end": 1e-4, "settle": 2e-9, "vds_n": 0.8, "vdss_n": 0.5}
    monkeypatch.setattr(study.spice, "run", fake_run(figures))
    with pytest.raises(study.StudyError, match="starts"):
        study.step(study.NMOS, "tt", 4, 2, "falling", flat_sweep(), tmp_path)


def test_step_outside_the_staircase_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot be reached"):
        study.step(study.NMOS, "tt", 4, 0, "rising", flat_sweep(), tmp_path)
    with pytest.raises(study.StudyError, match="cannot be reached"):
        study.step(study.NMOS, "tt", 4, 4, "falling", flat_sweep(), tmp_path)


def test_off_display_just_past_one_nanosecond():
    assert study.picoseconds(1e-9) == "1000"
    assert study.picoseconds(1.001e-9) == "off"
    assert not study.is_off(1e-9) and study.is_off(1.001e-9)


# second simulation of physical points

def test_nmos_into_first_level_stays_near_small_signal(tmp_path):
    reference = study.sweep(study.NMOS, "tt", tmp_path / "sweep")
    found = study.step(study.NMOS, "tt", 8, 1, "rising", reference, tmp_path / "step")
    assert found.saturated == {"n": False}
    assert 0.8 <= found.ratio <= 1.25


def test_gate_capacitance_scales_with_width(tmp_path):
    narrow = study.sweep(study.Switch("nmos5", "NMOS 5 um", nmos=1.0, width=5.0), "tt", tmp_path / "narrow")
    wide = study.sweep(study.NMOS, "tt", tmp_path / "wide")
    for k in (0, 4, 8):
        assert wide.capacitance[k] / narrow.capacitance[k] == pytest.approx(2.0, rel=0.05)


# bad inputs

def test_missing_figure_names_it(monkeypatch, tmp_path):
    monkeypatch.setattr(study.spice, "run", fake_run({"gap_start": 0.825, "share_end": 0.5}))
    with pytest.raises(study.StudyError, match="no figure vds_n, vdss_n"):
        study.step(study.NMOS, "tt", 4, 2, "falling", flat_sweep(), tmp_path)


def test_settled_step_without_settle_time_fails(monkeypatch, tmp_path):
    figures = {"gap_start": 0.825, "share_end": 1e-4, "vds_n": 0.8, "vdss_n": 0.5}
    monkeypatch.setattr(study.spice, "run", fake_run(figures))
    with pytest.raises(study.StudyError, match="no figure settle"):
        study.step(study.NMOS, "tt", 4, 2, "falling", flat_sweep(), tmp_path)


def test_garbled_figure_fails_the_command(monkeypatch, tmp_path, capsys):
    def garbled(deck, folder, name="deck", pdk_root=None):
        return spice.figures("r0_0 = 1.2e+03\nqn_0 = 4.4e-14x\n", name)
    monkeypatch.setattr(study.spice, "run", garbled)
    outputs = [tmp_path / "gate.toml", tmp_path / "results.rst", tmp_path / "plot.png"]
    code = study.main(["--work", str(tmp_path / "work"), "--gate-table", str(outputs[0]),
                       "--results", str(outputs[1]), "--plot", str(outputs[2])])
    assert code == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("switch_quality: sweep_") and "qn_0 reads '4.4e-14x'" in lines[0]
    assert not any(path.exists() for path in outputs)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no corner 'ff'"):
        study.sweep(study.NMOS, "ff", tmp_path)


@pytest.mark.parametrize("option, value, words", [
    ("--jobs", "0", "--jobs must be at least 1"),
    ("--results", "nofolder/results.rst", "output folder"),
])
def test_command_rejects_bad_options(tmp_path, capsys, option, value, words):
    arguments = {"--work": str(tmp_path / "work"), "--gate-table": str(tmp_path / "gate.toml"),
                 "--results": str(tmp_path / "results.rst"), "--plot": str(tmp_path / "plot.png")}
    arguments[option] = value if option == "--jobs" else str(tmp_path / value)
    assert study.main([item for pair in arguments.items() for item in pair]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("switch_quality: ") and words in lines[0]
    assert sorted(path.name for path in tmp_path.iterdir()) == []


# plot writer

def test_plot_bytes_are_written_as_they_are(tmp_path):
    data = bytes(range(256)) + b"\r\n\n"
    path = tmp_path / "plot.png"
    write_atomic(path, data)
    assert path.read_bytes() == data
    assert list(tmp_path.iterdir()) == [path]


def test_plot_into_a_missing_folder_fails(tmp_path):
    with pytest.raises(KitError, match="output folder"):
        write_atomic(tmp_path / "none" / "plot.png", b"\x89PNG")
