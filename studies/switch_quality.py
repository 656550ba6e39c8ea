import argparse
import io
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from studies import spice
from studies.report import rst_table
from tech.kitfiles import KitError, write_atomic

PROGRAM = "switch_quality"
COMMAND = "python3 -m studies.switch_quality"
CORNER_NAMES = ("tt", "ss")
EIGHTHS = range(9)
STEP_COUNTS = (2, 4, 8)
DIRECTIONS = ("rising", "falling")

REFERENCE_WIDTH = 10.0
NMOS_LENGTH = 0.45
PMOS_LENGTH = 0.40
LONG_LENGTH = 0.6
DELTA_V = 4e-3
CHARGE_EDGE = 100e-12
CHARGE_STOP = 300e-12
CHARGE_STEP = 1e-12

TARGET_OHM = 167.0
LOAD = 5e-12
TANK = 15e-12
GATE_EDGE = 10e-12
STOP_TAU = 15
STEPS_PER_TAU = 200
SETTLED = math.exp(-3)
GAP_TOLERANCE = 1e-3
P_OFF = 1e-9

DEFAULT_WORK = "build/studies/switch_quality"
DEFAULT_GATE_TABLE = "model/gate.toml"
DEFAULT_RESULTS = "doc/studies/switch_quality_results.rst"
DEFAULT_PLOT = "doc/studies/switch_quality.png"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    """A MOS switch between two channel nodes, sized in multiples of the reference width.

    Each device is one instance of the reference width with a multiplier, so every finger stays
    inside the model's stated width range and R_0 and C_gate scale exactly with the multiplier."""

    name: str
    label: str
    nmos: float = 0.0
    pmos: float = 0.0
    width: float = REFERENCE_WIDTH
    nmos_length: float = NMOS_LENGTH
    pmos_length: float = PMOS_LENGTH

    def lines(self, drain, source, scale=1.0):
        lines = []
        if self.nmos:
            lines.append(f"Xn {drain} gn {source} iovss sg13_hv_nmos w={self.width:g}u l={self.nmos_length:g}u "
                         f"m={scale * self.nmos:.7g}")
        if self.pmos:
            lines.append(f"Xp {drain} gp {source} iovdd sg13_hv_pmos w={self.width:g}u l={self.pmos_length:g}u "
                         f"m={scale * self.pmos:.7g}")
        return lines

    @property
    def devices(self):
        devices = []
        if self.nmos:
            devices.append(("n", "n.xn.nsg13_hv_nmos"))
        if self.pmos:
            devices.append(("p", "n.xp.nsg13_hv_pmos"))
        return devices


NMOS = Switch("nmos", "NMOS", nmos=1.0)
PMOS = Switch("pmos", "PMOS", pmos=1.0)
TG1 = Switch("tg1", "TG1", nmos=1.0, pmos=1.0)
TG2 = Switch("tg2", "TG2", nmos=1.0, pmos=2.0)
TYPES = (NMOS, PMOS, TG1, TG2)
TYPE_NAMES = tuple(switch.name for switch in TYPES)
LONG_NMOS = Switch("nmos_long", "NMOS L = 0.6 um", nmos=1.0, nmos_length=LONG_LENGTH)
LONG_PMOS = Switch("pmos_long", "PMOS L = 0.6 um", pmos=1.0, pmos_length=LONG_LENGTH)
GATE_FITS = {
    "sg13_hv_nmos": (NMOS, LONG_NMOS),
    "sg13_hv_pmos": (PMOS, LONG_PMOS),
}


@dataclass
class Sweep:
    resistance: list
    capacitance: list

    def quality(self, eighth):
        return self.resistance[eighth] * self.capacitance[eighth]


@dataclass
class Step:
    switch: str
    corner: str
    steps: int
    level: int
    direction: str
    ratio: float | None
    saturated: dict
    p_step: float


def vddio(corner_name):
    try:
        return spice.corner(corner_name)["vddio"]
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def header(title, corner_name):
    supply = vddio(corner_name)
    try:
        models = spice.model_lines(corner_name)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return [title, *models, f"Viovdd iovdd 0 {supply}", "Viovss iovss 0 0"]


def figures_of(deck, folder, name, keys, optional=()):
    try:
        found = spice.run(deck, folder, name)
        spice.need(found, keys, name)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return {key: found[key] for key in [*keys, *optional] if key in found}


def is_off(quality):
    return quality > P_OFF


def sweep_deck(switch, corner_name):
    supply = vddio(corner_name)
    lines = header(f"switch quality sweep of {switch.label} at {corner_name}", corner_name)
    lines += [
        f"Vgn gn 0 DC {supply} PWL(0 0 {GATE_EDGE:g} 0 {GATE_EDGE + CHARGE_EDGE:g} {supply})",
        f"Vgp gp 0 DC 0 PWL(0 {supply} {GATE_EDGE:g} {supply} {GATE_EDGE + CHARGE_EDGE:g} 0)",
        "Vd d 0 0",
        "Vs s 0 0",
        *switch.lines("d", "s"),
        ".control",
    ]
    for k in EIGHTHS:
        channel = supply * k / 8

        # on-resistance, a few mV across, from the mean of drain and source currents so that
        # junction leakage to the body cancels
        lines += [
            f"alter vd dc = {channel + DELTA_V / 2:.7g}",
            f"alter vs dc = {channel - DELTA_V / 2:.7g}",
            "op",
            f"let r0_{k} = {2 * DELTA_V:g}/(i(vs) - i(vd))",
            f"print r0_{k}",
        ]

        # gate charge over the full swing
        lines += [
            f"alter vd dc = {channel:.7g}",
            f"alter vs dc = {channel:.7g}",
            f"tran {CHARGE_STEP:g} {CHARGE_STOP:g} 0 {CHARGE_STEP:g}",
            f"meas tran integ_n_{k} integ i(vgn) from=0 to={CHARGE_STOP:g}",
            f"meas tran integ_p_{k} integ i(vgp) from=0 to={CHARGE_STOP:g}",
            f"let qn_{k} = -integ_n_{k}",
            f"let qp_{k} = integ_p_{k}",
            f"print qn_{k}",
            f"print qp_{k}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(switch, corner_name, folder):
    """R_0 and C_gate of one switch at the reference width, at every eighth of VDDIO."""
    supply = vddio(corner_name)
    name = f"sweep_{switch.name}"
    keys = [f"{kind}_{k}" for k in EIGHTHS for kind in ("r0", "qn", "qp")]
    found = figures_of(sweep_deck(switch, corner_name), folder, name, keys)
    resistance = []
    capacitance = []
    for k in EIGHTHS:
        ohm = found[f"r0_{k}"]
        charge = found[f"qn_{k}"] + found[f"qp_{k}"]
        if ohm <= 0:
            raise StudyError(f"{name}: R_0 at {k}/8 of VDDIO reads {ohm:g} ohm")
        if charge <= 0:
            raise StudyError(f"{name}: gate charge at {k}/8 of VDDIO reads {charge:g} C")
        resistance.append(ohm)
        capacitance.append(charge / supply)
    return Sweep(resistance, capacitance)


def series_load(rail):
    return LOAD if rail else LOAD * TANK / (LOAD + TANK)


def step_deck(switch, corner_name, steps, level, direction, scale):
    supply = vddio(corner_name)
    rail = level in (0, steps)
    target = supply * level / steps
    start = supply * (level - 1 if direction == "rising" else level + 1) / steps
    tau = TARGET_OHM * series_load(rail)
    stop = STOP_TAU * tau
    step = tau / STEPS_PER_TAU
    probes = [f"@{path}[{quantity}]" for _, path in switch.devices for quantity in ("vds", "vdss")]
    lines = header(f"switch quality step of {switch.label} into level {level} of {steps}, {direction}, "
                   f"at {corner_name}", corner_name)
    lines += [
        f"Vgn gn 0 PWL(0 0 {GATE_EDGE:g} {supply})",
        f"Vgp gp 0 PWL(0 {supply} {GATE_EDGE:g} 0)",
        *switch.lines("pad", "tank", scale),
        f"Cl pad 0 {LOAD:g}",
        f"Vtank tank 0 {target:.7g}" if rail else f"Ct tank 0 {TANK:g}",
        f".ic v(pad)={start:.7g}" + ("" if rail else f" v(tank)={target:.7g}"),
        ".control",
        "save " + " ".join(["v(pad)", "v(tank)", *probes]),
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "let gap = abs(v(pad) - v(tank))",
        "let share = gap/gap[0]",
        "meas tran gap_start find gap at=0",
        "let share_end = share[length(share) - 1]",
        "print share_end",
        f"meas tran settle when share={SETTLED:.7g} fall=1",
    ]
    for tag, path in switch.devices:
        lines += [
            f"meas tran vds_{tag} find @{path}[vds] at={GATE_EDGE:g}",
            f"meas tran vdss_{tag} find @{path}[vdss] at={GATE_EDGE:g}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step(switch, corner_name, steps, level, direction, reference, folder):
    """One switch closing the pad onto level i of N, sized to R_0 = 167 ohm at the level."""
    if direction not in DIRECTIONS:
        raise StudyError(f"unknown direction {direction!r}")
    if steps not in STEP_COUNTS or not 0 <= level <= steps or (direction == "rising" and level == 0) \
            or (direction == "falling" and level == steps):
        raise StudyError(f"level {level} of {steps} cannot be reached {direction}")
    eighth = level * 8 // steps
    scale = reference.resistance[eighth] / TARGET_OHM
    name = f"{switch.name}_l{level}_{direction}"
    tags = [tag for tag, _ in switch.devices]
    keys = ["gap_start", "share_end", *[f"{kind}_{tag}" for tag in tags for kind in ("vds", "vdss")]]
    deck = step_deck(switch, corner_name, steps, level, direction, scale)
    found = figures_of(deck, folder, name, keys, optional=["settle"])

    expected = vddio(corner_name) / steps
    if abs(found["gap_start"] - expected) > GAP_TOLERANCE * expected:
        raise StudyError(f"{name}: the step starts {found['gap_start']:.4g} V from its level, "
                         f"expected {expected:.4g} V")
    saturated = {tag: abs(found[f"vds_{tag}"]) >= found[f"vdss_{tag}"] for tag in tags}

    # a step that ends short of exp(-3) has no t_3 and counts as unusable
    if found["share_end"] > SETTLED:
        return Step(switch.name, corner_name, steps, level, direction, None, saturated, math.inf)
    if "settle" not in found:
        raise StudyError(f"{name}: no figure settle although the step ends settled")

    settle = found["settle"] - GATE_EDGE / 2
    resistance = settle / (3 * series_load(level in (0, steps)))
    capacitance = scale * reference.capacitance[eighth]
    return Step(switch.name, corner_name, steps, level, direction, resistance / TARGET_OHM, saturated,
                resistance * capacitance)


def choose(worst_cases, types=TYPE_NAMES):
    """The type whose worst p_step is least; a tie goes to the type listed first."""
    best = None
    for name in types:
        values = list(worst_cases.get(name, ()))
        if not values:
            raise StudyError(f"no p_step for switch type {name}")
        if any(math.isnan(value) for value in values):
            raise StudyError(f"p_step of switch type {name} is not a number")
        worst = max(values)
        if best is None or worst < best[1]:
            best = (name, worst)
    if not math.isfinite(best[1]):
        raise StudyError("no switch type reaches the level")
    return best[0]


def level_cases(steps):
    for level in range(steps + 1):
        for direction in DIRECTIONS:
            if (direction == "rising" and level > 0) or (direction == "falling" and level < steps):
                yield level, direction


@dataclass
class Results:
    sweeps: dict
    steps: list

    def step_of(self, switch, corner_name, steps, level, direction):
        for found in self.steps:
            if (found.switch, found.corner, found.steps, found.level, found.direction) == \
                    (switch, corner_name, steps, level, direction):
                return found
        return None

    def choice(self, steps, level):
        cases = {}
        for switch in TYPE_NAMES:
            values = []
            for corner_name in CORNER_NAMES:
                for case_level, direction in level_cases(steps):
                    if case_level != level:
                        continue
                    found = self.step_of(switch, corner_name, steps, level, direction)
                    values.append(math.inf if found is None else found.p_step)
            cases[switch] = values
        return choose(cases)


def run_study(work, jobs=4):
    work = Path(work)
    sweep_switches = [*TYPES, LONG_NMOS, LONG_PMOS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {(switch.name, corner_name): pool.submit(sweep, switch, corner_name, work / corner_name / switch.name)
                   for corner_name in CORNER_NAMES for switch in sweep_switches}
        sweeps = {key: future.result() for key, future in pending.items()}

        # only types that conduct at the level are stepped, because a type that is off there
        # needs a width so large that its gate overlap alone moves the pad
        pending = []
        for corner_name in CORNER_NAMES:
            for steps in STEP_COUNTS:
                for level, direction in level_cases(steps):
                    for switch in TYPES:
                        reference = sweeps[(switch.name, corner_name)]
                        if is_off(reference.quality(level * 8 // steps)):
                            continue
                        folder = work / corner_name / f"n{steps}" / f"{switch.name}_l{level}_{direction}"
                        pending.append(pool.submit(step, switch, corner_name, steps, level, direction,
                                                   reference, folder))
        found = [future.result() for future in pending]
    return Results(sweeps, found)


def significant(value, digits=4):
    text = f"{value:.{digits}g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def gate_fit(sweeps, corner_name, device):
    short, long = GATE_FITS[device]
    shorter = sweeps[(short.name, corner_name)].capacitance
    longer = sweeps[(long.name, corner_name)].capacitance
    short_length = short.nmos_length if short.nmos else short.pmos_length
    long_length = long.nmos_length if long.nmos else long.pmos_length
    areas = []
    edges = []
    for k in EIGHTHS:
        per_width = [shorter[k] * 1e15 / REFERENCE_WIDTH, longer[k] * 1e15 / REFERENCE_WIDTH]
        area = (per_width[1] - per_width[0]) / (long_length - short_length)
        areas.append(area)
        edges.append(per_width[0] - short_length * area)
    return areas, edges


def render_gate_table(results):
    lines = [f"# generated by studies/switch_quality.py ({COMMAND}); "
             "C_gate = W·(L·area_ff_um2 + edge_ff_um) in fF with W and L in um"]
    for corner_name in CORNER_NAMES:
        for device in GATE_FITS:
            areas, edges = gate_fit(results.sweeps, corner_name, device)
            lines += [
                "",
                f"[{corner_name}.{device}]",
                "fraction = [" + ", ".join(significant(k / 8) for k in EIGHTHS) + "]",
                "area_ff_um2 = [" + ", ".join(significant(value) for value in areas) + "]",
                "edge_ff_um = [" + ", ".join(significant(value) for value in edges) + "]",
            ]
    return "\n".join(lines) + "\n"


def picoseconds(seconds):
    if is_off(seconds):
        return "off"
    value = seconds * 1e12
    if value >= 100:
        return f"{value:.0f}"
    if value >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}"


def corner_title(corner_name):
    settings = spice.corner(corner_name)
    return f"{corner_name} ({settings['mos']}, {settings['temp']} °C, VDDIO = {settings['vddio']} V)"


def small_signal_table(results, corner_name):
    supply = vddio(corner_name)
    head = ["k/8", "V (V)", "NMOS R_0·W", "NMOS C/W", "PMOS R_0·W", "PMOS C/W",
            *[f"p {switch.label}" for switch in TYPES]]
    rows = []
    for k in EIGHTHS:
        row = [f"{k}/8", f"{supply * k / 8:.3f}"]
        for switch in (NMOS, PMOS):
            found = results.sweeps[(switch.name, corner_name)]
            row += [f"{found.resistance[k] * REFERENCE_WIDTH:.4g}",
                    f"{found.capacitance[k] * 1e15 / REFERENCE_WIDTH:.3f}"]
        row += [picoseconds(results.sweeps[(switch.name, corner_name)].quality(k)) for switch in TYPES]
        rows.append(row)
    return rst_table(head, rows)


def saturation(found):
    if found is None:
        return "-"
    if len(found.saturated) == 1:
        return "yes" if next(iter(found.saturated.values())) else "no"
    return ", ".join(f"{tag} {'yes' if value else 'no'}" for tag, value in found.saturated.items())


def step_table(results, steps):
    head = ["level", "from", "type"]
    for corner_name in CORNER_NAMES:
        head += [f"R_step/R_0 {corner_name}", f"saturated {corner_name}", f"p_step {corner_name}"]
    rows = []
    for level, direction in level_cases(steps):
        origin = level - 1 if direction == "rising" else level + 1
        for switch in TYPES:
            found = [results.step_of(switch.name, corner_name, steps, level, direction)
                     for corner_name in CORNER_NAMES]
            if all(item is None for item in found):
                continue
            row = [str(level), f"{origin} ({direction})", switch.label]
            for item in found:
                if item is None:
                    row += ["-", "-", "off"]
                elif item.ratio is None:
                    row += [f">{STOP_TAU / 3:.1f}", saturation(item), "unsettled"]
                else:
                    row += [f"{item.ratio:.2f}", saturation(item), picoseconds(item.p_step)]
            rows.append(row)
    return rst_table(head, rows)


def choice_table(results, steps):
    head = ["level", "V at tt (V)", "type", "worst p_step (ps)", "worst case"]
    rows = []
    for level in range(steps + 1):
        name = results.choice(steps, level)
        worst = max((item for item in results.steps
                     if (item.switch, item.steps, item.level) == (name, steps, level)),
                    key=lambda item: item.p_step)
        label = next(switch.label for switch in TYPES if switch.name == name)
        rows.append([str(level), f"{vddio('tt') * level / steps:.3f}", label, picoseconds(worst.p_step),
                     f"{worst.corner}, {worst.direction}"])
    return rst_table(head, rows)


def render_results(results):
    lines = [f".. generated by studies/switch_quality.py; rebuild with make studies ({COMMAND})", ""]
    for corner_name in CORNER_NAMES:
        title = f"Small-signal figures at {corner_title(corner_name)}"
        lines += [title, "~" * len(title), "",
                  "R_0·W is given in ohm·um, C/W (C_gate per um of width) in fF/um and p in ps.", ""]
        lines += small_signal_table(results, corner_name) + [""]
    for steps in STEP_COUNTS:
        title = f"Steps into a level, N = {steps}"
        lines += [title, "~" * len(title), "",
                  "p_step is given in ps. A type that is off at the level and corner was not stepped.", ""]
        lines += step_table(results, steps) + [""]
    title = "Switch type per level"
    lines += [title, "~" * len(title), ""]
    for steps in STEP_COUNTS:
        lines += [f"N = {steps}:", ""] + choice_table(results, steps) + [""]
    return "\n".join(lines)


def render_plot(results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    fractions = [k / 8 for k in EIGHTHS]
    colours = dict(zip(TYPE_NAMES, ("tab:blue", "tab:red", "tab:green", "tab:purple")))
    for corner_name, style in zip(CORNER_NAMES, ("-", "--")):
        for switch in TYPES:
            found = results.sweeps[(switch.name, corner_name)]
            values = [math.nan if is_off(found.quality(k)) else found.quality(k) * 1e12 for k in EIGHTHS]
            axes.plot(fractions, values, style, color=colours[switch.name], marker="o", markersize=3,
                      label=f"{switch.label} {corner_name}")
    axes.set_yscale("log")
    axes.set_ylim(1, P_OFF * 1e12)
    axes.set_xlim(0, 1)
    axes.set_xlabel("channel voltage / VDDIO")
    axes.set_ylabel("p = R_0·C_gate (ps)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the kit's hv devices as switches at tt and ss.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default=DEFAULT_WORK)
    parser.add_argument("--gate-table", default=DEFAULT_GATE_TABLE)
    parser.add_argument("--results", default=DEFAULT_RESULTS)
    parser.add_argument("--plot", default=DEFAULT_PLOT)
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise StudyError(f"--jobs must be at least 1, not {args.jobs}")
        for path in (args.gate_table, args.results, args.plot):
            if not Path(path).parent.is_dir():
                raise StudyError(f"output folder {Path(path).parent} not found")
        results = run_study(args.work, args.jobs)
        gate_table = render_gate_table(results)
        report = render_results(results)
        plot = render_plot(results)
        write_atomic(args.gate_table, gate_table)
        write_atomic(args.results, report)
        write_atomic(args.plot, plot)
    except (StudyError, KitError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{PROGRAM}: {error.strerror or error}: {error.filename or args.work}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
