import math
import re
import subprocess
from pathlib import Path

from tech import corners
from tech.kitfiles import KitError, default_pdk_root, kit_file

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi/psp103.osdi"
# every figure a deck reports is one line "name = value" from a .control echo or print
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")
# a bench's .meas line may add the instant or the window it read, as the sign-off reads it
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)(?:\s+(?:at|from|to)=\s*\S+)*\s*$")
RUN_SECONDS = 600
ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
STALL = re.compile(r"Timestep too small; time = (\S+), timestep = \S+: trouble with node \"([^\"]+)\"")
COUNTED = re.compile(r"condition met: stop\s+after\s+(\d+)")


class SpiceError(Exception):
    pass


def corner(name):
    try:
        return corners.corner(name)
    except corners.CornerError as error:
        raise SpiceError(str(error)) from None


def model_lines(name, pdk_root=None):
    """The .lib and .temp lines of one corner, with the kit's files checked."""
    settings = corner(name)
    root = pdk_root or default_pdk_root()
    try:
        mos = kit_file(root, KIT, f"{MODELS}/cornerMOShv.lib")
        cap = kit_file(root, KIT, f"{MODELS}/cornerCAP.lib")
        diode = kit_file(root, KIT, f"{MODELS}/cornerDIO.lib")
    except KitError as error:
        raise SpiceError(str(error)) from None
    return [f".lib {mos} {settings['mos']}", f".lib {cap} {settings['cap']}", f".lib {diode} {settings['dio']}",
            f".temp {settings['temp']}"]


def spiceinit(pdk_root=None):
    root = pdk_root or default_pdk_root()
    try:
        osdi = kit_file(root, KIT, OSDI)
    except KitError as error:
        raise SpiceError(str(error)) from None
    return f"set num_threads=1\nosdi '{osdi}'\n"


def bench_lines(path, root=ROOT):
    """A bench deck's lines with each include of a project file given as an absolute path, as the sign-off
    finds it from the project's root."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SpiceError(f"{path}: no such bench") from None
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match and not Path(match.group(1)).is_absolute():
            target = Path(root) / match.group(1)
            if not target.is_file():
                raise SpiceError(f"{path}: no file {match.group(1)} to include")
            line = f".include {target}"
        lines.append(line)
    return lines


def extract(folder, cell="ugs_drv4"):
    """The layout and schematic in a folder, CELL.gds and CELL.cdl, extracted by the sign-off's own extraction:
    the extracted netlist, or None, and the extraction's output."""
    folder = Path(folder).resolve()
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    command = ["signoff", "extract", str(corners.CONFIG), cell, "-D", f"gds={folder}", "-D", f"cdl={folder}", "-j", "1",
               "--out", str(folder / "extract"), "--to", str(folder)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("signoff not found") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or not netlist.is_file():
        return None, output
    return netlist, output


def batch(deck, folder, name="deck", pdk_root=None):
    """Run one deck in batch mode in its own folder and return ngspice's finished process, whatever its exit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise SpiceError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice did not finish") from None
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    return result


def run(deck, folder, name="deck", pdk_root=None, measures=False):
    """Run one deck in batch mode in its own folder and return its figures by name.

    A non-zero exit, a figure that is not a finite number, or a repeated name fails."""
    result = batch(deck, folder, name, pdk_root)
    folder = Path(folder)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}, see {folder / (name + '.out')}")
    return figures(result.stdout, name, measures)


def stopped(text, count, name="deck"):
    """How a counted transient stopped short: ("stalled", time, node) after "timestep too small",
    ("not done", None, None) at its count of time points, or None if it did neither."""
    if "Timestep too small" in text:
        match = STALL.search(text)
        if not match:
            raise SpiceError(f"{name}: unparsed stall line")
        try:
            time = float(match.group(1))
        except ValueError:
            raise SpiceError(f"{name}: stall time reads {match.group(1)!r}") from None
        return "stalled", time, match.group(2)
    counted = COUNTED.search(text)
    if counted:
        if int(counted.group(1)) != count:
            raise SpiceError(f"{name}: stopped after {counted.group(1)} points, not {count}")
        return "not done", None, None
    return None


def figures(text, name="deck", measures=False):
    found = {}
    for line in text.splitlines():
        match = (MEASURE if measures else FIGURE).match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"{name}: {key} reads {value!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"{name}: {key} reads {value!r}")
        if key in found:
            raise SpiceError(f"{name}: {key} printed twice")
        found[key] = number
    return found


def need(found, keys, name="deck"):
    missing = [key for key in keys if key not in found]
    if missing:
        raise SpiceError(f"{name}: no figure {', '.join(missing)}")
    return [found[key] for key in keys]
