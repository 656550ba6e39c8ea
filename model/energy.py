import argparse
import math
import sys
from pathlib import Path

from model.gate import (GATE_TABLE, activations, driver_capacitances, gate_term, load_cell, read_table,
                        switch_capacitances)
from model.stepwise import ModelError, check_ratio, residual, steady_state
from tech.corners import LIMITS, CornerError, corner

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "ugs_drv4.toml"
PARTS = ("ideal", "ripple", "settling", "gates", "drivers", "sequencer")


def read_corner(name, path=LIMITS):
    """VDDIO and the stated load of a corner of the specification."""
    try:
        found = corner(name, path)
    except CornerError as error:
        raise ModelError(str(error)) from None
    return found["vddio"], found["cload"]


def cycle_energy(levels, ratio, load, vddio, switches=None, drivers=None, sequencer=0.0, residuals=None):
    """E_cycle and its parts in joules.

    switches and drivers are capacitances in farads of switches 0..N and of their drivers."""
    for name, value in (("load", load), ("VDDIO", vddio)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
            raise ModelError(f"{name} must be a positive number, not {value!r}")
    if isinstance(sequencer, bool) or not isinstance(sequencer, (int, float)) or not sequencer >= 0:
        raise ModelError(f"sequencer energy must be 0 or more, not {sequencer!r}")
    check_ratio(ratio)
    scale = load * vddio ** 2
    complete = steady_state(levels, ratio).supply_energy
    settled = steady_state(levels, ratio, residuals).supply_energy if residuals is not None else complete
    parts = {
        "ideal": scale / levels,
        "ripple": (complete - 1 / levels) * scale,
        "settling": (settled - complete) * scale,
        "gates": 0.0,
        "drivers": 0.0,
        "sequencer": float(sequencer),
    }
    for name, values in (("gates", switches), ("drivers", drivers)):
        if values is None:
            continue
        if len(values) != levels + 1:
            raise ModelError(f"{name}: {levels + 1} capacitances needed, not {len(values)}")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 for value in values):
            raise ModelError(f"{name}: capacitances must be 0 or more")
        parts[name] = gate_term(values) * vddio ** 2
    parts["total"] = sum(parts[name] for name in PARTS)
    return parts


def cell_energy(sizes, corner, ratio, gate_table=GATE_TABLE, limits=LIMITS, sequencer=0.0, resistances=None,
                step_time=None):
    """E_cycle of a cell's drawn sizes at a corner of the specification."""
    vddio, load = read_corner(corner, limits)
    cell = load_cell(sizes)
    table = read_table(gate_table)
    levels = len(cell.switches) - 1
    switches = [value * 1e-15 for value in switch_capacitances(cell, table, corner)]
    drivers = [value * 1e-15 for value in driver_capacitances(cell, table, corner)]
    residuals = None
    if resistances is not None:
        if step_time is None:
            raise ModelError("resistances need a step time")
        if len(resistances) != levels + 1:
            raise ModelError(f"{levels + 1} resistances needed, not {len(resistances)}")
        step = {level: residual(resistances[level], load, ratio, step_time, rail=level in (0, levels))
                for level in range(levels + 1)}
        residuals = [step[level] for level in steady_state(levels, ratio).order]
    parts = cycle_energy(levels, ratio, load, vddio, switches, drivers, sequencer, residuals)
    return parts, {"levels": levels, "vddio": vddio, "load": load, "switches": switches, "drivers": drivers}


def report(parts, facts):
    scale = facts["load"] * facts["vddio"] ** 2
    lines = [f"levels {facts['levels']}, VDDIO {facts['vddio']:g} V, load {facts['load'] * 1e12:g} pF, "
             f"C_L*VDDIO^2 = {scale * 1e12:.4g} pJ", f"{'part':<10} {'pJ':>9} {'of C_L*V^2':>11}"]
    for name in (*PARTS, "total"):
        lines.append(f"{name:<10} {parts[name] * 1e12:9.4g} {parts[name] / scale:11.4f}")
    lines.append(f"{'switch':<10} {'gate fF':>9} {'driver fF':>11} {'turns on':>9}")
    for index, (gate, driver, count) in enumerate(zip(facts["switches"], facts["drivers"],
                                                       activations(facts["levels"]))):
        lines.append(f"{index:<10} {gate * 1e15:9.4g} {driver * 1e15:11.4g} {count:9d}")
    return "\n".join(lines) + "\n"


def numbers(text, name):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise ModelError(f"{name} must be numbers separated by commas, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.energy", description="E_cycle of a stepwise output")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--gate-table", default=str(GATE_TABLE))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=float, default=3.0, help="tank capacitance over the load's")
    parser.add_argument("--sequencer-pj", type=float, default=0.0)
    parser.add_argument("--resistances", help="on-resistance of switches 0..N in ohm, comma separated")
    parser.add_argument("--step-time", type=float, help="time a step is given, in s")
    arguments = parser.parse_args(argv)
    try:
        resistances = numbers(arguments.resistances, "resistances") if arguments.resistances else None
        parts, facts = cell_energy(arguments.sizes, arguments.corner, arguments.ratio, arguments.gate_table,
                                   arguments.limits, arguments.sequencer_pj * 1e-12, resistances, arguments.step_time)
    except ModelError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(parts, facts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
