import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from model.energy import read_corner
from tech import mim
from tech.corners import CornerError, read_corners
from benches.ideal.run import IdealError, run_case
from model.stepwise import ModelError, extra_loss, iterate, steady_state, worst_deviation
from studies.report import rst_table
from studies.spice import SpiceError, model_lines, need, run
from tech.kitfiles import KitError, write_atomic
from tech.read_rules import MissingEntry, load as load_rules

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "tank_size"
COMMAND = "python3 -m studies.tank_size"
PADRING = ROOT / "tech" / "padring.toml"
RULES = ROOT / "tech" / "rules.toml"
DEFAULT_WORK = "build/studies/tank_size"
DEFAULT_RESULTS = "doc/studies/tank_size_results.rst"
LEVELS = 4
RATIOS = range(1, 13)
CHECK_RATIO = 6
# least capacitance of a level, at every corner
LEAST_LEVEL_PF = 15.0
SECOND_RATIO = 6
MOST_SLOTS = 16
SETTLED = 1e-3
BOTTOM_PLATE = "Metal5"
TOP_PLATE = "TopMetal1"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    """One row of cap_cmim devices under a ring band of one slot, in um."""

    net: str
    bottom: float
    top: float
    width: float

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def area(self):
        return self.width * self.height

    @property
    def perimeter(self):
        return 2 * (self.width + self.height)


# charge-sharing sweep

def sweep(levels=LEVELS, ratios=RATIOS, scale=1.0):
    rows = []
    for ratio in ratios:
        cycle = steady_state(levels, ratio)
        rows.append({
            "ratio": ratio,
            "energy": cycle.supply_energy,
            "energy_pj": cycle.supply_energy * scale * 1e12,
            "extra": extra_loss(cycle),
            "share": cycle.supply_share,
            "least_step": min(abs(step) for step in cycle.steps) * levels,
            "deviation": worst_deviation(cycle),
        })
    return rows


# cap_cmim density from the kit

def cap_density(corner_name, pdk_root=None):
    try:
        return mim.cap_density(corner_name, pdk_root)
    except mim.MimError as error:
        raise StudyError(str(error)) from None


def device_pf(row, density):
    return mim.device_pf(row.width, row.height, density)


# rows under the bands of one slot

def slot_rows(padring=PADRING, rules=RULES):
    """The cap_cmim rows of one 80 um slot, one under every iovss and iovdd band of the bottom-plate layer.

    Every row keeps, at both side edges, a piece of the band's TopMetal1 of the least TopMetal1 width,
    the MIM-to-TopMetal1 space from it, and under an iovdd band also the Metal5 space from the iovdd
    piece to the iovss plate with the plate's enclosure of the MIM."""
    try:
        with open(padring, "rb") as handle:
            template = tomllib.load(handle)
        tech = load_rules(rules)
        enclosure = tech.rule("Mim_c")
        edge_piece = tech.rule("TM1_a")
        to_top_metal = tech.rule("Mim_e")
        metal_space = tech.rule("Mn_b")
        largest = tech.rule("Mim_g")
    except (OSError, tomllib.TOMLDecodeError, MissingEntry, KitError) as error:
        raise StudyError(str(error)) from None
    width = template.get("width")
    bands = [band for band in template.get("band", []) if band.get("layer") == BOTTOM_PLATE
             and band.get("net") in ("iovss", "iovdd")]
    if not isinstance(width, (int, float)) or not bands:
        raise StudyError(f"{padring}: no slot width or no {BOTTOM_PLATE} iovss and iovdd bands")
    rows = []
    for band in sorted(bands, key=lambda entry: entry["y"][0]):
        low, high = band["y"]
        side = edge_piece + max(to_top_metal, metal_space + enclosure if band["net"] == "iovdd" else 0.0)
        row = Row(band["net"], low + enclosure, high - enclosure, width - 2 * side)
        if row.area > largest:
            raise StudyError(f"a row under the band at {low:g} um holds {row.area:.0f} um2, above MIM.g")
        rows.append(row)
    return rows, width, tech.rule("Mim_gR")


def least_slots(rows, density, levels, least_pf, most=MOST_SLOTS):
    """The fewest slots whose rows split into levels - 1 groups of at least least_pf each.

    Rows of equal size are interchangeable, so each level takes a count of every row size, and the plan
    gives each level as pairs of a count and one row of that size."""
    sizes = {}
    for row in rows:
        key = round(device_pf(row, density), 9)
        count, first = sizes.get(key, (0, row))
        sizes[key] = (count + 1, first)
    values = sorted(sizes, reverse=True)
    for slots in range(1, most + 1):
        stock = [sizes[value][0] * slots for value in values]
        plan = split(values, stock, levels - 1, least_pf)
        if plan is not None:
            return slots, [[(count, sizes[value][1]) for count, value in zip(level, values) if count]
                           for level in plan]
    raise StudyError(f"{levels - 1} levels of {least_pf:g} pF do not fit in {most} slots")


def split(values, stock, groups, least):
    if groups == 0:
        return []
    ranges = [range(count + 1) for count in stock]
    best = None
    for counts in itertools.product(*ranges):
        total = sum(count * value for count, value in zip(counts, values))
        if total < least:
            continue
        rest = split(values, [have - use for have, use in zip(stock, counts)], groups - 1, least)
        if rest is None:
            continue
        # the least spare capacitance in this level, so the others keep the most
        if best is None or total < best[0]:
            best = (total, [list(counts)] + rest)
    return None if best is None else best[1]


def tank_plan(ratio, rows, width, most_area, densities, levels=LEVELS):
    """Slots, devices and capacitance of a tank of ratio C_T/C_L at the stated load."""
    _, load = read_corner("tt")
    least_pf = ratio * load * 1e12
    binding = min(densities, key=lambda name: densities[name][0])
    slots, plan = least_slots(rows, densities[binding], levels, least_pf)
    levels_pf = {name: [sum(count * device_pf(row, density) for count, row in level) for level in plan]
                 for name, density in densities.items()}
    area = sum(count * row.area for level in plan for count, row in level)
    devices = [sum(count for count, _ in level) for level in plan]
    return {"ratio": ratio, "least_pf": least_pf, "binding": binding, "slots": slots, "devices": devices,
            "levels_pf": levels_pf, "area": area, "share": area / most_area, "width": slots * width}


# ngspice checks

def settling_cycles(levels, ratio, most=1000):
    """Least count of cycles, two at the least, after which the model from even levels is within 0.1% of VDDIO."""
    even = [i / levels for i in range(1, levels)]
    final = steady_state(levels, ratio).after_fall
    for cycles in range(2, most + 1):
        if max(abs(a - b) for a, b in zip(iterate(levels, ratio, even, cycles), final)) < SETTLED:
            return cycles
    raise StudyError(f"the model does not settle within {most} cycles at c = {ratio:g}")


def ngspice_point(work, ratio=CHECK_RATIO):
    cycles = settling_cycles(LEVELS, ratio)
    try:
        return run_case(LEVELS, ratio, cycles, Path(work) / f"ideal_c{ratio:g}"), cycles
    except IdealError as error:
        raise StudyError(str(error)) from None


def device_check(row, corner_name, work):
    """Capacitance of one cap_cmim row device in ngspice, charged by a known current."""
    current, time = 1e-3, 1e-9
    deck = "\n".join([
        "cap_cmim row device",
        *model_lines(corner_name),
        "Icharge 0 top PULSE(0 1m 0 1p 1p 1n 10n)",
        "Rbleed top 0 1e12",
        f"Xcap top 0 cap_cmim w={row.width:g}u l={row.height:g}u",
        f".tran 1p {time * 1.001:g}",
        ".control",
        "run",
        f"meas tran top_v find v(top) at={time:g}",
        f"let capacitance_pf = {current * time:g} / top_v * 1e12",
        "print capacitance_pf",
        ".endc",
        ".end",
    ]) + "\n"
    return need(run(deck, Path(work) / f"device_{corner_name}", "device"), ["capacitance_pf"], "device")[0]


# report

def results(work):
    densities = {name: cap_density(name) for name in read_corners()}
    vddio, load = read_corner("tt")
    scale = load * vddio ** 2
    rows, width, most_area = slot_rows()
    chosen = [tank_plan(ratio, rows, width, most_area, densities)
              for ratio in (LEAST_LEVEL_PF / (load * 1e12), SECOND_RATIO)]
    point, cycles = ngspice_point(work)
    model = steady_state(LEVELS, CHECK_RATIO)
    big = max(rows, key=lambda row: row.area)
    measured = device_check(big, "tt", work)

    lines = [f".. generated by studies/tank_size.py; run `{COMMAND}` to rebuild", ""]
    lines += [f"Charge-sharing model, N = {LEVELS}, C_L = {load * 1e12:g} pF, VDDIO = {vddio:g} V "
              f"(tt), from `{COMMAND}`.", ""]
    lines += rst_table(
        ["c = C_T/C_L", "supply energy (C_L VDDIO^2)", "at tt (pJ)", "over C_L VDDIO^2/N", "supply share",
         "least step (VDDIO/N)", "worst level deviation (VDDIO)"],
        [[f"{row['ratio']:g}", f"{row['energy']:.4f}", f"{row['energy_pj']:.2f}", f"{100 * row['extra']:.1f} %",
          f"{row['share']:.4f}", f"{row['least_step']:.3f}", f"{row['deviation']:.4f}"]
         for row in sweep(LEVELS, RATIOS, scale)]) + [""]
    lines += [f"ngspice check at c = {CHECK_RATIO}, ideal switches (``benches/ideal/stepwise_n{LEVELS}.sp``, "
              f"{cycles} cycles from even levels):", ""]
    lines += rst_table(
        ["figure", "ngspice", "model"],
        [["supply energy (C_L VDDIO^2)", f"{point['supply_energy']:.4f}", f"{model.supply_energy:.4f}"]]
        + [[f"T{i} after a fall (VDDIO)", f"{point[f't{i}_fall']:.4f}", f"{model.after_fall[i - 1]:.4f}"]
           for i in range(1, LEVELS)]) + [""]
    area, edge = densities["tt"]
    lines += [f"cap_cmim rows of one {width:g} um slot (the kit's cap_typ density {area:g} fF/um2 and "
              f"{edge:g} fF/um of edge; cap_wcs {densities['ss'][0]:g} fF/um2):", ""]
    lines += rst_table(
        ["band", "y (um)", "MIM (um)", "area (um2)", "tt (pF)", "ss (pF)"],
        [[row.net, f"{row.bottom:g} to {row.top:g}", f"{row.width:g} x {row.height:g}", f"{row.area:.0f}",
          f"{device_pf(row, densities['tt']):.3f}", f"{device_pf(row, densities['ss']):.3f}"]
         for row in rows]) + [""]
    lines += [f"One {big.width:g} x {big.height:g} um device in ngspice at tt: {measured:.3f} pF, "
              f"against {device_pf(big, densities['tt']):.3f} pF from the density.", ""]
    lines += rst_table(
        ["tank", "c at 5 pF", "slots", "devices a level", "least level tt (pF)", "least level ss (pF)",
         "MIM (um2)", "of MIM.gR"],
        [[name, f"{plan['ratio']:g}", f"{plan['slots']}", ", ".join(str(count) for count in plan['devices']),
          f"{min(plan['levels_pf']['tt']):.2f}", f"{min(plan['levels_pf']['ss']):.2f}", f"{plan['area']:.0f}",
          f"{100 * plan['share']:.1f} %"] for name, plan in zip(("release 1", "release 2"), chosen)]) + [""]
    return "\n".join(lines).rstrip() + "\n", {"point": point, "model": model, "measured": measured, "big": big,
                                              "densities": densities, "chosen": chosen}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="tank size against C_T/C_L")
    parser.add_argument("--work", default=DEFAULT_WORK)
    parser.add_argument("--results", default=DEFAULT_RESULTS)
    arguments = parser.parse_args(argv)
    try:
        text, _ = results(arguments.work)
        write_atomic(arguments.results, text)
    except (StudyError, ModelError, SpiceError, KitError, CornerError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
