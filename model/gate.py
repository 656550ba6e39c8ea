import math
import tomllib
from pathlib import Path

from cells.netlist import MODELS, NetlistError
from model.stepwise import ModelError

ROOT = Path(__file__).resolve().parents[1]
GATE_TABLE = ROOT / "model" / "gate.toml"
DEVICES = tuple(MODELS.values())
COLUMNS = ("fraction", "area_ff_um2", "edge_ff_um")


def read_table(path=GATE_TABLE):
    """Gate capacitance a unit of area and of width against channel voltage, by corner and device."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise ModelError(f"{path}: no such gate table") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None
    if not table:
        raise ModelError(f"{path}: no corner")
    for corner, devices in table.items():
        if not isinstance(devices, dict):
            raise ModelError(f"{path}: [{corner}] is not a table")
        for device in DEVICES:
            check_entry(path, corner, device, devices.get(device))
    return table


def check_entry(path, corner, device, entry):
    where = f"{path}: [{corner}.{device}]"
    if not isinstance(entry, dict):
        raise ModelError(f"{where} missing")
    lengths = set()
    for column in COLUMNS:
        values = entry.get(column)
        if not isinstance(values, list) or not values:
            raise ModelError(f"{where}: missing list {column}")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{where}: {column} holds {value!r}")
        lengths.add(len(values))
    if len(lengths) != 1:
        raise ModelError(f"{where}: lists of unequal length")
    fraction = entry["fraction"]
    if fraction[0] != 0 or fraction[-1] != 1 or any(b <= a for a, b in zip(fraction, fraction[1:])):
        raise ModelError(f"{where}: fraction must rise from 0 to 1")
    if any(value <= 0 for value in entry["area_ff_um2"]):
        raise ModelError(f"{where}: area_ff_um2 must be positive")


def capacitance(table, corner, device, width, length, fraction):
    """Gate capacitance in fF of a device of width and length in um, its channel at a fraction of VDDIO."""
    if corner not in table:
        raise ModelError(f"gate table has no corner {corner!r}")
    if device not in table[corner]:
        raise ModelError(f"gate table has no device {device!r}")
    for name, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
            raise ModelError(f"{name} must be a positive number, not {value!r}")
    if not 0 <= fraction <= 1:
        raise ModelError(f"channel voltage must lie within 0 and VDDIO, not {fraction!r} of it")
    entry = table[corner][device]
    area = interpolate(entry["fraction"], entry["area_ff_um2"], fraction)
    edge = interpolate(entry["fraction"], entry["edge_ff_um"], fraction)
    return width * (length * area + edge)


def interpolate(points, values, x):
    for k in range(1, len(points)):
        if x <= points[k]:
            share = (x - points[k - 1]) / (points[k] - points[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def switch_capacitances(cell, table, corner):
    """Gate capacitance in fF of switches 0..N, each at its own level."""
    levels = len(cell.switches) - 1
    return [capacitance(table, corner, MODELS[switch["type"]], switch["w"], switch["l"], switch["index"] / levels)
            for switch in cell.switches]


def node_loads(cell, table, corner):
    """Gate capacitance in fF on each net of the drivers, every logic device at its own rail."""
    loads = {}
    for gate in cell.gates:
        for row, _, input_net, _, width, length in gate.transistors(cell.length):
            rail = 0.0 if row == "nmos" else 1.0
            loads[input_net] = loads.get(input_net, 0.0) + capacitance(table, corner, MODELS[row], width, length, rail)
    return loads


def driver_nets(cell, index):
    """The nets that swing once up and once down each time switch index turns on and off: the outputs of its
    own driver and interlock gates. No gate of another switch moves in a step between two levels."""
    return [gate.output for gate in cell.driver_gates[index]]


def driver_capacitances(cell, table, corner):
    """Switched capacitance in fF of each switch's driver and interlock, its own switch gate left out."""
    loads = node_loads(cell, table, corner)
    found = []
    for switch in cell.switches:
        total = 0.0
        for net in driver_nets(cell, switch["index"]):
            if net not in loads:
                raise ModelError(f"driver net {net} of switch {switch['index']} drives no gate")
            total += loads[net]
        found.append(total)
    return found


def activations(levels):
    """Times each switch turns on in one cycle: once for 0 and N, twice for the levels between."""
    return [1 if i in (0, levels) else 2 for i in range(levels + 1)]


def gate_term(capacitances):
    """(C_0 + C_N + 2*sum C_1..N-1), in the unit of the capacitances."""
    levels = len(capacitances) - 1
    if levels < 1:
        raise ModelError("a gate term needs switches 0 and N")
    return sum(count * value for count, value in zip(activations(levels), capacitances))


def load_cell(path):
    from cells.ugs_drv4 import load

    try:
        return load(path)
    except NetlistError as error:
        raise ModelError(str(error)) from None
