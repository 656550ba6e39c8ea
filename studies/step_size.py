import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from studies.report import rst_table, step_label
from studies.spice import SpiceError, stopped
from tech.kitfiles import KitError, write_atomic

PROGRAM = "step_size"
COMMAND = "python3 -m studies.step_size"
ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CONFIG = "signoff/ugstair.toml"
DEFAULT_WORK = "build/studies/step_size"
DEFAULT_RESULTS = "doc/studies/step_size_results.rst"
CORNER_NAMES = ("tt", "ss")
MAX_STEPS = (50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9)
COUNT = 100000
JOBS = 4

# the figures of each bench that the sign-off's rows bound
FIGURES = {
    "level": ("max_error",),
    "drive_drv4": ("sink_ma", "source_ma"),
    "interlock": ("overlap_ps", "order_ns", "together_ps", "granted"),
    "deadtime_drv4": ("min_ps",),
    "staircase_drv4": ("settle_error", "float_move", "dead_ps"),
    "energy_drv4": ("driver_pj", "load_pj"),
}

SECTION = "Measurements for Transient Analysis"
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    bench: str
    corner: str
    step: float
    state: str
    time: float | None = None
    node: str | None = None
    figures: dict = field(default_factory=dict)

    def cell(self):
        if self.state == "stalled":
            return f"stalled at {self.time * 1e9:.1f} ns"
        if self.state == "not done":
            return f"not done in {COUNT} points"
        failed = [name for name in FIGURES[self.bench] if self.figures.get(name) is None]
        return "ran" if not failed else f"ran, no {', '.join(failed)}"


def spice_step(seconds):
    return f"{seconds * 1e12:g}p"


# decks

def signoff_run(bench, corner_name, config, folder):
    """The sign-off's own deck of one bench at one corner, with its extracted cells and ngspice setup."""
    folder = Path(folder)
    command = ["signoff", "sim", str(config), bench, "--corner", corner_name, "--out", str(folder)]
    try:
        subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff not found") from None
    run_folder = folder / "spec" / bench / corner_name
    files = {"deck": run_folder / "run.sp", "cells": run_folder / "cells.spice", "init": folder / "spice" / ".spiceinit"}
    for name, path in files.items():
        if not path.is_file():
            raise StudyError(f"{bench} at {corner_name}: signoff sim left no {path.name} in {path.parent}")
    return files


def counted_deck(text, step, count=COUNT):
    """The deck with its maximum step set and its transient stopped after count time points."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if END.match(line)]
    if not ends:
        raise StudyError("deck has no .end line")
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise StudyError("deck has a control block of its own")
    body = lines[:ends[-1]]
    # Batch mode runs the deck's analyses again after a control block, unless the block quits.
    return "\n".join([*body, f".param max_step={spice_step(step)}", ".control", f"stop after {count}", "run", "quit",
                      ".endc", ".end"]) + "\n"


# runs

def read_figures(text, bench, name):
    """The figures of the first measurement section, a failed measure as None."""
    if SECTION not in text:
        raise StudyError(f"{name}: no measurements")
    section = text.split(SECTION, 1)[1]
    found = {}
    for line in section.splitlines():
        match = MEASURE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        if key in found:
            raise StudyError(f"{name}: {key} printed twice")
        if value == "failed":
            found[key] = None
            continue
        try:
            found[key] = float(value)
        except ValueError:
            raise StudyError(f"{name}: {key} reads {value!r}") from None
    missing = [key for key in FIGURES[bench] if key not in found]
    if missing:
        raise StudyError(f"{name}: no figure {', '.join(missing)}")
    return {key: found[key] for key in FIGURES[bench]}


def classify(returncode, text, bench, corner_name, step, name, count=COUNT):
    """ran, stalled or not done; figures are read from a run that reached its end only."""
    try:
        short = stopped(text, count, name)
    except SpiceError as error:
        raise StudyError(str(error)) from None
    if short:
        state, time, node = short
        return Outcome(bench, corner_name, step, state, time=time, node=node)
    if returncode != 0:
        raise StudyError(f"{name}: ngspice exited {returncode} without a stall or the count")
    return Outcome(bench, corner_name, step, "ran", figures=read_figures(text, bench, name))


def counted_run(bench, corner_name, step, files, folder, count=COUNT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(files["cells"], folder / "cells.spice")
    shutil.copyfile(files["init"], folder / ".spiceinit")
    (folder / "run.sp").write_text(counted_deck(files["deck"].read_text(), step, count))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("ngspice not found") from None
    text = result.stdout + "\n" + result.stderr
    (folder / "run.log").write_text(text)
    return classify(result.returncode, text, bench, corner_name, step, f"{bench} at {corner_name}, {step_label(step)}",
                    count)


def run_study(config, work, jobs=JOBS, steps=MAX_STEPS):
    work = Path(work)
    pairs = [(bench, corner_name) for bench in FIGURES for corner_name in CORNER_NAMES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        decks = list(pool.map(lambda pair: signoff_run(*pair, config, work / "signoff" / ".".join(pair)), pairs))
        runs = [(bench, corner_name, step, files)
                for (bench, corner_name), files in zip(pairs, decks) for step in steps]
        return list(pool.map(lambda item: counted_run(*item, work / "runs" /
                                                      f"{item[0]}.{item[1]}.{spice_step(item[2])}"), runs))


# choice

def clean_steps(outcomes):
    """The maximum steps with which every bench ran at every corner with all its figures."""
    steps = sorted({outcome.step for outcome in outcomes})
    if not steps:
        raise StudyError("no runs")
    return [step for step in steps
            if all(outcome.cell() == "ran" for outcome in outcomes if outcome.step == step)]


# report

def outcome_table(outcomes, steps):
    rows = []
    for bench in FIGURES:
        for corner_name in CORNER_NAMES:
            found = {outcome.step: outcome for outcome in outcomes
                     if outcome.bench == bench and outcome.corner == corner_name}
            rows.append([bench, corner_name] + [found[step].cell() if step in found else "not run" for step in steps])
    return rst_table(["bench", "corner", *(step_label(step) for step in steps)], rows)


def figure_table(outcomes, steps):
    rows = []
    for bench, names in FIGURES.items():
        for name in names:
            for corner_name in CORNER_NAMES:
                cells = []
                for step in steps:
                    found = [outcome for outcome in outcomes if (outcome.bench, outcome.corner, outcome.step)
                             == (bench, corner_name, step) and outcome.state == "ran"]
                    value = found[0].figures.get(name) if found else None
                    cells.append("-" if value is None else f"{value:.4g}")
                rows.append([f"{bench}.{name}", corner_name, *cells])
    return rst_table(["figure", "corner", *(step_label(step) for step in steps)], rows)


def report(outcomes, steps):
    clean = clean_steps(outcomes)
    stalls = sorted({outcome.node for outcome in outcomes if outcome.state == "stalled"})
    lines = [f".. generated by studies/step_size.py ({COMMAND}); do not edit", "",
             "Outcome of each run", "~~~~~~~~~~~~~~~~~~~", ""]
    lines += outcome_table(outcomes, steps)
    lines += ["", "Figures of the runs that ran", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += figure_table(outcomes, steps)
    lines += ["", "Maximum steps with which every run ran: "
              + (", ".join(step_label(step) for step in clean) if clean else "none") + "."]
    lines += ["", "Nodes named by the stalls: " + (", ".join(f"``{node}``" for node in stalls) if stalls else "none")
              + "."]
    return "\n".join(lines) + "\n"


def parse_steps(text):
    steps = []
    for word in text.split(","):
        match = re.fullmatch(r"\s*([0-9.]+)\s*(p|n)\s*", word)
        if not match:
            raise StudyError(f"a maximum step must read like 500p or 1n, not {word.strip()!r}")
        value = float(match.group(1)) * (1e-12 if match.group(2) == "p" else 1e-9)
        if not value > 0:
            raise StudyError(f"a maximum step must be above 0, not {word.strip()!r}")
        steps.append(value)
    return tuple(steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run every ugs_drv4 bench on the extracted cell over maximum steps")
    parser.add_argument("--config", default=DEFAULT_CONFIG)
    parser.add_argument("--work", default=DEFAULT_WORK)
    parser.add_argument("--results", default=DEFAULT_RESULTS)
    parser.add_argument("--steps", default=",".join(spice_step(step) for step in MAX_STEPS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args(argv)
    try:
        steps = parse_steps(arguments.steps)
        if arguments.jobs < 1:
            raise StudyError(f"--jobs must be 1 or more, not {arguments.jobs}")
        outcomes = run_study(arguments.config, arguments.work, arguments.jobs, steps)
        write_atomic(arguments.results, report(outcomes, steps))
    except (StudyError, KitError, OSError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
