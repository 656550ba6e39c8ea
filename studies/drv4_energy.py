import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cells.netlist import NetlistError, load_sizes
from cells.ugs_drv4 import SIZES, load, step_period
from layout.ugs_drv4 import PLACEMENTS
from studies import switch_widths
from studies.report import rst_table
from studies.spice import SpiceError, corner, model_lines, need, run
from tech.corners import CornerError
from tech.kitfiles import KitError, write_atomic

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "drv4_energy"
COMMAND = "python3 -m studies.drv4_energy"
DEFAULT_NETLISTS = ("tests/cases/ugs_drv4_first.cdl", "tests/cases/ugs_drv4_second.cdl", "cells/ugs_drv4.cdl",
                    "tests/cases/ugs_drv4_stepped.cdl")
# the cells drawn and extracted, by their sizes and the schematic that the tables set beside them
EXTRACTED_CELLS = (("tests/cases/ugs_drv4_second.toml", "tests/cases/ugs_drv4_second.cdl"),
                   ("cells/ugs_drv4.toml", "cells/ugs_drv4.cdl"))
DEFAULT_WORK = "build/studies/drv4_energy"
DEFAULT_RESULTS = "doc/studies/drv4_energy_results.rst"
CORNERS = ("tt", "ss")
PORTS = {"pad", "s0", "s1", "s2", "s3", "s4", "t1", "t2", "t3", "iovdd", "iovss", "vdd", "vss"}
RAILS = ("iovdd", "iovss")
LEVELS = 4

# driver gate name prefix and the group its charge is reported in
GROUPS = {
    "taper": "taper stages",
    "sense": "interlock",
    "relay": "interlock",
    "busy": "interlock",
    "free": "interlock",
    "enable": "interlock",
    "arbiter": "interlock",
    "intent": "interlock",
    "go": "interlock",
    "select": "interlock",
    "grant": "interlock",
    "pullup": "taper stages",
    "pulldown": "taper stages",
    "level": "taper stages",
    "delay": "t2 step",
    "down": "t2 step",
    "up": "t2 step",
    "raise": "t2 step",
    "share": "t2 step",
}

SEQUENCE = (0, 1, 2, 3, 4, 3, 2, 1)
EDGE = 100e-12
LOAD = 1e-15
# the benches' maximum step, which ran every drv4 bench at both corners in the step study
MAX_STEP_PS = 200
WARMUP_CYCLES = 1
MEASURED_CYCLES = 2
JOBS = 4

# nets that the testbench holds or drives, so that no driver charges their wiring
HELD = PORTS

SWITCH = re.compile(r"(?i)^msw(\d+)$")
DRIVER = re.compile(r"(?i)^m(([a-z]+)\w*)_(\d+)$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Meter:
    """A B-source that integrates a current into 1 pF, so that its node reads pC."""

    figure: str
    current: str

    @property
    def node(self):
        return f"meter_{self.figure}"

    def lines(self):
        return [f"B{self.figure} 0 {self.node} I={self.current}", f"C{self.figure} {self.node} 0 1p"]


@dataclass
class Gate:
    name: str
    group: str
    rails: set = field(default_factory=set)
    nets: set = field(default_factory=set)


@dataclass
class Card:
    name: str
    nodes: list
    rest: list
    kind: str
    gate: str = None
    index: int = None

    def line(self, nodes=None):
        # the kit's hv devices and pad diodes are subcircuits in ngspice
        return " ".join([f"X{self.name}", *(nodes or self.nodes), *self.rest])


@dataclass
class Cell:
    path: str
    ports: list
    cards: list
    gates: dict
    switches: dict
    drivers: dict
    owners: dict

    def nets(self):
        return {net for card in self.cards for net in card.nodes} | set(self.ports)


# reading

def logical_lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot read ({error})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StudyError(f"{path}:{number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def subcircuit(path):
    """The ports of the one ugs_drv4 subcircuit of a netlist, and its card lines, each with its place and words."""
    name, ports, cards, closed = None, None, [], False
    for number, line in logical_lines(path):
        words = line.split()
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise StudyError(f"{where}: a second .SUBCKT")
            if len(words) < 3:
                raise StudyError(f"{where}: .SUBCKT without ports")
            name, ports = words[1], [word.lower() for word in words[2:]]
        elif keyword == ".ends":
            if name is None or closed:
                raise StudyError(f"{where}: .ENDS without its .SUBCKT")
            closed = True
        elif name is None or closed:
            raise StudyError(f"{where}: line outside the subcircuit: {line}")
        else:
            cards.append((where, words, line))
    if name is None or not closed:
        raise StudyError(f"{path}: no complete .SUBCKT")
    if set(ports) != PORTS or len(ports) != len(PORTS):
        raise StudyError(f"{path}: ports {' '.join(ports)} are not those of ugs_drv4")
    return ports, cards


def read_cell(path):
    """The ugs_drv4 subcircuit of a CDL netlist, its driver gates by name and its switches by index."""
    ports, cards = subcircuit(path)
    return assemble(path, ports, [read_card(words, where) for where, words, _ in cards])


def read_card(words, where):
    kind = words[0][0].lower()
    if kind == "d":
        if len(words) < 4:
            raise StudyError(f"{where}: diode {words[0]} needs two nodes and a model")
        return Card(words[0], [word.lower() for word in words[1:3]], words[3:], "kept")
    if kind != "m":
        raise StudyError(f"{where}: unknown device {words[0]}, only transistors and diodes are read")
    if len(words) < 6:
        raise StudyError(f"{where}: transistor {words[0]} needs four nodes and a model")
    nodes, rest = [word.lower() for word in words[1:5]], words[5:]
    switch = SWITCH.match(words[0])
    if switch:
        return Card(words[0], nodes, rest, "switch", index=int(switch[1]))
    driver = DRIVER.match(words[0])
    if not driver:
        raise StudyError(f"{where}: {words[0]} is neither MSW<n> nor M<gate>_<n>")
    prefix = driver[2].lower()
    if prefix not in GROUPS:
        raise StudyError(f"{where}: unknown driver gate prefix {prefix!r} of {words[0]} "
                         f"(known: {', '.join(sorted(GROUPS))})")
    return Card(words[0], nodes, rest, "driver", gate=driver[1].lower())


def assemble(path, ports, cards):
    gates, switches = {}, {}
    for item in cards:
        if item.kind == "driver":
            gate = gates.setdefault(item.gate, Gate(item.gate, GROUPS[DRIVER.match(item.name)[2].lower()]))
            for net in (item.nodes[0], item.nodes[2]):
                gate.nets.add(net)
                if net in RAILS:
                    gate.rails.add(net)
        elif item.kind == "switch":
            if item.index in switches:
                raise StudyError(f"{path}: switch {item.index} appears twice")
            switches[item.index] = item.nodes[1]
    if not switches:
        raise StudyError(f"{path}: no switch MSW<n>")

    # the group of the gates that drive each switch gate carries that gate's charge
    drivers, owners = {}, {}
    for index, net in sorted(switches.items()):
        drivers[index] = [gate for gate in gates.values() if net in gate.nets]
        groups = {gate.group for gate in drivers[index]}
        if len(groups) != 1:
            found = ", ".join(sorted(groups)) or "no driver gate"
            raise StudyError(f"{path}: switch {index} gate {net} is driven by {found}, expected one group")
        owners[index] = groups.pop()
    return Cell(str(path), ports, cards, gates, switches, drivers, owners)


# rewrite

def rail_sources(gate):
    lines = []
    if "iovdd" in gate.rails:
        lines.append(f"Vdd_{gate.name} iovdd iovdd_{gate.name} 0")
    if "iovss" in gate.rails:
        lines.append(f"Vss_{gate.name} iovss_{gate.name} iovss 0")
    return lines


def rail_meters(gate):
    meters = []
    if "iovdd" in gate.rails:
        meters.append(Meter(f"dd_{gate.name}", f"i(Vdd_{gate.name})"))
    # crowbar only while both rails carry current the normal way, iovdd in and iovss out
    if set(RAILS) <= gate.rails:
        meters.append(Meter(f"cb_{gate.name}", f"max(0, min(i(Vdd_{gate.name}), i(Vss_{gate.name})))"))
    return meters


def switch_terminal(index):
    return f"switch{index}_gate"


def switch_source(index, net):
    return f"Vswitch{index} {net} {switch_terminal(index)} 0"


def switch_meters(index, drivers):
    """Charge into a switch gate, and the part of it that its driving stages draw from iovdd at the same time.

    A held gate also takes charge when the pad moves through the gate overlap. For an NMOS switch held
    off that charge comes from iovss through the hold transistor, so the second meter tells it apart."""
    pull_up = " + ".join(f"i(Vdd_{gate.name})" for gate in drivers if "iovdd" in gate.rails) or "0"
    return [Meter(f"sw{index}", f"max(0, i(Vswitch{index}))"),
            Meter(f"drawn{index}", f"min(max(0, i(Vswitch{index})), max(0, {pull_up}))")]


def meters(cell):
    found = [meter for gate in cell.gates.values() for meter in rail_meters(gate)]
    for index in sorted(cell.switches):
        found += switch_meters(index, cell.drivers[index])
    return found


def subckt(cell, name, metered):
    lines = [f".SUBCKT {name} {' '.join(cell.ports)}"]
    if not metered:
        return lines + [item.line() for item in cell.cards] + [".ENDS"]

    added = {f"{rail}_{gate}" for gate in cell.gates for rail in RAILS}
    added |= {switch_terminal(index) for index in cell.switches} | {meter.node for meter in meters(cell)}
    clash = sorted(added & cell.nets())
    if clash:
        raise StudyError(f"{cell.path}: net {clash[0]} is already in the netlist, the rewrite needs it")

    for item in cell.cards:
        nodes = list(item.nodes)
        if item.kind == "driver":
            for k in (0, 2):
                if nodes[k] in RAILS:
                    nodes[k] = f"{nodes[k]}_{item.gate}"
        elif item.kind == "switch":
            nodes[1] = switch_terminal(item.index)
        lines.append(item.line(nodes))

    lines.append("* per-gate rails and switch gate series sources")
    for gate in cell.gates.values():
        lines += rail_sources(gate)
    lines += [switch_source(index, net) for index, net in sorted(cell.switches.items())]

    lines.append("* charge meters")
    for meter in meters(cell):
        lines += meter.lines()
    return lines + [".ENDS"]


# testbench

def step_seconds(corner_name):
    try:
        return step_period(load(SIZES).step, corner_name)
    except NetlistError as error:
        raise StudyError(str(error)) from None


def timing(corner_name):
    step = step_seconds(corner_name)
    cycle = len(SEQUENCE) * step
    return step, cycle, WARMUP_CYCLES * cycle, (WARMUP_CYCLES + MEASURED_CYCLES) * cycle


def select_lines(step, cycle):
    lines = []
    for select in range(LEVELS + 1):
        steps = [k for k, chosen in enumerate(SEQUENCE) if chosen == select]
        nets = [f"s{select}"] + [f"s{select}_after{k}" for k in steps[:-1]] + ["0"]
        for k, high, low in zip(steps, nets, nets[1:]):
            lines.append(f"Vs{select}_{k} {high} {low} PULSE(0 {{vddio}} {k * step:.6g} {{edge}} {{edge}} "
                         f"{step - EDGE:.6g} {cycle:.6g})")
    return lines


def readout(found, prefix, start, stop, cycles):
    lines = []
    for meter in found:
        node = f"v({prefix}{meter.node})"
        lines += [f"meas tran {meter.figure}_start find {node} at={start:.6g} > /dev/null",
                  f"meas tran {meter.figure}_stop find {node} at={stop:.6g} > /dev/null",
                  f"let {meter.figure} = ({meter.figure}_stop - {meter.figure}_start) / {cycles}",
                  f"print {meter.figure}"]
    return lines


def initial_lines(found, prefix):
    return [f".ic v({prefix}{meter.node})=0" for meter in found]


TOTALS = [Meter("q_total", "-i(Viovdd)"), Meter("e_total", "-v(iovdd)*i(Viovdd)")]


def deck(cell, corner_name, metered=True):
    name = "ugs_drv4_metered" if metered else "ugs_drv4_plain"
    inner = meters(cell) if metered else []
    title = f"ugs_drv4 driver charge by gate, {Path(cell.path).name}, {corner_name}" \
        f"{'' if metered else ', without the rewrite'}"
    _, _, start, stop = timing(corner_name)
    return testbench(title, corner_name, subckt(cell, name, metered), f"Xdut {' '.join(cell.ports)} {name}",
                     initial_lines(inner, "xdut."), readout(inner, "xdut.", start, stop, MEASURED_CYCLES))


def testbench(title, corner_name, cell_lines, instance, initial, control):
    settings = corner(corner_name)
    vddio = settings["vddio"]
    step, cycle, start, stop = timing(corner_name)
    lines = [
        title,
        "",
        *model_lines(corner_name),
        f".param vddio={vddio:g} vdd={settings['vdd']:g} edge={EDGE:.6g}",
        "",
        "* supplies, ideal levels and load",
        "Viovdd iovdd 0 {vddio}",
        "Viovss iovss 0 0",
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        *(f"Vt{i} t{i} 0 {{{i}*vddio/{LEVELS}}}" for i in range(1, LEVELS)),
        f"Cload pad 0 {LOAD:.6g}",
        "",
        f"* one-hot selects {', '.join(str(k) for k in SEQUENCE)}, each replaced by the next at the same instant",
        *select_lines(step, cycle),
        "",
        *cell_lines,
        instance,
        "",
        "* iovdd charge and energy, in pC and pJ",
        *(line for meter in TOTALS for line in meter.lines()),
        *initial_lines(TOTALS, ""),
        *initial,
        "",
        "* Every switch is off at the operating point, where the pad floats. It starts at 0 V so that the",
        "* operating point converges with the per-gate sources in place.",
        ".ic v(pad)=0",
        "",
        f".tran 10p {stop:.6g} 0 {MAX_STEP_PS}p",
        "",
        ".control",
        "run",
        *readout(TOTALS, "", start, stop, MEASURED_CYCLES),
        *control,
        "quit",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_case(cell, corner_name, folder, metered=True):
    name = f"{'metered' if metered else 'plain'}_{corner_name}"
    found = run(deck(cell, corner_name, metered), folder, name)
    figures = [meter.figure for meter in TOTALS + (meters(cell) if metered else [])]
    return dict(zip(figures, need(found, figures, name)))


# extracted cell

@dataclass
class Extracted:
    path: str
    ports: list
    lines: list
    wiring: dict

    def internal(self):
        return sorted(net for net in self.wiring if net not in HELD)


def read_extracted(path):
    """The ugs_drv4 subcircuit of an extracted netlist, and the parasitic capacitance on each net in F, where a
    capacitance between two nets counts on both."""
    ports, cards = subcircuit(path)
    lines, wiring = [], {}
    for where, words, line in cards:
        keyword = words[0].lower()
        if keyword.startswith("c"):
            if len(words) != 4:
                raise StudyError(f"{where}: capacitor {words[0]} needs two nodes and a value")
            try:
                value = float(words[3])
            except ValueError:
                raise StudyError(f"{where}: capacitor {words[0]} has the value {words[3]!r}") from None
            for net in words[1:3]:
                wiring[net.lower()] = wiring.get(net.lower(), 0.0) + value
        elif not keyword.startswith("x"):
            raise StudyError(f"{where}: {words[0]} is neither a device instance nor a capacitor")
        lines.append(line)
    return Extracted(str(path), ports, lines, wiring)


def extracted_deck(cell, corner_name, wiring):
    name = "ugs_drv4_wired" if wiring else "ugs_drv4_bare"
    kept = [line for line in cell.lines if wiring or not line.lower().startswith("c")]
    body = [f".SUBCKT {name} {' '.join(cell.ports)}", *kept, ".ENDS"]
    title = f"ugs_drv4 driver charge, {Path(cell.path).name}, {corner_name}, " \
        f"{'with' if wiring else 'without'} its wiring"
    control = [f"wrdata waves {' '.join(f'v(xdut.{net})' for net in cell.internal())}"] if wiring else []
    return testbench(title, corner_name, body, f"Xdut {' '.join(cell.ports)} {name}", [], control)


def rises(path, nets, start, stop):
    """Each net's rise summed over the window, in V, from ngspice's wrdata columns of time and value."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise StudyError(f"{path}: no waveforms") from None
    if not rows or any(len(row) != 2 * len(nets) for row in rows):
        raise StudyError(f"{path}: expected {2 * len(nets)} columns on every line")
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise StudyError(f"{path}: {error}") from None
    found = {net: 0.0 for net in nets}
    previous = None
    for row in values:
        time = row[0]
        if start <= time <= stop:
            if previous is not None:
                for k, net in enumerate(nets):
                    found[net] += max(0.0, row[2 * k + 1] - previous[2 * k + 1])
            previous = row
    if previous is None:
        raise StudyError(f"{path}: no time point between {start:.6g} and {stop:.6g} s")
    return found


def run_extracted(cell, corner_name, folder):
    """iovdd charge a cycle without and with the wiring, and the wiring charge of each net a cycle, in pC."""
    _, _, start, stop = timing(corner_name)
    found = {}
    for wiring in (False, True):
        name = f"{'wired' if wiring else 'bare'}_{corner_name}"
        figures = run(extracted_deck(cell, corner_name, wiring), folder, name)
        found[name.split("_")[0]] = dict(zip(["q_total", "e_total"], need(figures, ["q_total", "e_total"], name)))
    swings = rises(Path(folder) / "waves", cell.internal(), start, stop)
    found["nets"] = {net: cell.wiring[net] * swings[net] / MEASURED_CYCLES * 1e12 for net in cell.internal()}
    return found


def net_kind(net):
    return re.sub(r"\d.*", "", net)


def wiring_rows(charges, wiring):
    kinds = {}
    for net, charge in charges.items():
        entry = kinds.setdefault(net_kind(net), [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += wiring[net] * 1e15
        entry[2] += charge
    total = sum(entry[2] for entry in kinds.values())
    ordered = sorted(kinds.items(), key=lambda item: (-item[1][2], item[0]))
    return [[kind, str(count), f"{capacitance:.0f}", f"{charge:.3f}", f"{100 * charge / total:.1f} %"]
            for kind, (count, capacitance, charge) in ordered]


def draw_and_extract(sizes_path, folder, placement=PLACEMENTS[0]):
    """A ugs_drv4 drawn from its sizes and extracted by the sign-off's own extraction."""
    try:
        netlist, reason = switch_widths.extract(load_sizes(ROOT / sizes_path), folder, placement)
    except (NetlistError, switch_widths.StudyError) as error:
        raise StudyError(f"{sizes_path}: {error}") from None
    if netlist is None:
        raise StudyError(f"{sizes_path}, placement {placement}: {reason}")
    return netlist


def placement_energy(placement, folder):
    """iovdd charge and energy a cycle at tt of the present cell drawn with one placement of its driver rows."""
    cell = read_extracted(draw_and_extract(EXTRACTED_CELLS[-1][0], folder, placement))
    name = f"wired_{placement}"
    figures = run(wired_only(cell), folder, name)
    return dict(zip(["q_total", "e_total"], need(figures, ["q_total", "e_total"], name)))


def wired_only(cell):
    deck_text = extracted_deck(cell, "tt", True)
    return "\n".join(line for line in deck_text.splitlines() if not line.startswith("wrdata")) + "\n"


def extracted_split(sizes_path, folder):
    cell = read_extracted(draw_and_extract(sizes_path, Path(folder) / "extracted"))
    return cell, {corner_name: run_extracted(cell, corner_name, Path(folder) / corner_name) for corner_name in CORNERS}


# groups

def parts(cell, figures):
    """Charge per cycle in pC by part, in report order, with the total last."""
    present = {gate.group for gate in cell.gates.values()}
    groups = [group for group in dict.fromkeys(GROUPS.values()) if group in present]
    switch = {index: figures[f"sw{index}"] for index in cell.switches}
    supply = {group: 0.0 for group in groups}
    crowbar = {group: 0.0 for group in groups}
    for gate in cell.gates.values():
        supply[gate.group] += figures.get(f"dd_{gate.name}", 0.0)
        crowbar[gate.group] += figures.get(f"cb_{gate.name}", 0.0)

    found = {"switch gates": sum(switch.values())}
    for group in groups:
        owned = sum(charge for index, charge in switch.items() if cell.owners[index] == group)
        found[group] = supply[group] - crowbar[group] - owned
    for group in groups:
        found[f"crowbar, {group}"] = crowbar[group]
    found["rest"] = figures["q_total"] - sum(found.values())
    found["total"] = figures["q_total"]
    return found


def coupled(cell, figures):
    """Switch gate charge in pC a cycle beyond what the driving stages draw from iovdd at the same time."""
    return sum(figures[f"sw{index}"] - figures[f"drawn{index}"] for index in cell.switches)


# report

def table(label, corner_name, cell, figures):
    found = parts(cell, figures)
    total = found["total"]
    step = step_seconds(corner_name)
    rows = [[name, f"{charge:.3f}", f"{100 * charge / total:.1f} %"] for name, charge in found.items()]
    return [
        f".. table:: ``{label}`` at {corner_name} (VDDIO {corner(corner_name)['vddio']:g} V, step "
        f"{step * 1e9:g} ns), {figures['e_total']:.2f} pJ a cycle from iovdd",
        "",
        *rst_table(["part", "pC a cycle", "share"], rows, "   "),
        "",
        f"Of the switch gate charge, {coupled(cell, figures):.3f} pC a cycle is more than the driving stages "
        f"draw from iovdd at the same instant.",
    ]


def run_all(netlists, work):
    cells = [(label, read_cell(path)) for label, path in netlists]
    stems = [Path(cell.path).stem for _, cell in cells]
    if len(set(stems)) != len(stems):
        raise StudyError("two netlists share a file name, so their run folders would clash")
    cases = [(label, item, corner_name) for label, item in cells for corner_name in CORNERS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_case, item, corner_name, Path(work) / f"{Path(item.path).stem}_{corner_name}")
                   for _, item, corner_name in cases]
    return [(label, item, corner_name, future.result()) for (label, item, corner_name), future in zip(cases, futures)]


def extracted_table(label, corner_name, schematic, found, cell):
    wired, bare = found["wired"], found["bare"]
    counted = sum(found["nets"].values())
    junctions = bare["q_total"] - schematic[1]["q_total"]
    rows = [[f"``{schematic[0]}`` (no wiring)", f"{schematic[1]['q_total']:.3f}",
             f"{schematic[1]['e_total']:.2f}"],
            ["extracted devices without the wiring", f"{bare['q_total']:.3f}", f"{bare['e_total']:.2f}"],
            ["extracted devices and wiring", f"{wired['q_total']:.3f}", f"{wired['e_total']:.2f}"]]
    return [f".. table:: {label} extracted at {corner_name}, iovdd charge and energy a cycle",
            "", *rst_table(["netlist", "pC a cycle", "pJ a cycle"], rows, "   "), "",
            f"The wiring adds {wired['q_total'] - bare['q_total']:.3f} pC a cycle between the two extracted runs, "
            f"and the nets' wiring capacitance times their rises over the measured cycles gives {counted:.3f} pC. "
            f"Without the wiring the extracted devices draw {abs(junctions):.3f} pC "
            f"{'less' if junctions < 0 else 'more'} than the schematic.", "",
            f".. table:: Wiring charge a cycle by kind of net, {label} extracted at {corner_name}", "",
            *rst_table(["net", "nets", "wiring, fF", "pC a cycle", "share"], wiring_rows(found["nets"], cell.wiring),
                       "   ")]


def results(netlists, work, placements=PLACEMENTS):
    outcomes = run_all(netlists, work)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        splits = {sizes: pool.submit(extracted_split, sizes, Path(work) / f"extracted_{Path(sizes).stem}")
                  for sizes, _ in EXTRACTED_CELLS}
        drawn = {placement: pool.submit(placement_energy, placement, Path(work) / f"placement_{placement}")
                 for placement in placements if placement != PLACEMENTS[0]}
    lines = [f".. generated by studies/drv4_energy.py; run `{COMMAND}` to rebuild", ""]
    lines += [f"Charge drawn from iovdd a cycle by part, ideal levels i·VDDIO/{LEVELS}, "
              f"{LOAD * 1e15:g} fF load, one-hot selects {', '.join(str(k) for k in SEQUENCE)} with "
              f"{EDGE * 1e12:g} ps edges, {WARMUP_CYCLES} warm-up and {MEASURED_CYCLES} measured cycles, "
              f"maximum step {MAX_STEP_PS} ps, from `{COMMAND}`.", ""]
    for label, item, corner_name, figures in outcomes:
        lines += table(label, corner_name, item, figures) + [""]
    for sizes, schematic_label in EXTRACTED_CELLS:
        cell, found = splits[sizes].result()
        for corner_name in CORNERS:
            schematic = [(label, figures) for label, _, name, figures in outcomes
                         if name == corner_name and label == schematic_label]
            if not schematic:
                raise StudyError(f"the extracted split of {sizes} needs the schematic {schematic_label}")
            lines += extracted_table(f"``{sizes}``", corner_name, schematic[0], found[corner_name], cell) + [""]
    if placements:
        own = splits[EXTRACTED_CELLS[-1][0]].result()[1]["tt"]["wired"]
        totals = {placement: own if placement == PLACEMENTS[0] else drawn[placement].result()
                  for placement in placements}
        rows = [[placement, f"{found['q_total']:.3f}", f"{found['e_total']:.2f}"] for placement, found in totals.items()]
        lines += [f".. table:: ``{EXTRACTED_CELLS[-1][0]}`` extracted at tt by placement of the driver rows, iovdd "
                  "charge and energy a cycle", "", *rst_table(["placement", "pC a cycle", "pJ a cycle"], rows, "   "),
                  ""]
    return "\n".join(lines).rstrip() + "\n", outcomes


def netlist_paths(given):
    if given:
        return [(path, Path(path)) for path in given]
    return [(path, ROOT / path) for path in DEFAULT_NETLISTS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="iovdd charge of the ugs_drv4 drivers by part")
    parser.add_argument("--netlist", action="append", help="a ugs_drv4 CDL netlist, repeatable")
    parser.add_argument("--work", default=DEFAULT_WORK)
    parser.add_argument("--results", default=DEFAULT_RESULTS)
    arguments = parser.parse_args(argv)
    try:
        text, _ = results(netlist_paths(arguments.netlist), arguments.work)
        write_atomic(arguments.results, text)
    except (StudyError, SpiceError, KitError, CornerError, OSError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
