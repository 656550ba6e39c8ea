import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scipy import constants

from studies import spice
from studies.report import rst_table, step_label
from tech.kitfiles import KitError, default_pdk_root, kit_file, read_text, write_atomic

PROGRAM = "diode_stall"
COMMAND = "python3 -m studies.diode_stall"
DEFAULT_WORK = "build/studies/diode_stall"
DEFAULT_RESULTS = "doc/studies/diode_stall_results.rst"
CORNER_NAMES = ("tt", "ss")
DIODES = ("dantenna", "dpantenna")
LENGTH = 1.26
WIDTH = 27.78

SWEEP_START = 0.02
SWEEP_STOP = 0.2
SWEEP_STEP = 10e-6
SWEEP_FILE = "sweep.txt"
JUMP_RATIO = 100.0
LEAST_POINTS = 3

PAD = 5e-12
SERIES = 1e3
RAMP_START = 1e-9
SETTLE = 20e-9
MAX_STEPS = (1e-12, 10e-12, 100e-12, 500e-12, 1e-9, 2e-9)
COUNT = 100000
END_TOLERANCE = 1e-6

CARD = re.compile(r"^[ \t]*\.model[ \t]+(\w+)[ \t]+d[ \t]*\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s()=]+)")
SUBCIRCUIT = re.compile(r"^[ \t]*\.subckt[ \t]+(\w+)\b(.*?)^[ \t]*\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
DEVICE = re.compile(r"^[ \t]*(d\w*)[ \t]+\S+[ \t]+\S+[ \t]+(\w+)[ \t]+area[ \t]*=[ \t]*(\w+)",
                    re.IGNORECASE | re.MULTILINE)


class StudyError(Exception):
    pass


# the kit's diode cards

@dataclass(frozen=True)
class Card:
    name: str
    values: dict

    def value(self, key):
        if key not in self.values:
            raise StudyError(f"diodes.lib: model {self.name} has no {key}")
        return self.values[key]


@dataclass(frozen=True)
class Device:
    instance: str
    card: Card


def read_cards(text):
    cards = {}
    for name, body in CARD.findall(text):
        values = {}
        for key, value in PARAMETER.findall(body):
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise StudyError(f"diodes.lib: model {name} gives {key} as {value!r}") from None
        cards[name.lower()] = Card(name.lower(), values)
    return cards


def read_devices(text, diode):
    """The diodes of one kit subcircuit, the one scaled by its area (DEV_A) first."""
    cards = read_cards(text)
    bodies = {name.lower(): body for name, body in SUBCIRCUIT.findall(text)}
    if diode not in bodies:
        raise StudyError(f"diodes.lib: no subcircuit {diode}")
    area, others = [], []
    for instance, model, scale in DEVICE.findall(bodies[diode]):
        if model.lower() not in cards:
            raise StudyError(f"diodes.lib: no model card {model} for {diode}")
        (area if scale.upper() == "DEV_A" else others).append(Device(instance.lower(), cards[model.lower()]))
    if len(area) != 1:
        raise StudyError(f"diodes.lib: {diode} has no single diode scaled by DEV_A")
    return area + others


def kit_devices(pdk_root=None):
    try:
        path = kit_file(pdk_root or default_pdk_root(), spice.KIT, f"{spice.MODELS}/diodes.lib")
        text = read_text(path)
    except KitError as error:
        raise StudyError(str(error)) from None
    return {diode: read_devices(text, diode) for diode in DIODES}


def diode_lines(corner_name, pdk_root=None):
    try:
        settings = spice.corner(corner_name)
        path = kit_file(pdk_root or default_pdk_root(), spice.KIT, f"{spice.MODELS}/cornerDIO.lib")
    except (spice.SpiceError, KitError) as error:
        raise StudyError(str(error)) from None
    return [f".lib {path} {settings['dio']}", f".temp {settings['temp']}"]


def temperature(corner_name):
    try:
        return spice.corner(corner_name)["temp"]
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


# hand figures

def thermal_voltage(celsius):
    return constants.k * (celsius + constants.zero_Celsius) / constants.e


def knee(card, celsius):
    return 3 * card.value("n") * thermal_voltage(celsius)


def soft_breakdown(card, celsius):
    """The breakdown voltage bv_T at the temperature and the term ibv·exp(-(bv_T - 3·n·Vt)/(nbv·Vt))."""
    breakdown = card.value("bv") - card.value("tcv") * (celsius - card.value("tnom"))
    emission = card.value("nbv") * thermal_voltage(celsius)
    return breakdown, card.value("ibv") * math.exp(-(breakdown - knee(card, celsius)) / emission)


# DC sweep and its jump

@dataclass(frozen=True)
class Sweep:
    voltages: list
    currents: list
    charges: list


@dataclass(frozen=True)
class Jump:
    index: int
    below: float
    above: float
    current_below: float
    current_above: float
    ratio: float

    @property
    def position(self):
        return (self.below + self.above) / 2

    @property
    def size(self):
        return self.current_above - self.current_below


def read_sweep(text, name="sweep"):
    """Reverse voltage, reverse current and stored charge from ngspice's wrdata columns."""
    voltages, currents, charges = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise StudyError(f"{name}: unparsed line {number}: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StudyError(f"{name}: line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{name}: line {number} holds a field that is not a finite number")
        if values[0] != values[2]:
            raise StudyError(f"{name}: line {number} gives two sweep voltages")
        if voltages and values[0] <= voltages[-1]:
            raise StudyError(f"{name}: the sweep voltage does not rise at line {number}")
        voltages.append(values[0])
        currents.append(values[1])
        charges.append(values[3])
    if len(voltages) < LEAST_POINTS:
        raise StudyError(f"{name}: {len(voltages)} sweep points, at least {LEAST_POINTS} needed")
    return Sweep(voltages, currents, charges)


def find_jump(voltages, currents, ratio=JUMP_RATIO):
    """The largest step in current that exceeds ratio times the larger step next to it, or None."""
    if len(voltages) != len(currents):
        raise StudyError(f"{len(voltages)} sweep voltages against {len(currents)} currents")
    if len(voltages) < LEAST_POINTS:
        raise StudyError(f"{len(voltages)} sweep points, at least {LEAST_POINTS} needed")
    steps = [abs(after - before) for before, after in zip(currents, currents[1:])]
    best = None
    for k, step in enumerate(steps):
        neighbour = max(steps[j] for j in (k - 1, k + 1) if 0 <= j < len(steps))
        if step > ratio * neighbour and (best is None or step > steps[best]):
            best = k
    if best is None:
        return None
    neighbour = max(steps[j] for j in (best - 1, best + 1) if 0 <= j < len(steps))
    return Jump(best, voltages[best], voltages[best + 1], currents[best], currents[best + 1],
                steps[best] / neighbour if neighbour else math.inf)


def sweep_deck(diode, devices, corner_name, pdk_root=None):
    # ngspice keeps the diodes' charge in a DC sweep too, so the charge step needs no transient
    charges = [f"@d.x1.{device.instance}[charge]" for device in devices]
    lines = [f"lone {diode} swept in reverse bias at {corner_name}", *diode_lines(corner_name, pdk_root),
             "Vpad pad 0 0",
             f"X1 0 pad {diode} l={LENGTH:g}u w={WIDTH:g}u",
             ".control",
             "save " + " ".join(["i(vpad)", *charges]),
             f"dc vpad {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}",
             "let reverse = -i(vpad)",
             "let charge = -(" + " + ".join(charges) + ")",
             f"wrdata {SWEEP_FILE} reverse charge",
             ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class DcResult:
    diode: str
    corner: str
    jump: Jump | None
    charge_step: float | None
    knees: dict


def dc_run(diode, devices, corner_name, folder, pdk_root=None):
    folder = Path(folder)
    name = f"{diode}_{corner_name}"
    (folder / SWEEP_FILE).unlink(missing_ok=True)
    try:
        spice.run(sweep_deck(diode, devices, corner_name, pdk_root), folder, name, pdk_root)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    path = folder / SWEEP_FILE
    if not path.is_file():
        raise StudyError(f"{name}: ngspice wrote no {SWEEP_FILE}")
    sweep = read_sweep(path.read_text(), name)
    jump = find_jump(sweep.voltages, sweep.currents)
    charge_step = None if jump is None else sweep.charges[jump.index + 1] - sweep.charges[jump.index]
    celsius = temperature(corner_name)
    knees = {device.card.name: knee(device.card, celsius) for device in devices}
    return DcResult(diode, corner_name, jump, charge_step, knees)


# transient runs on the pad

@dataclass(frozen=True)
class Ramp:
    name: str
    start: float
    end: float
    duration: float

    @property
    def tag(self):
        return self.name.replace(" ns", "").replace(" ", "")

    @property
    def stop(self):
        return RAMP_START + self.duration + SETTLE

    def source(self):
        return (f"PWL(0 {self.start:g} {RAMP_START:g} {self.start:g} {RAMP_START + self.duration:g} "
                f"{self.end:g})")

    def pad(self, time, tau=SERIES * PAD):
        """The pad of R1 and C1 alone at a time, without the diodes."""
        if time <= RAMP_START:
            return self.start
        slope = (self.end - self.start) / self.duration
        elapsed = min(time - RAMP_START, self.duration)
        value = self.start + slope * (elapsed - tau * (1 - math.exp(-elapsed / tau)))
        if time > RAMP_START + self.duration:
            value = self.end + (value - self.end) * math.exp(-(time - RAMP_START - self.duration) / tau)
        return value


RAMPS = (Ramp("fall 20 ns", 0.4, 0.0, 20e-9), Ramp("fall 2 ns", 0.4, 0.0, 2e-9),
         Ramp("rise 20 ns", 0.0, 0.4, 20e-9), Ramp("rise 2 ns", 0.0, 0.4, 2e-9))


@dataclass(frozen=True)
class Outcome:
    corner: str
    ramp: Ramp
    step: float
    state: str
    time: float | None = None
    node: str | None = None
    points: int | None = None

    def cell(self):
        if self.state == "not done":
            return f"not done in {COUNT} points"
        return self.state


def transient_deck(ramp, step, corner_name, pdk_root=None):
    try:
        supply = spice.corner(corner_name)["vddio"]
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    lines = [f"pad diodes on a {PAD * 1e12:g} pF pad, {ramp.name} at {corner_name}, max step {step_label(step)}",
             *diode_lines(corner_name, pdk_root),
             f"Viovdd iovdd 0 {supply:g}",
             "Viovss iovss 0 0",
             f"Vsrc src 0 {ramp.source()}",
             f"R1 src pad {SERIES:g}",
             f"C1 pad 0 {PAD:g}",
             f"X1 iovss pad dantenna l={LENGTH:g}u w={WIDTH:g}u",
             f"X2 pad iovdd dpantenna l={LENGTH:g}u w={WIDTH:g}u",
             f".tran {step:g} {ramp.stop:g} 0 {step:g}",
             ".control",
             # a rising ramp can creep at the knee without a stall, so the count ends it
             f"stop after {COUNT}",
             "run",
             "let points = length(time)",
             "let last = time[length(time) - 1]",
             "print points",
             "print last",
             # batch mode runs the analyses again after a control block, unless the block quits
             "quit",
             ".endc", ".end", ""]
    return "\n".join(lines)


def classify(result, name, corner_name, ramp, step):
    """ran, stalled or not done, from ngspice's exit and output; figures are read from a finished run only."""
    text = result.stdout + "\n" + result.stderr
    try:
        short = spice.stopped(text, COUNT, name)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    if short:
        state, time, node = short
        return Outcome(corner_name, ramp, step, state, time=time, node=node)
    if result.returncode != 0:
        raise StudyError(f"{name}: ngspice exited {result.returncode} without a stall or the count")
    try:
        points, last = spice.need(spice.figures(result.stdout, name), ["points", "last"], name)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    if abs(last - ramp.stop) > END_TOLERANCE * ramp.stop:
        raise StudyError(f"{name}: the run ends at {last:g} s, not at {ramp.stop:g} s")
    return Outcome(corner_name, ramp, step, "ran", points=int(points))


def run_name(ramp, step):
    return f"{ramp.tag}_{step_label(step).replace(' ', '')}"


def transient_run(ramp, step, corner_name, folder, pdk_root=None):
    name = run_name(ramp, step)
    try:
        result = spice.batch(transient_deck(ramp, step, corner_name, pdk_root), folder, name, pdk_root)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return classify(result, name, corner_name, ramp, step)


# study

@dataclass
class Results:
    devices: dict
    dc: list
    transients: list


def run_study(work, jobs=4, pdk_root=None):
    work = Path(work)
    devices = kit_devices(pdk_root)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweeps = [pool.submit(dc_run, diode, devices[diode], corner_name, work / "dc" / f"{diode}_{corner_name}",
                              pdk_root)
                  for diode in DIODES for corner_name in CORNER_NAMES]
        transients = [pool.submit(transient_run, ramp, step, corner_name,
                                  work / "tran" / corner_name / run_name(ramp, step), pdk_root)
                      for corner_name in CORNER_NAMES for ramp in RAMPS for step in MAX_STEPS]
        return Results(devices, [future.result() for future in sweeps], [future.result() for future in transients])


# report

def picoamps(amps):
    return f"{amps * 1e12:.4g}"


def nearest_knee(found):
    name = min(found.knees, key=lambda key: abs(found.knees[key] - found.jump.position))
    return name, found.knees[name]


def jump_table(results):
    head = ["diode", "corner", "below (V)", "above (V)", "I below (pA)", "I above (pA)", "over neighbours",
            "nearest 3·n·Vt (V)", "ΔQ (fC)"]
    rows = []
    for found in results.dc:
        if found.jump is None:
            rows.append([found.diode, found.corner, "no jump", "-", "-", "-", "-", "-", "-"])
            continue
        jump = found.jump
        name, value = nearest_knee(found)
        rows.append([found.diode, found.corner, f"{jump.below:.5f}", f"{jump.above:.5f}",
                     picoamps(jump.current_below), picoamps(jump.current_above), f"{jump.ratio:.3g}",
                     f"{value:.6f} ({name})", f"{found.charge_step * 1e15:.4g}"])
    return rst_table(head, rows)


def hand_table(results):
    head = ["diode", "corner", "area diode", "T (°C)", "3·n·Vt (V)", "bv_T (V)", "formula (pA)", "step (pA)",
            "step/formula", "tt·step (fC)"]
    rows = []
    for found in results.dc:
        card = results.devices[found.diode][0].card
        celsius = temperature(found.corner)
        breakdown, formula = soft_breakdown(card, celsius)
        row = [found.diode, found.corner, card.name, f"{celsius:g}", f"{knee(card, celsius):.6f}",
               f"{breakdown:.3f}", picoamps(formula)]
        if found.jump is not None and nearest_knee(found)[0] == card.name:
            step = found.jump.size
            row += [picoamps(step), f"{step / formula:.4f}", f"{card.value('tt') * step * 1e15:.4g}"]
        else:
            row += ["-", "-", "-"]
        rows.append(row)
    return rst_table(head, rows)


def knee_table(results):
    head = ["subcircuit", "device", "model", "n", *[f"3·n·Vt {name} (V)" for name in CORNER_NAMES]]
    rows = []
    for diode in DIODES:
        for device in results.devices[diode]:
            card = device.card
            rows.append([diode, device.instance.upper(), card.name, f"{card.value('n'):g}",
                         *[f"{knee(card, temperature(name)):.6f}" for name in CORNER_NAMES]])
    return rst_table(head, rows)


def outcome_table(results):
    head = ["corner", "ramp", *[step_label(step) for step in MAX_STEPS]]
    rows = []
    for corner_name in CORNER_NAMES:
        for ramp in RAMPS:
            cells = {found.step: found.cell() for found in results.transients
                     if found.corner == corner_name and found.ramp == ramp}
            rows.append([corner_name, ramp.name, *[cells[step] for step in MAX_STEPS]])
    return rst_table(head, rows)


def stall_table(results):
    head = ["corner", "ramp", "max step", "stalled at (ns)", "node", "pad without diodes (V)", "3·n·Vt darea (V)"]
    card = results.devices["dantenna"][0].card
    rows = []
    for found in results.transients:
        if found.state != "stalled":
            continue
        rows.append([found.corner, found.ramp.name, step_label(found.step), f"{found.time * 1e9:.6g}", found.node,
                     f"{found.ramp.pad(found.time):.4f}", f"{knee(card, temperature(found.corner)):.6f}"])
    return rst_table(head, rows)


def count_table(results):
    head = ["corner", "runs", "ran", "stalled", f"not done in {COUNT} points"]
    rows = []
    for corner_name in CORNER_NAMES:
        states = [found.state for found in results.transients if found.corner == corner_name]
        rows.append([corner_name, str(len(states)), str(states.count("ran")), str(states.count("stalled")),
                     str(states.count("not done"))])
    return rst_table(head, rows)


def corner_list():
    parts = []
    for name in CORNER_NAMES:
        settings = spice.corner(name)
        parts.append(f"{name} ({settings['dio']}, {settings['temp']:g} °C, VDDIO = {settings['vddio']:g} V)")
    return " and ".join(parts)


def render_results(results):
    lines = [f".. generated by studies/diode_stall.py; run `{COMMAND}` to rebuild", ""]
    title = "Reverse sweeps of the lone diodes"
    lines += [title, "~" * len(title), "",
              f"Each subcircuit (l = {LENGTH:g} um, w = {WIDTH:g} um) swept from {SWEEP_START:g} V to "
              f"{SWEEP_STOP:g} V of reverse bias in steps of {SWEEP_STEP * 1e6:g} uV at {corner_list()}. "
              f"A jump is the largest step in current that is more than {JUMP_RATIO:g} times the larger step "
              "next to it. ΔQ is the step in the charge that ngspice stores in the subcircuit's diodes across "
              "the jump.", ""]
    lines += jump_table(results) + [""]
    lines += ["3·n·Vt of every diode of the two subcircuits, from the emission coefficient n of its card in "
              "the kit's diodes.lib:", ""]
    lines += knee_table(results) + [""]
    lines += ["Hand figures of the area diode from its card: bv_T = bv - tcv·(T - tnom) and the soft-breakdown "
              "current ibv·exp(-(bv_T - 3·n·Vt)/(nbv·Vt)). The measured step and tt times the step are given "
              "where the jump lies nearest the area diode's 3·n·Vt.", ""]
    lines += hand_table(results) + [""]
    title = "Transients on a 5 pF pad"
    lines += [title, "~" * len(title), "",
              f"One dantenna (iovss to pad) and one dpantenna (pad to iovdd at VDDIO) on {PAD * 1e12:g} pF, "
              f"driven through {SERIES / 1e3:g} kohm by a ramp between 0 and 0.4 V that starts at "
              f"{RAMP_START * 1e9:g} ns. Each run stops {SETTLE * 1e9:g} ns after its ramp ends, with the "
              f"maximum step of its column, and is limited to {COUNT} time points.", ""]
    lines += outcome_table(results) + [""]
    lines += ["Stalls, with the time and node of ngspice's \"Timestep too small\" line. The pad without diodes "
              "is the pad that the ramp, R1 and C1 alone give at that time.", ""]
    lines += stall_table(results) + [""]
    lines += count_table(results) + [""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="why the kit's pad diodes stall ngspice transients")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default=DEFAULT_WORK)
    parser.add_argument("--results", default=DEFAULT_RESULTS)
    arguments = parser.parse_args(argv)
    try:
        if arguments.jobs < 1:
            raise StudyError(f"--jobs must be at least 1, not {arguments.jobs}")
        if not Path(arguments.results).parent.is_dir():
            raise StudyError(f"output folder {Path(arguments.results).parent} not found")
        results = run_study(arguments.work, arguments.jobs)
        write_atomic(arguments.results, render_results(results))
    except (StudyError, spice.SpiceError, KitError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{PROGRAM}: {error.strerror or error}: {error.filename or arguments.work}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
