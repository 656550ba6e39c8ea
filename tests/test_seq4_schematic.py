import re
from itertools import product
from pathlib import Path

import pytest

from cells import ugs_seq4
from cells.netlist import NetlistError
from support import expect_failure as support_failure, run_module

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "ugs_seq4.toml"
CDL = ROOT / "cells" / "ugs_seq4.cdl"
PORTS = ["c2p", "s0", "s1", "s2", "s3", "s4", "iovdd", "iovss", "vdd", "vss"]
SELECTS = PORTS[1:6]
STAGES = [f"stage{i}" for i in range(1, 5)]


def expect_failure(out_dir, sizes, words):
    return support_failure("cells.ugs_seq4", "ugs_seq4", out_dir / "ugs_seq4.cdl", "--sizes", str(sizes), words=words)


def length_line():
    lines = [line for line in SIZES.read_text().splitlines() if line.startswith("l = [")]
    assert len(lines) == 1
    return lines[0]


def sizes_with(tmp_path, old, new):
    text = SIZES.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new))
    return path


def subcircuit(text, name):
    match = re.search(rf"^\.SUBCKT {name} ([^\n]*)\n(.*?)^\.ENDS$", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(1).split(), [line.split() for line in match.group(2).splitlines() if line[:1] in ("M", "X")]


# logic of the gate list

def settle(gates, held, start=None):
    """Every gate output from the held nets, evaluated until nothing changes. The NAND pairs of the stages
    are loops, so they start from the nets in start and need more than one pass."""
    values = dict(start or {}) | dict(held)
    for _ in range(4 * len(gates)):
        changed = False
        for gate in gates:
            if gate.output in held:
                continue
            inputs = [values.get(net) for net in gate.inputs()]
            if None in inputs:
                continue
            if gate.kind == "inv":
                output = not inputs[0]
            elif gate.kind.startswith("nand"):
                output = not all(inputs)
            elif gate.kind.startswith("nor"):
                output = not any(inputs)
            else:
                raise AssertionError(f"{gate.name}: unknown kind {gate.kind}")
            if values.get(gate.output) != output:
                values[gate.output] = output
                changed = True
        if not changed:
            return values
    raise AssertionError("the gates do not settle")


def selects_of(code):
    """The selects that the decode gives for a stage code, the stage nets held."""
    gates = [gate for gate in ugs_seq4.load().gates if gate.name.startswith(("pick", "select"))]
    values = {f"stage{i}": bit for i, bit in enumerate(code, start=1)}
    values |= {f"stage_b{i}": not bit for i, bit in enumerate(code, start=1)}
    settled = settle(gates, values)
    return [net for net in SELECTS if settled[net]]


def sweep(code, high, steps):
    """The stage code after each step delay from a code held in the delay chains, with c2p high or low."""
    seq = ugs_seq4.load()
    chains = {gate.output for gate in seq.gates if gate.name.startswith(("chain", "delayed"))}
    logic = [gate for gate in seq.gates if gate.output not in chains and not gate.name.startswith(("pick", "select"))]
    found = [tuple(code)]
    for _ in range(steps):
        held = {"shifted_b": not high, "shifted": high}
        start = {}
        for i, bit in enumerate(found[-1], start=1):
            held[f"delayed{i}"] = bit
            held[f"delayed_b{i}"] = not bit
            start[f"stage{i}"] = bit
            start[f"stage_b{i}"] = not bit
        settled = settle(logic, held, start)
        found.append(tuple(settled[net] for net in STAGES))
    return found


@pytest.mark.parametrize("code", list(product([False, True], repeat=4)))
def test_every_code_gives_exactly_one_select(code):
    highest = max([i for i, bit in enumerate(code, start=1) if bit], default=0)
    assert selects_of(code) == [f"s{highest}"]


def test_a_code_broken_by_a_reversal_gives_its_highest_stage():
    assert selects_of((True, False, True, False)) == ["s3"]
    assert selects_of((False, True, False, False)) == ["s2"]


def test_sweep_up_sets_one_stage_a_step():
    assert sweep((False,) * 4, True, 4) == [
        (False, False, False, False), (True, False, False, False), (True, True, False, False),
        (True, True, True, False), (True, True, True, True)]


def test_sweep_down_clears_from_the_top():
    assert sweep((True,) * 4, False, 4) == [
        (True, True, True, True), (True, True, True, False), (True, True, False, False),
        (True, False, False, False), (False, False, False, False)]


@pytest.mark.parametrize("code", list(product([False, True], repeat=4)))
@pytest.mark.parametrize("high", [False, True])
def test_every_code_runs_to_its_end_within_four_steps(code, high):
    assert sweep(code, high, 4)[-1] == (high,) * 4


def test_reversal_turns_back_from_where_it_is():
    up = sweep((True, True, False, False), False, 3)
    assert up == [(True, True, False, False), (True, False, False, False), (False, False, False, False),
                  (False, False, False, False)]


# committed schematic

def test_command_reproduces_committed_cdl(out_dir):
    result = run_module("cells.ugs_seq4", "--out", str(out_dir / "ugs_seq4.cdl"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert (out_dir / "ugs_seq4.cdl").read_text() == CDL.read_text()


def test_ports_and_directions():
    text = CDL.read_text()
    ports, _ = subcircuit(text, "ugs_seq4")
    assert ports == PORTS
    info = re.search(r"^\.SUBCKT ugs_seq4 .*\n\*\.PININFO (.*)$", text, re.MULTILINE).group(1).split()
    assert info == ["c2p:I"] + [f"{net}:O" for net in SELECTS] + ["iovdd:B", "iovss:B", "vdd:B", "vss:B"]


def test_shifter_has_lv_input_and_hv_latch():
    ports, devices = subcircuit(CDL.read_text(), "ugs_shift")
    assert ports == ["in", "out", "out_b", "iovdd", "iovss", "vdd", "vss"]
    kinds = {fields[0]: (fields[1:5], fields[5]) for fields in devices}
    assert kinds["Minput_n"] == (["in_b", "in", "vss", "iovss"], "sg13_lv_nmos")
    assert kinds["Minput_p"] == (["in_b", "in", "vdd", "vdd"], "sg13_lv_pmos")
    assert kinds["Mdown_out"] == (["out", "in_b", "iovss", "iovss"], "sg13_hv_nmos")
    assert kinds["Mdown_out_b"] == (["out_b", "in", "iovss", "iovss"], "sg13_hv_nmos")
    assert kinds["Mup_out"] == (["out", "out_b", "iovdd", "iovdd"], "sg13_hv_pmos")
    assert kinds["Mup_out_b"] == (["out_b", "out", "iovdd", "iovdd"], "sg13_hv_pmos")


def test_sequencer_uses_hv_devices_and_the_shifter():
    _, devices = subcircuit(CDL.read_text(), "ugs_seq4")
    calls = [fields for fields in devices if fields[0].startswith("X")]
    assert calls == [["Xshift", "c2p", "shifted", "shifted_b", "iovdd", "iovss", "vdd", "vss", "ugs_shift"]]
    models = {fields[5] for fields in devices if fields[0].startswith("M")}
    assert models == {"sg13_hv_nmos", "sg13_hv_pmos"}
    for fields in devices:
        if fields[0].startswith("M"):
            assert fields[4] == ("iovss" if fields[5] == "sg13_hv_nmos" else "iovdd")


def test_delay_chains_take_their_own_length():
    sizes = ugs_seq4.load().delay
    _, devices = subcircuit(CDL.read_text(), "ugs_seq4")
    for level, length in enumerate(sizes["l"], start=1):
        chain = [fields for fields in devices if fields[0].startswith(f"Mchain{level}_")]
        assert len(chain) == 2 * sizes["stages"]
        assert {fields[8] for fields in chain} == {f"l={length:g}u"}


# bad sizes

def test_missing_sizes_file(out_dir, tmp_path):
    expect_failure(out_dir, tmp_path / "none.toml", ["no such sizes file"])


def test_garbled_sizes_file(out_dir, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[delay\nstages = 3\n")
    expect_failure(out_dir, path, ["not TOML"])


def test_unknown_key(out_dir, tmp_path):
    expect_failure(out_dir, sizes_with(tmp_path, "[logic]\n", "[logic]\nwidth = 1.0\n"), ["logic", "width"])


def test_missing_shifter(out_dir, tmp_path):
    text = SIZES.read_text()
    start = text.index("[shift]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[text.index("[logic]"):])
    expect_failure(out_dir, path, ["[shift]"])


@pytest.mark.parametrize("lengths", ["[1.5, 1.5, 1.5]", "[1.5, 1.5, 1.5, 1.5, 1.5]", "1.5", "[1.5, 0, 1.5, 1.5]",
                                     "[1.5, \"long\", 1.5, 1.5]"])
def test_delay_lengths_one_a_stage(out_dir, tmp_path, lengths):
    expect_failure(out_dir, sizes_with(tmp_path, length_line(), f"l = {lengths}"), ["delay"])


@pytest.mark.parametrize("stages", ["2", "3.5", "0"])
def test_delay_stages_must_be_odd_whole(out_dir, tmp_path, stages):
    expect_failure(out_dir, sizes_with(tmp_path, "stages = 3", f"stages = {stages}"), ["stages"])


def test_finger_just_below_the_least(out_dir, tmp_path):
    expect_failure(out_dir, sizes_with(tmp_path, "[gate.nor]\nn = 0.5", "[gate.nor]\nn = 0.49"), ["gate.nor"])


def test_finger_at_the_least_is_taken():
    assert ugs_seq4.Seq4(ugs_seq4.load_sizes(SIZES)).gate_size("nor")[0] == 0.5


def test_negative_shifter_width(out_dir, tmp_path):
    expect_failure(out_dir, sizes_with(tmp_path, "pull_down = 4.0", "pull_down = -4.0"), ["pull_down"])


def test_missing_gate_size():
    sizes = ugs_seq4.load_sizes(SIZES)
    del sizes["gate"]["select"]
    with pytest.raises(NetlistError, match=r"gate\.select"):
        ugs_seq4.Seq4(sizes)
