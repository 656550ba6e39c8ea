import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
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
MAX_STEPS = (50e-12, 100e-12, 150e-12, 200e-12, 300e-12, 500e-12, 1e-9, 2e-9)
# The offsets are prime numbers of picoseconds, so that none is a multiple of another or of a maximum step
# and each puts the time points at new places against the edges. All lie below the benches' 100 ps edges.
OFFSETS = (0.0, 23e-12, 41e-12, 67e-12)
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
    "rail_drv4": ("rise_dead_ps", "rise_settle_ns", "fall_dead_ps", "fall_settle_ns"),
}

SECTION = "Measurements for Transient Analysis"
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+[\"']?([^\s\"']+)[\"']?\s*$", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.IGNORECASE)
ZERO = re.compile(r"[-+]?0*\.?0*(e[-+]?\d+)?")
CALL = re.compile(r"(\w+)\s*\((.*)\)", re.DOTALL)
TIME = re.compile(r"\btime\b", re.IGNORECASE)
TIME_ARGUMENT = re.compile(r"(at|from|to|td)=(.+)", re.IGNORECASE | re.DOTALL)
TIME_KEYS = ("at", "from", "to", "td")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    bench: str
    corner: str
    step: float
    offset: float
    state: str
    time: float | None = None
    node: str | None = None
    figures: dict = field(default_factory=dict)

    def cell(self):
        if self.state == "stalled":
            return f"stalled at {self.time * 1e9:.1f} ns"
        if self.state == "not done":
            return f"not done in {COUNT} points"
        if self.state != "ran":
            raise StudyError(f"{run_name(self.bench, self.corner, self.step, self.offset)}: no state {self.state!r}")
        failed = [name for name in FIGURES[self.bench] if self.figures.get(name) is None]
        return "ran" if not failed else f"ran, no {', '.join(failed)}"


def spice_step(seconds):
    return f"{seconds * 1e12:g}p"


def run_name(bench, corner_name, step, offset):
    return f"{bench} at {corner_name}, {step_label(step)}, offset {step_label(offset)}"


# decks

def signoff_run(bench, corner_name, config, folder):
    """The sign-off's own deck of one bench at one corner, with its extracted cells and ngspice setup."""
    folder = Path(folder)
    # Rows with mismatch samples are left out, so that their benches leave the one nominal deck.
    command = ["signoff", "sim", str(config), bench, "--corner", corner_name, "--samples", "0", "-j", "1",
               "--out", str(folder)]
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


# offsets

def words(text, separators=" \t"):
    """The spans of a line's words, a bracketed, braced or quoted group staying within its word."""
    spans, start, depth, quoted = [], None, 0, False
    for index, char in enumerate(text):
        if not quoted and depth == 0 and char in separators:
            if start is not None:
                spans.append((start, index))
                start = None
            continue
        if start is None:
            start = index
        if quoted:
            quoted = char != "'"
        elif char == "'":
            quoted = True
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
            if depth < 0:
                raise StudyError("unbalanced brackets")
    if quoted or depth:
        raise StudyError("unbalanced brackets or quotes")
    if start is not None:
        spans.append((start, len(text)))
    return spans


def later(value, offset):
    """One time of a deck, a number or an expression, as an expression the offset later."""
    if len(value) > 1 and (value[0], value[-1]) in (("{", "}"), ("'", "'")):
        inner = value[1:-1].strip()
    elif NUMBER.fullmatch(value):
        inner = value
    else:
        inner = ""
    if not inner:
        raise StudyError(f"time {value!r} is neither a number nor an expression")
    return f"{{({inner})+{spice_step(offset)}}}"


def shifted_source(line, offset):
    spans = words(line)
    if len(spans) < 3:
        raise StudyError("no nodes")

    # a waveform's name may stand apart from its bracket
    values = []
    for span in spans[3:]:
        if values and line[span[0]] == "(" and re.fullmatch(r"\w+", line[slice(*values[-1])]):
            span = (values.pop()[0], span[1])
        values.append(span)

    calls = [span for span in values if CALL.fullmatch(line[slice(*span)])]
    if not calls:
        for span in values:
            word = line[slice(*span)]
            if not (NUMBER.fullmatch(word) or word.lower() in ("dc", "ac") or word[0] + word[-1] in ("{}", "''")):
                raise StudyError(f"unparsed value {word!r}")
        return line
    if len(calls) > 1 or calls[0] != values[-1]:
        raise StudyError("words after the waveform")
    start, end = calls[0]
    name, inner = CALL.fullmatch(line[start:end]).groups()
    arguments = [inner[a:b] for a, b in words(inner, " \t,")]
    if name.lower() == "pwl":
        if not arguments or len(arguments) % 2:
            raise StudyError("PWL without time and value pairs")
        arguments = [later(word, offset) if index % 2 == 0 else word for index, word in enumerate(arguments)]
    elif name.lower() == "pulse":
        if len(arguments) < 2:
            raise StudyError("PULSE without both levels")
        if len(arguments) == 2:
            arguments.append("0")
        arguments[2] = later(arguments[2], offset)
    else:
        raise StudyError(f"no shift for a {name} waveform")
    return f"{line[:start]}{name}({' '.join(arguments)}){line[end:]}"


def shifted_behaviour(line, offset):
    spans = words(line)
    if len(spans) < 4:
        raise StudyError("no expression")
    start = spans[3][0]
    return line[:start] + TIME.sub(f"(time-{spice_step(offset)})", line[start:])


def shifted_measure(line, offset):
    spans = words(line)
    if len(spans) < 4 or line[slice(*spans[1])].lower() != "tran":
        raise StudyError("not a transient measure")
    for start, end in reversed(spans[3:]):
        word = line[start:end]
        match = TIME_ARGUMENT.fullmatch(word)
        if match:
            line = f"{line[:start]}{match.group(1)}={later(match.group(2), offset)}{line[end:]}"
        elif word.lower().rstrip("=") in TIME_KEYS:
            raise StudyError(f"unparsed time argument {word!r}")
    return line


def shifted_transient(line, offset):
    spans = words(line)
    if len(spans) < 3:
        raise StudyError("no stop time")
    # The stop time moves with the stimulus, so every run covers the whole of it.
    moved = [2]
    if len(spans) > 3 and line[slice(*spans[3])].lower() != "uic" and not ZERO.fullmatch(line[slice(*spans[3])]):
        moved.append(3)
    for k in reversed(moved):
        start, end = spans[k]
        line = line[:start] + later(line[start:end], offset) + line[end:]
    return line


def shifted_line(line, offset):
    stripped = line.strip()
    if not stripped or stripped.startswith("*"):
        return line
    keyword = stripped.split()[0].lower()
    if keyword in (".include", ".inc", ".lib"):
        return line
    try:
        if keyword in (".meas", ".measure"):
            return shifted_measure(line, offset)
        if keyword == ".tran":
            return shifted_transient(line, offset)
        if keyword[0] in "vi":
            return shifted_source(line, offset)
        if keyword[0] == "b":
            return shifted_behaviour(line, offset)
        if keyword[0] == "a":
            raise StudyError("no shift for a code model")
        if TIME.search(stripped):
            raise StudyError("an expression of time outside a B source")
    except StudyError as error:
        raise StudyError(f"cannot shift {stripped!r} by {spice_step(offset)}: {error}") from None
    return line


def shifted_deck(text, offset, title=True):
    """The deck with every source's waveform, every B source's time, the measures' times and the transient's
    stop time moved later by the offset."""
    if offset == 0:
        return text
    lines = text.splitlines()
    shifted = lines[:1] if title else []
    groups = []
    for line in lines[len(shifted):]:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    for group in groups:
        joined = " ".join([group[0], *(line[1:].strip() for line in group[1:])])
        line = shifted_line(joined, offset)
        shifted += group if line == joined else [line]
    return "\n".join(shifted) + ("\n" if text.endswith("\n") else "")


def check_includes(text, folder, offset, seen=None):
    """Fail on a file included by the deck that holds a line the offset would move, since only the deck is
    rewritten."""
    seen = set() if seen is None else seen
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            continue
        path = Path(folder) / match.group(1)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise StudyError(f"no file {match.group(1)} to include")
        included = path.read_text(errors="replace")
        if shifted_deck(included, offset, title=False) != included:
            raise StudyError(f"{path} holds lines that the offset would move")
        check_includes(included, path.parent, offset, seen)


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


def classify(returncode, text, bench, corner_name, step, offset, count=COUNT):
    """ran, stalled or not done; figures are read from a run that reached its end only."""
    name = run_name(bench, corner_name, step, offset)
    try:
        short = stopped(text, count, name)
    except SpiceError as error:
        raise StudyError(str(error)) from None
    if short:
        state, time, node = short
        return Outcome(bench, corner_name, step, offset, state, time=time, node=node)
    if returncode != 0:
        raise StudyError(f"{name}: ngspice exited {returncode} without a stall or the count")
    return Outcome(bench, corner_name, step, offset, "ran", figures=read_figures(text, bench, name))


def counted_run(bench, corner_name, step, offset, files, folder, count=COUNT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(files["cells"], folder / "cells.spice")
    shutil.copyfile(files["init"], folder / ".spiceinit")
    try:
        deck = shifted_deck(files["deck"].read_text(), offset)
        check_includes(deck, folder, offset)
    except StudyError as error:
        raise StudyError(f"{run_name(bench, corner_name, step, offset)}: {error}") from None
    (folder / "run.sp").write_text(counted_deck(deck, step, count))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("ngspice not found") from None
    text = result.stdout + "\n" + result.stderr
    (folder / "run.log").write_text(text)
    return classify(result.returncode, text, bench, corner_name, step, offset, count)


def run_study(config, work, jobs=JOBS, steps=MAX_STEPS, offsets=OFFSETS):
    work = Path(work)
    pairs = [(bench, corner_name) for bench in FIGURES for corner_name in CORNER_NAMES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        decks = dict(zip(pairs, pool.map(lambda pair: signoff_run(*pair, config, work / "signoff" / ".".join(pair)),
                                         pairs)))
        runs = [(bench, corner_name, step, offset) for step in steps for (bench, corner_name) in pairs
                for offset in offsets]

        def one(run):
            bench, corner_name, step, offset = run
            folder = work / "runs" / f"{bench}.{corner_name}.{spice_step(step)}.{spice_step(offset)}"
            return counted_run(*run, decks[bench, corner_name], folder)

        return list(pool.map(one, runs))


# choice

def clean_steps(outcomes, steps, offsets=OFFSETS):
    """The maximum steps with which every bench ran at every corner and offset with all its figures."""
    if not outcomes:
        raise StudyError("no runs")
    found = {}
    for outcome in outcomes:
        key = (outcome.bench, outcome.corner, outcome.step, outcome.offset)
        if (outcome.bench not in FIGURES or outcome.corner not in CORNER_NAMES or outcome.step not in steps
                or outcome.offset not in offsets):
            raise StudyError(f"{run_name(*key)} is not a run of the study")
        if key in found:
            raise StudyError(f"{run_name(*key)} given twice")
        found[key] = outcome
    missing = [key for key in product(FIGURES, CORNER_NAMES, steps, offsets) if key not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise StudyError(f"no outcome of {run_name(*missing[0])}{more}")
    return [step for step in steps if all(found[bench, corner_name, step, offset].cell() == "ran"
                                          for bench, corner_name, offset in product(FIGURES, CORNER_NAMES, offsets))]


# report

def outcome_table(outcomes, steps, offsets=OFFSETS):
    found = {(outcome.bench, outcome.corner, outcome.step, outcome.offset): outcome for outcome in outcomes}
    rows = [[bench, corner_name, step_label(offset),
             *(found[bench, corner_name, step, offset].cell() for step in steps)]
            for bench, corner_name, offset in product(FIGURES, CORNER_NAMES, offsets)]
    return rst_table(["bench", "corner", "offset", *(step_label(step) for step in steps)], rows)


def figure_range(values):
    if not values:
        return "-"
    low, high = f"{min(values):.4g}", f"{max(values):.4g}"
    return low if low == high else f"{low} to {high}"


def figure_table(outcomes, steps):
    rows = []
    for bench, names in FIGURES.items():
        for name in names:
            for corner_name in CORNER_NAMES:
                cells = []
                for step in steps:
                    values = [outcome.figures.get(name) for outcome in outcomes if outcome.state == "ran" and
                              (outcome.bench, outcome.corner, outcome.step) == (bench, corner_name, step)]
                    cells.append(figure_range([value for value in values if value is not None]))
                rows.append([f"{bench}.{name}", corner_name, *cells])
    return rst_table(["figure", "corner", *(step_label(step) for step in steps)], rows)


def heading(title):
    return [title, "~" * len(title)]


def report(outcomes, steps, offsets=OFFSETS):
    clean = clean_steps(outcomes, steps, offsets)
    stalls = sorted({outcome.node for outcome in outcomes if outcome.state == "stalled"})
    lines = [f".. generated by studies/step_size.py ({COMMAND}); do not edit", "",
             *heading("Outcome of each run"), ""]
    lines += outcome_table(outcomes, steps, offsets)
    lines += ["", *heading("Figures of the runs that ran, lowest to highest over the offsets"), ""]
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
    parser = argparse.ArgumentParser(description="run every ugs_drv4 bench on the extracted cell over maximum steps "
                                                 "and stimulus offsets")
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
