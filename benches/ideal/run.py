import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from model.stepwise import ModelError, steady_state
from studies.report import rst_table
from studies.spice import SpiceError, run
from tech.kitfiles import KitError, write_atomic

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
WORK = ROOT / "build" / "studies" / "ideal"
RESULTS = ROOT / "doc" / "studies" / "ideal_switches_results.rst"

LEVELS = (2, 4, 8)
RATIOS = (1000, 3)
ENERGY_BAR = 0.02
LEVEL_BAR = 0.01
SUPPLY = ("supply_energy", "supply_share")
SUMMARY_HEADING = ["N", "c", "cycles", "energy, bench", "energy, model", "energy difference", "worst level",
                   "level difference", "result"]

# Least count of cycles after which the charge-sharing rule from the even levels is within 0.1% of
# VDDIO of steady state in every tank level and within 0.1% in supply energy. Two at the least, so
# that the measured cycle starts from a state the run reached by itself and not from the .ic values.
CYCLES = {(2, 1000): 2, (2, 3): 9, (4, 1000): 2, (4, 3): 24, (8, 1000): 2, (8, 3): 72}


class IdealError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise IdealError(message)


@dataclass(frozen=True)
class Row:
    name: str
    bench: float
    model: float
    difference: float
    passed: bool


@dataclass(frozen=True)
class Comparison:
    rows: tuple
    worst_supply: Row
    worst_level: Row

    @property
    def passed(self):
        return all(row.passed for row in self.rows)


@dataclass(frozen=True)
class Outcome:
    levels: int
    ratio: float
    cycles: int
    comparison: Comparison


def case_name(levels, ratio):
    return f"n{levels}_c{ratio:g}"


def case_label(levels, ratio):
    return f"N = {levels}, c = {ratio:g}"


def figure_names(levels):
    tanks = range(1, levels)
    return [*SUPPLY, *(f"t{i}_rise" for i in tanks), *(f"t{i}_fall" for i in tanks)]


def check_case(levels, ratio, cycles):
    if isinstance(levels, bool) or levels not in LEVELS:
        raise IdealError(f"no deck for N = {levels!r}, only for N = 2, 4 and 8")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise IdealError(f"tank ratio must be a finite number above 0, not {ratio!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise IdealError(f"cycles must be a whole number of 1 or more, not {cycles!r}")


def with_parameters(text, values):
    for name, value in values.items():
        line = re.compile(rf"(?im)^(\.param\s+{re.escape(name)}\s*=\s*)\S+[ \t]*$")
        text, count = line.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise IdealError(f"the deck sets .param {name} {count} times, expected once")
    return text


def run_case(levels, ratio, cycles, folder, deck=None, **parameters):
    """Run the deck of N levels for a count of cycles in its own folder and return its figures by name.

    Supply figures are in C_L*VDDIO and C_L*VDDIO^2, tank levels in VDDIO. Other .param values of the
    deck (vddio, cload, period, ron, ...) can be given as keywords."""
    check_case(levels, ratio, cycles)
    path = Path(deck) if deck is not None else DECKS / f"stepwise_n{levels}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise IdealError(f"cannot read {path}: {error.strerror}") from None
    text = with_parameters(text, {"ratio": ratio, "cycles": cycles, **parameters})

    name = case_name(levels, ratio)
    try:
        found = run(text, folder, name)
    except SpiceError as error:
        raise IdealError(str(error)) from None
    names = figure_names(levels)
    missing = [key for key in names if key not in found]
    if missing:
        raise IdealError(f"{name}: no figure {', '.join(missing)} in the deck's output")
    return {key: found[key] for key in names}


def model_figures(levels, ratio):
    try:
        state = steady_state(levels, ratio)
    except ModelError as error:
        raise IdealError(f"model, {case_label(levels, ratio)}: {error}") from None
    if len(state.after_rise) != levels - 1 or len(state.after_fall) != levels - 1:
        raise IdealError(f"model, {case_label(levels, ratio)}: expected {levels - 1} tank levels a sweep")
    figures = {"supply_energy": state.supply_energy, "supply_share": state.supply_share}
    figures |= {f"t{i}_rise": value for i, value in enumerate(state.after_rise, 1)}
    figures |= {f"t{i}_fall": value for i, value in enumerate(state.after_fall, 1)}
    return figures


def compare(bench, model):
    """Supply figures against the model by relative difference, tank levels by difference in VDDIO."""
    rows = []
    for name, expected in model.items():
        if name not in bench:
            raise IdealError(f"no bench figure {name} to compare")
        value = bench[name]
        if name in SUPPLY:
            difference = (value - expected) / expected
            bar = ENERGY_BAR
        else:
            difference = value - expected
            bar = LEVEL_BAR
        rows.append(Row(name, value, expected, difference, abs(difference) <= bar))

    supply = [row for row in rows if row.name in SUPPLY]
    levels = [row for row in rows if row.name not in SUPPLY]
    if not supply or not levels:
        raise IdealError("a comparison needs supply figures and tank levels")
    return Comparison(tuple(rows), worst(supply), worst(levels))


def worst(rows):
    return max(rows, key=lambda row: abs(row.difference))


def run_one(levels, ratio, work):
    cycles = CYCLES[levels, ratio]
    bench = run_case(levels, ratio, cycles, Path(work) / case_name(levels, ratio))
    return Outcome(levels, ratio, cycles, compare(bench, model_figures(levels, ratio)))


def run_all(work, jobs):
    cases = [(levels, ratio) for levels in LEVELS for ratio in RATIOS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, levels, ratio, work) for levels, ratio in cases]
    return [future.result() for future in futures]


def significant(value):
    return f"{value:#.4g}"


def supply_difference(value):
    return f"{round(value * 100, 2) + 0.0:+.2f} %"


def level_difference(value):
    return f"{round(value, 4) + 0.0:+.4f}"


def difference_text(row):
    return supply_difference(row.difference) if row.name in SUPPLY else level_difference(row.difference)


def verdict(passed):
    return "pass" if passed else "FAIL"


def summary_rows(outcomes):
    rows = []
    for outcome in outcomes:
        energy = next(row for row in outcome.comparison.rows if row.name == "supply_energy")
        level = outcome.comparison.worst_level
        rows.append([str(outcome.levels), f"{outcome.ratio:g}", str(outcome.cycles), significant(energy.bench),
                     significant(energy.model), supply_difference(energy.difference), level.name,
                     level_difference(level.difference), verdict(outcome.comparison.passed)])
    return rows


def plain_table(heading, rows):
    widths = [max(len(line[k]) for line in [heading, *rows]) for k in range(len(heading))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [heading, *rows])


def results_text(outcomes):
    parts = [
        ".. generated by benches/ideal/run.py; rebuild with python3 -m benches.ideal.run",
        "",
        ".. table:: Supply energy (C_L*VDDIO^2 a cycle) and worst tank level (VDDIO) of each case",
        "",
        "\n".join(rst_table(SUMMARY_HEADING, summary_rows(outcomes), "   ")),
    ]
    for outcome in outcomes:
        rows = [[row.name, significant(row.bench), significant(row.model), difference_text(row), verdict(row.passed)]
                for row in outcome.comparison.rows]
        parts += [
            "",
            f".. table:: {case_label(outcome.levels, outcome.ratio)}, {outcome.cycles} cycles",
            "",
            "\n".join(rst_table(["figure", "bench", "model", "difference", "result"], rows, "   ")),
        ]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = Parser(prog="ideal", description="stepwise driver with ideal switches against the charge-sharing model")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the run folders")
    parser.add_argument("--results", type=Path, default=RESULTS, help="results file to write")
    try:
        arguments = parser.parse_args(argv)
        if arguments.jobs < 1:
            raise IdealError(f"--jobs must be 1 or more, not {arguments.jobs}")
        outcomes = run_all(arguments.work, arguments.jobs)
        print(plain_table(SUMMARY_HEADING, summary_rows(outcomes)))
        failed = [case_label(outcome.levels, outcome.ratio) for outcome in outcomes if not outcome.comparison.passed]
        if failed:
            raise IdealError(f"{len(failed)} of {len(outcomes)} cases missed a bar ({'; '.join(failed)}), "
                             f"nothing written")
        write_atomic(arguments.results, results_text(outcomes))
    except (IdealError, KitError, OSError) as error:
        print(f"ideal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
