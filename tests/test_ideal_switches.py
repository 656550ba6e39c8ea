import pytest

from benches.ideal import run as ideal
from benches.ideal.run import CYCLES, DECKS, IdealError, compare, model_figures, run_case
from model.stepwise import steady_state
from support import ROOT, run_module

RESULTS = ROOT / "doc" / "studies" / "ideal_switches_results.rst"


def charge_sharing_cycle(tanks, ratio):
    """One cycle of the closed charge-sharing rule, one step at a time, from the load at 0 V."""
    load = 0.0
    rise = list(tanks)
    for i in range(len(rise)):
        load = rise[i] = (ratio * rise[i] + load) / (ratio + 1)
    share = 1 - load

    load = 1.0
    fall = list(rise)
    for i in reversed(range(len(fall))):
        load = fall[i] = (ratio * fall[i] + load) / (ratio + 1)
    return rise, fall, share


def figures_with(levels, ratio, **changes):
    figures = model_figures(levels, ratio)
    for name, offset in changes.items():
        figures[name] += offset
    return figures


def relative(levels, ratio, name, factor):
    figures = model_figures(levels, ratio)
    figures[name] *= factor
    return figures


def deck_with(tmp_path, levels, old, new):
    text = (DECKS / f"stepwise_n{levels}.sp").read_text()
    assert text.count(old) == 1
    path = tmp_path / f"changed_n{levels}.sp"
    path.write_text(text.replace(old, new))
    return path


# whole study

def test_every_case_passes_and_the_results_rebuild(tmp_path):
    results = tmp_path / "results.rst"
    run = run_module("benches.ideal.run", "--jobs", "4", "--work", str(tmp_path / "work"), "--results", str(results))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.strip().splitlines()
    assert len(lines) == 1 + len(CYCLES)
    assert all(line.split()[-1] == "pass" for line in lines[1:])
    assert results.read_bytes() == RESULTS.read_bytes()


def test_a_missed_bar_writes_nothing(tmp_path, monkeypatch, capsys):
    def off_case(levels, ratio, cycles, folder, deck=None, **parameters):
        factor = 1.03 if (levels, ratio) == (4, 3) else 1.0
        return relative(levels, ratio, "supply_energy", factor)

    monkeypatch.setattr(ideal, "run_case", off_case)
    results = tmp_path / "results.rst"
    assert ideal.main(["--work", str(tmp_path / "work"), "--results", str(results)]) == 1
    out, err = capsys.readouterr()
    assert [line.split()[:2] for line in out.splitlines() if line.endswith("FAIL")] == [["4", "3"]]
    assert err.strip().splitlines() == ["ideal: 1 of 6 cases missed a bar (N = 4, c = 3), nothing written"]
    assert not results.exists()


def test_a_failed_run_is_an_error(tmp_path, monkeypatch, capsys):
    def broken(levels, ratio, cycles, folder, deck=None, **parameters):
        raise IdealError("n8_c3: ngspice exited 1")

    monkeypatch.setattr(ideal, "run_case", broken)
    results = tmp_path / "results.rst"
    assert ideal.main(["--work", str(tmp_path / "work"), "--results", str(results)]) == 1
    assert capsys.readouterr().err == "ideal: n8_c3: ngspice exited 1\n"
    assert not results.exists()


def test_jobs_below_one_is_an_error(tmp_path, capsys):
    assert ideal.main(["--jobs", "0", "--work", str(tmp_path / "work"), "--results", str(tmp_path / "r.rst")]) == 1
    assert capsys.readouterr().err == "ideal: --jobs must be 1 or more, not 0\n"
    assert list(tmp_path.iterdir()) == []


# cycle counts

@pytest.mark.parametrize("levels, ratio", sorted(CYCLES))
def test_cycle_count_settles_the_model_from_even_levels(levels, ratio):
    tanks = [i / levels for i in range(1, levels)]
    for _ in range(CYCLES[levels, ratio]):
        rise, tanks, share = charge_sharing_cycle(tanks, ratio)
    state = steady_state(levels, ratio)
    assert rise == pytest.approx(state.after_rise, abs=1e-3)
    assert tanks == pytest.approx(state.after_fall, abs=1e-3)
    assert share == pytest.approx(state.supply_energy, rel=1e-3)


def test_charge_sharing_rule_matches_the_closed_form():
    tanks = [0.0, 0.0, 0.0]
    for _ in range(400):
        rise, tanks, share = charge_sharing_cycle(tanks, 3)
    assert rise == pytest.approx([3 / 13, 6 / 13, 9 / 13], abs=1e-9)
    assert tanks == pytest.approx([4 / 13, 7 / 13, 10 / 13], abs=1e-9)
    assert share == pytest.approx(4 / 13, abs=1e-9)


# bars

@pytest.mark.parametrize("factor, passed", [(1.0201, False), (0.9799, False), (1.0199, True), (0.9801, True)])
def test_energy_bar(factor, passed):
    comparison = compare(relative(4, 3, "supply_energy", factor), model_figures(4, 3))
    assert comparison.passed is passed
    assert comparison.worst_supply.name == "supply_energy"


@pytest.mark.parametrize("factor, passed", [(1.0201, False), (0.9799, False), (1.0199, True)])
def test_share_bar(factor, passed):
    assert compare(relative(2, 3, "supply_share", factor), model_figures(2, 3)).passed is passed


@pytest.mark.parametrize("offset, passed", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_level_bar(offset, passed):
    comparison = compare(figures_with(4, 3, t2_fall=offset), model_figures(4, 3))
    assert comparison.passed is passed
    assert comparison.worst_level.name == "t2_fall"


@pytest.mark.parametrize("order", [("t1_rise", "t3_fall"), ("t3_fall", "t1_rise")])
def test_worst_level_in_either_order(order):
    model = model_figures(4, 3)
    offsets = {"t1_rise": 0.004, "t3_fall": -0.007}
    bench = {name: model[name] for name in ("supply_energy", "supply_share")}
    bench |= {name: model[name] + offsets[name] for name in order}
    bench |= {name: value for name, value in model.items() if name not in bench}
    comparison = compare(bench, model)
    assert comparison.worst_level.name == "t3_fall"
    assert comparison.worst_level.difference == pytest.approx(-0.007)


@pytest.mark.parametrize("energy, share, worst", [(1.005, 1.012, "supply_share"), (0.988, 1.005, "supply_energy")])
def test_worst_supply_figure_in_either_order(energy, share, worst):
    bench = relative(8, 3, "supply_energy", energy)
    bench["supply_share"] *= share
    assert compare(bench, model_figures(8, 3)).worst_supply.name == worst


def test_missing_bench_figure_is_an_error():
    bench = model_figures(4, 3)
    del bench["t3_rise"]
    with pytest.raises(IdealError, match="no bench figure t3_rise"):
        compare(bench, model_figures(4, 3))


# hand points

@pytest.mark.parametrize("ratio, rise, fall, share", [
    (3, [3 / 13, 6 / 13, 9 / 13], [4 / 13, 7 / 13, 10 / 13], 4 / 13),
    (1000, [1 / 4, 2 / 4, 3 / 4], [1 / 4, 2 / 4, 3 / 4], 1 / 4),
])
def test_hand_point_four_levels(tmp_path, ratio, rise, fall, share):
    figures = run_case(4, ratio, CYCLES[4, ratio], tmp_path)
    assert [figures[f"t{i}_fall"] for i in (1, 2, 3)] == pytest.approx(fall, abs=0.01)
    assert [figures[f"t{i}_rise"] for i in (1, 2, 3)] == pytest.approx(rise, abs=0.01)
    assert figures["supply_share"] == pytest.approx(share, rel=0.02)
    assert figures["supply_energy"] == pytest.approx(share, rel=0.02)


# bad input

def test_missing_figure_in_the_output(tmp_path):
    deck = deck_with(tmp_path, 4, "print t1_fall t2_fall t3_fall", "print t1_fall t3_fall")
    with pytest.raises(IdealError, match=r"^n4_c3: no figure t2_fall in the deck's output$"):
        run_case(4, 3, 2, tmp_path / "run", deck=deck)


def test_garbled_figure_in_the_output(tmp_path):
    deck = deck_with(tmp_path, 2, "print supply_energy supply_share",
                     "echo supply_energy = 0.5x\nprint supply_share")
    with pytest.raises(IdealError, match=r"^n2_c3: supply_energy reads '0\.5x'$"):
        run_case(2, 3, 2, tmp_path / "run", deck=deck)


def test_failed_measure_leaves_its_figure_missing(tmp_path):
    deck = deck_with(tmp_path, 2, "let top = first + 1*period", "let top = 2*cycles*cycle")
    with pytest.raises(IdealError, match=r"^n2_c3: no figure t1_rise in the deck's output$"):
        run_case(2, 3, 2, tmp_path / "run", deck=deck)


@pytest.mark.parametrize("levels", [3, 1, 16, True])
def test_levels_without_a_deck(tmp_path, levels):
    with pytest.raises(IdealError, match=r"^no deck for N = .*, only for N = 2, 4 and 8$"):
        run_case(levels, 3, 2, tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("ratio", [-1, 0, float("inf"), float("nan"), "3"])
def test_ratio_must_be_positive_and_finite(tmp_path, ratio):
    with pytest.raises(IdealError, match=r"^tank ratio must be a finite number above 0, not "):
        run_case(4, ratio, 2, tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cycles", [0, 2.5])
def test_cycles_must_be_whole(tmp_path, cycles):
    with pytest.raises(IdealError, match=r"^cycles must be a whole number of 1 or more"):
        run_case(4, 3, cycles, tmp_path)


def test_parameter_not_in_the_deck(tmp_path):
    with pytest.raises(IdealError, match=r"^the deck sets \.param tnom 0 times, expected once$"):
        run_case(4, 3, 2, tmp_path, tnom=27)
