import itertools
import re

import pytest

from cells.netlist import NetlistError, load_sizes
from studies import stepped_driver as study
from support import ROOT, sizes_with


def logic(gates, inputs):
    """Every gate output for the given input levels, the gates taken as ideal logic in dependency order."""
    levels = dict(inputs)
    pending = [gate for gate in gates if gate.kind.startswith(("inv", "nand", "nor"))]
    while pending:
        ready = [gate for gate in pending if all(net in levels for net in gate.inputs())]
        if not ready:
            break
        for gate in ready:
            values = [levels[net] for net in gate.inputs()]
            if gate.kind == "inv":
                levels[gate.output] = not values[0]
            elif gate.kind.startswith("nand"):
                levels[gate.output] = not all(values)
            else:
                levels[gate.output] = not any(values)
            pending.remove(gate)
    return levels


def test_committed_netlist_is_the_generators(tmp_path):
    assert study.load().cdl(study.SOURCE) == study.NETLIST.read_text()


@pytest.mark.parametrize("code", range(32))
def test_only_the_lowest_select_is_granted(code):
    selects = {f"s{k}": bool(code >> k & 1) for k in range(5)}
    levels = logic(study.load().gates, selects)
    lowest = min((k for k in range(5) if selects[f"s{k}"]), default=None)
    granted = [k for k in range(1, 5) if levels[f"grant{k}"]] + ([0] if selects["s0"] else [])
    assert granted == ([] if lowest is None else [lowest])


@pytest.mark.parametrize("index", range(5))
@pytest.mark.parametrize("other", range(5))
def test_go_waits_for_every_other_switch(index, other):
    gates = [gate for gate in study.load().gates if gate.name == f"go{index}"]
    grant = "s0" if index == 0 else f"grant{index}"
    offs = {f"off{k}": k != other for k in range(5)}
    levels = logic(gates, {grant: True} | offs)
    assert levels[f"gob{index}"] == (other != index)


def test_stepped_gates_pass_through_t2_and_the_others_do_not():
    cell = study.load()
    levels = {gate.output for gate in cell.gates if gate.name.startswith("level")}
    assert levels == {"g2", "gb3"}
    for gate in cell.gates:
        if gate.name.startswith("level"):
            assert set(gate.n_nodes) == {gate.output, "t2"} and gate.p_nodes is None


def test_split_stage_never_drives_both_ways():
    # pull-down while early and late are low, pull-up while both are high, the level switch in between
    cell = study.load()
    gates = [gate for gate in cell.gates if re.match(r"(down|up|raise|share)2", gate.name)]
    for early, late in itertools.product([False, True], repeat=2):
        levels = logic(gates, {"d2_1": early, "late2": late})
        pull_down, pull_up, level = levels["down2"], not levels["up2"], levels["share2"]
        assert pull_down + pull_up + level == 1
        assert level == (early != late)


def test_stage_count_of_the_wrong_parity_fails(tmp_path):
    path = sizes_with(tmp_path, "driver.0", "stages = [{n = 1.0, p = 2.0, fingers = 1}, ", "stages = [",
                      base=study.SIZES)
    with pytest.raises(NetlistError, match="odd number of stages"):
        study.load(path)


def test_stepped_driver_without_its_level_switch_fails(tmp_path):
    path = sizes_with(tmp_path, "driver.2", "level = {n = 2.0, fingers = 6}\n", "", base=study.SIZES)
    with pytest.raises(NetlistError, match="also needs level"):
        study.load(path)


def test_level_switch_of_half_fingers_fails(tmp_path):
    path = sizes_with(tmp_path, "driver.3", "level = {n = 2.0, fingers = 6}", "level = {n = 2.0, fingers = 6.5}",
                      base=study.SIZES)
    with pytest.raises(NetlistError, match="whole number"):
        study.load(path)


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[switch.0\n")
    with pytest.raises(NetlistError, match="not TOML"):
        study.load(path)


def test_sizes_are_the_products_but_for_the_drivers():
    product = load_sizes(ROOT / "cells" / "ugs_drv4.toml")
    stepped = load_sizes(study.SIZES)
    assert stepped["switch"] == product["switch"] and stepped["step"] == product["step"]
