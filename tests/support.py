import re
import subprocess
import sys
from pathlib import Path

from studies.spice import bench_lines
from tech.corners import read_config

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ugstair.toml"


def run_module(module, *args):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, capture_output=True, text=True)


def expect_failure(module, program, out, *args, words=()):
    """Run a command that must fail with one line naming the problem, and leave its folder empty."""
    result = run_module(module, *args, "--out", str(out))
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{program}: ")
    for word in words:
        assert word in lines[0]
    assert list(out.parent.iterdir()) == []
    return lines[0]


def sizes_with(tmp_path, section, old, new, base=ROOT / "tests" / "cases" / "drv4_sizes.toml"):
    """A copy of the test sizes with one change inside one [section]."""
    text = base.read_text()
    start = text.index(f"[{section}]\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    assert old in block
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + block.replace(old, new, 1) + text[end:])
    return path


def load_config(path):
    """A signoff configuration with its included files added in."""
    return read_config(path)


def limit(figure, bound, corner=None):
    """The specification's bound on a figure, at one corner where rows differ by corner."""
    rows = [
        row for row in load_config(CONFIG).get("spec", [])
        if row.get("figure") == figure and bound in row and (corner is None or corner in row.get("corners", [corner]))
    ]
    assert len(rows) == 1, f"{figure}: {len(rows)} rows with a {bound} for corner {corner}"
    return rows[0][bound]


def number(value):
    return f"{value:.6g}"


def build_layout(module, folder, name):
    """A layout generator run into an empty folder, which must hold its GDS and nothing else."""
    result = run_module(module, "--out", str(folder / name))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert [path.name for path in folder.iterdir()] == [name]
    return folder / name


def supplies(corner):
    """The supplies that signoff sets at a corner of the specification."""
    entry = [row for row in load_config(CONFIG)["corner"] if row["name"] == corner]
    assert len(entry) == 1, f"{len(entry)} corners named {corner}"
    return {"vdd": entry[0]["vdd"], "vddio": entry[0]["params"]["vddio"]}


def run_bench(bench, stand_in, folder, analysis="Transient", edits=None, **parameters):
    """A bench deck run in ngspice on a stand-in, with its figures by name.

    edits replaces whole lines of the deck's copy, each of which must be there exactly once."""
    lines = bench_lines(ROOT / "benches" / f"{bench}.sp")
    for old, new in (edits or {}).items():
        found = [index for index, line in enumerate(lines) if line == old]
        assert len(found) == 1, f"{bench}: {len(found)} lines read {old!r}"
        lines[found[0]] = new
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    lines.append(f".include {stand_in}")
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines.append(".end")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)

    # a failed measure reads None
    figures = {}
    _, _, measured = run.stdout.partition(f"Measurements for {analysis} Analysis")
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", measured):
        figures[name] = None if value == "failed" else float(value)
    return figures, run
