import math
import re
from dataclasses import replace

import pytest

from model.energy import cell_energy, cycle_energy, main, read_corner
from model.gate import capacitance, driver_capacitances, gate_term, load_cell, read_table, switch_capacitances
from model.stepwise import ModelError, closed_form, extra_loss, iterate, residual, steady_state, worst_deviation
from support import ROOT, sizes_with

CASES = ROOT / "tests" / "cases"
ROUND_TABLE = CASES / "gate_table.toml"
SIZES = ROOT / "cells" / "ugs_drv4.toml"
CASE_SIZES = CASES / "drv4_sizes.toml"


# charge sharing, hand-worked at N = 4 and c = 3

def test_hand_point_four_levels_ratio_three():
    cycle = steady_state(4, 3)
    assert cycle.after_fall == pytest.approx([4 / 13, 7 / 13, 10 / 13], abs=1e-12)
    assert cycle.after_rise == pytest.approx([3 / 13, 6 / 13, 9 / 13], abs=1e-12)
    assert cycle.supply_share == pytest.approx(4 / 13, abs=1e-12)
    assert cycle.pad == pytest.approx([3 / 13, 6 / 13, 9 / 13, 1, 10 / 13, 7 / 13, 4 / 13, 0], abs=1e-12)


def test_tank_steps_are_even_and_the_rail_steps_are_not():
    steps = steady_state(4, 3).steps
    assert steps[:3] == pytest.approx([3 / 13] * 3, abs=1e-12)
    assert steps[3] == pytest.approx(4 / 13, abs=1e-12)
    assert steps[4:7] == pytest.approx([-3 / 13] * 3, abs=1e-12)
    assert steps[7] == pytest.approx(-4 / 13, abs=1e-12)


def test_extra_loss_of_the_plan():
    assert extra_loss(steady_state(4, 3)) == pytest.approx(0.2308, abs=1e-4)
    assert extra_loss(steady_state(4, 10)) == pytest.approx(0.0732, abs=1e-4)


@pytest.mark.parametrize("levels", [2, 4, 8])
def test_large_tanks_give_one_over_n(levels):
    assert steady_state(levels, 1e6).supply_energy == pytest.approx(1 / levels, rel=1e-5)
    assert steady_state(levels, math.inf).supply_energy == pytest.approx(1 / levels, abs=1e-12)
    assert steady_state(levels, math.inf).after_fall == pytest.approx([i / levels for i in range(1, levels)])


@pytest.mark.parametrize("levels, ratio", [(2, 3), (4, 3), (8, 3), (4, 0.5), (4, 12)])
def test_solved_state_equals_closed_form(levels, ratio):
    rise, fall, share = closed_form(levels, ratio)
    cycle = steady_state(levels, ratio)
    assert cycle.after_rise == pytest.approx(rise, abs=1e-12)
    assert cycle.after_fall == pytest.approx(fall, abs=1e-12)
    assert cycle.supply_share == pytest.approx(share, abs=1e-12)


def test_cycles_from_zero_reach_the_steady_state():
    tanks = iterate(4, 3, [0, 0, 0], 400)
    assert tanks == pytest.approx(steady_state(4, 3).after_fall, abs=1e-9)


@pytest.mark.parametrize("residuals", [None, [0.05] * 8, [0.0, 0.1, 0.2, 0.3, 0.3, 0.2, 0.1, 0.0]])
def test_losses_add_up_to_the_supply_energy(residuals):
    cycle = steady_state(4, 3, residuals)
    assert sum(cycle.losses) == pytest.approx(cycle.supply_energy, rel=1e-9)


def test_worst_deviation_whichever_tank_holds_it():
    assert worst_deviation(steady_state(4, 3)) == pytest.approx(3 / 52, abs=1e-12)
    even = steady_state(4, math.inf)
    for rise in ([0.25, 0.5, 0.80], [0.30, 0.5, 0.75]):
        assert worst_deviation(replace(even, after_rise=tuple(rise))) == pytest.approx(0.05)
    for fall in ([0.25, 0.47, 0.75], [0.25, 0.53, 0.75]):
        assert worst_deviation(replace(even, after_fall=tuple(fall))) == pytest.approx(0.03)


# settling

def test_rail_step_settles_as_the_exponential():
    # 167 ohm into 5 pF for 2.5 ns is 2.994 time constants
    assert residual(167, 5e-12, 3, 2.5e-9, rail=True) == pytest.approx(0.050086, rel=1e-4)


def test_tank_step_settles_with_the_series_capacitance():
    # 5 pF in series with 15 pF is 3.75 pF, so 2.5 ns is 3.992 time constants of 167 ohm
    assert residual(167, 5e-12, 3, 2.5e-9) == pytest.approx(0.018462, rel=1e-4)


def test_one_level_with_residual_by_hand():
    # pad after the ground step p0 = r (1 - r + r p0), so p0 = r / (1 + r), and the rise misses by r (1 - p0)
    r = 0.05
    cycle = steady_state(1, 3, [r, r])
    assert cycle.pad[1] == pytest.approx(r / (1 + r), abs=1e-12)
    assert cycle.misses[0] == pytest.approx(r * (1 - r / (1 + r)), abs=1e-12)


# gate term from the drawn sizes

def test_switch_gate_term_of_the_test_sizes_by_hand():
    table = read_table(ROUND_TABLE)
    cell = load_cell(CASE_SIZES)
    # nmos fF/um = L * area + edge, area and edge read off the round table at 0, 0.25 and 0.5
    c0 = 16.0 * (0.6 * 5.0 + 0.4)
    c1 = 30.0 * (0.45 * 4.5 + 0.35)
    c2 = 120.0 * (0.45 * 4.0 + 0.3)
    # pmos at 0.75 and 1
    c3 = 90.0 * (0.4 * 4.0 + 0.35)
    c4 = 64.0 * (0.6 * 5.0 + 0.4)
    assert switch_capacitances(cell, table, "tt") == pytest.approx([c0, c1, c2, c3, c4], rel=1e-9)
    assert gate_term(switch_capacitances(cell, table, "tt")) == pytest.approx(c0 + c4 + 2 * (c1 + c2 + c3), rel=1e-9)


def test_driver_of_switch_zero_by_hand():
    # nmos widths on the nets of switch 0: off0 4 x 0.6, enb0 5 x 0.5, want0 0.6, gob0 0.5, d0_1 1, d0_2 3, g0 0.5
    # pmos widths: off0 4 x 0.5, enb0 5 x 0.5, want0 0.5, gob0 1, d0_1 2, d0_2 6, g0 1.5
    table = read_table(ROUND_TABLE)
    nmos = 10.5 * (0.45 * 5.0 + 0.4)
    pmos = 15.5 * (0.45 * 5.0 + 0.4)
    drivers = driver_capacitances(load_cell(CASE_SIZES), table, "tt")
    assert drivers[0] == pytest.approx(nmos + pmos, rel=1e-9)


def test_gate_term_counts_the_middle_switches_twice():
    assert gate_term([1.0, 10.0, 100.0]) == 1.0 + 2 * 10.0 + 100.0
    assert gate_term([100.0, 10.0, 1.0]) == 100.0 + 2 * 10.0 + 1.0


def test_cycle_energy_parts_add_up():
    parts = cycle_energy(4, 3, 5e-12, 3.3, [10e-15] * 5, [20e-15] * 5, sequencer=1e-12)
    scale = 5e-12 * 3.3 ** 2
    assert parts["ideal"] == pytest.approx(scale / 4)
    assert parts["ripple"] == pytest.approx((4 / 13 - 1 / 4) * scale)
    assert parts["gates"] == pytest.approx(8 * 10e-15 * 3.3 ** 2)
    assert parts["drivers"] == pytest.approx(8 * 20e-15 * 3.3 ** 2)
    assert parts["total"] == pytest.approx(sum(parts[name] for name in parts if name != "total"))


def test_interpolation_between_table_points():
    table = read_table(ROUND_TABLE)
    assert capacitance(table, "tt", "sg13_hv_nmos", 10.0, 0.5, 0.25) == pytest.approx(10.0 * (0.5 * 4.5 + 0.35))


def test_cell_energy_reads_the_corner():
    assert read_corner("tt") == (3.3, 5e-12)
    assert read_corner("ss") == (3.0, 5e-12)
    parts, facts = cell_energy(SIZES, "tt", 3, ROUND_TABLE)
    assert facts["levels"] == 4
    assert parts["ideal"] == pytest.approx(5e-12 * 3.3 ** 2 / 4)


def test_command_prints_the_parts(capsys):
    assert main(["--gate-table", str(ROUND_TABLE)]) == 0
    out = capsys.readouterr().out
    for name in ("ideal", "ripple", "settling", "gates", "drivers", "sequencer", "total"):
        assert name in out


# bad inputs

@pytest.mark.parametrize("levels, ratio, words", [
    (0, 3, "levels must be 1 or more"),
    (-2, 3, "levels must be 1 or more"),
    (2.5, 3, "whole number"),
    (4, -1, "above 0"),
    (4, 0, "above 0"),
    (4, "three", "must be a number"),
])
def test_bad_model_inputs_fail(levels, ratio, words):
    with pytest.raises(ModelError, match=words):
        steady_state(levels, ratio)


@pytest.mark.parametrize("residuals, words", [([0.1] * 7, "8 step residuals"), ([1.0] * 8, "below 1"),
                                              ([-0.1] + [0.0] * 7, "at least 0")])
def test_bad_residuals_fail(residuals, words):
    with pytest.raises(ModelError, match=words):
        steady_state(4, 3, residuals)


@pytest.mark.parametrize("arguments, words", [((-167, 5e-12, 3, 2.5e-9), "resistance"),
                                              ((167, -5e-12, 3, 2.5e-9), "load"),
                                              ((167, 5e-12, 3, 0), "step time")])
def test_bad_settling_inputs_fail(arguments, words):
    with pytest.raises(ModelError, match=words):
        residual(*arguments)


def test_negative_capacitance_fails():
    with pytest.raises(ModelError, match="0 or more"):
        cycle_energy(4, 3, 5e-12, 3.3, [10e-15, -1e-15, 10e-15, 10e-15, 10e-15])
    with pytest.raises(ModelError, match="load"):
        cycle_energy(4, 3, -5e-12, 3.3)


def test_missing_parameter_in_sizes_fails(tmp_path):
    path = sizes_with(tmp_path, "switch.2", "w = 120.0\n", "")
    with pytest.raises(ModelError, match="switch.2: missing parameter w"):
        load_cell(path)


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[switch.0\ntype = nmos\n")
    with pytest.raises(ModelError, match="not TOML"):
        load_cell(path)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such sizes file"):
        load_cell(tmp_path / "none.toml")


@pytest.mark.parametrize("text, words", [
    ("", "no corner"),
    ("[tt.sg13_hv_nmos]\nfraction = [0.0, 1.0]\narea_ff_um2 = [1.0, 1.0]\nedge_ff_um = [0.1, 0.1]\n", "sg13_hv_pmos] missing"),
    ("[tt.sg13_hv_nmos]\nfraction = [0.0, 1.0]\narea_ff_um2 = [1.0]\nedge_ff_um = [0.1, 0.1]\n", "unequal length"),
    ("[tt.sg13_hv_nmos]\nfraction = [0.0, 1.0]\nedge_ff_um = [0.1, 0.1]\n", "missing list area_ff_um2"),
    ("[tt.sg13_hv_nmos]\nfraction = [0.5, 1.0]\narea_ff_um2 = [1.0, 1.0]\nedge_ff_um = [0.1, 0.1]\n", "rise from 0 to 1"),
    ("[tt.sg13_hv_nmos]\nfraction = [0.0, 1.0]\narea_ff_um2 = [1.0, \"x\"]\nedge_ff_um = [0.1, 0.1]\n", "holds 'x'"),
    ("[tt\n", "not TOML"),
])
def test_garbled_gate_table_fails(tmp_path, text, words):
    path = tmp_path / "gate.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match=re.escape(words)):
        read_table(path)


def test_unknown_corner_fails():
    with pytest.raises(ModelError, match="no corner 'ff'"):
        read_corner("ff")
    with pytest.raises(ModelError, match="no corner 'ss'"):
        capacitance(read_table(ROUND_TABLE), "ss", "sg13_hv_nmos", 10.0, 0.45, 0.0)


def test_command_fails_with_one_line(capsys, tmp_path):
    assert main(["--gate-table", str(tmp_path / "none.toml")]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("energy: ") and "no such gate table" in error[0]



def test_inputs_just_inside_the_limits_run():
    assert steady_state(1, 1e-6).supply_share == pytest.approx(1.0)
    assert steady_state(4, 3, [0.999] * 8).supply_energy > 0
    table = read_table(ROUND_TABLE)
    assert capacitance(table, "tt", "sg13_hv_pmos", 1.0, 1.0, 1.0) == pytest.approx(5.4)
    assert capacitance(table, "tt", "sg13_hv_pmos", 1.0, 1.0, 0.0) == pytest.approx(2.2)


@pytest.mark.parametrize("fraction", [-1e-9, 1 + 1e-9])
def test_channel_voltage_just_outside_the_rails_fails(fraction):
    with pytest.raises(ModelError, match="within 0 and VDDIO"):
        capacitance(read_table(ROUND_TABLE), "tt", "sg13_hv_pmos", 1.0, 1.0, fraction)


def test_settling_model_against_ngspice(tmp_path):
    # 200 ohm leaves 4% of each tank step and 9% of each rail step. A select is on for its period
    # less the dead time and one edge, so the switch conducts for 2.39 ns.
    from benches.ideal.run import run_case

    conducting = 2.5e-9 - 100e-12 - 10e-12
    left = {level: residual(200, 5e-12, 3, conducting, rail=level in (0, 4)) for level in range(5)}
    cycle = steady_state(4, 3, [left[level] for level in steady_state(4, 3).order])
    found = run_case(4, 3, 40, tmp_path, ron=200)
    assert found["supply_energy"] == pytest.approx(cycle.supply_energy, rel=0.002)
    assert [found[f"t{i}_rise"] for i in (1, 2, 3)] == pytest.approx(cycle.after_rise, abs=5e-4)
    assert [found[f"t{i}_fall"] for i in (1, 2, 3)] == pytest.approx(cycle.after_fall, abs=5e-4)
    assert cycle.supply_energy < steady_state(4, 3).supply_energy - 0.002


def test_the_documented_outputs_are_the_command_s(capsys):
    text = (ROOT / "doc" / "energy_model.rst").read_text()
    blocks = re.findall(r"\.\. code-block:: text\n\n((?:   .*\n|\n)+)", text)
    printed = []
    for arguments in ([], ["--corner", "ss"]):
        assert main(arguments) == 0
        printed.append(capsys.readouterr().out)
    documented = ["\n".join(line[3:] for line in block.rstrip("\n").split("\n")) + "\n" for block in blocks[1:]]
    assert documented == printed
