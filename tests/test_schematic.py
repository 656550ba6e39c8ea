from collections import Counter
from pathlib import Path

import pytest

from support import expect_failure as support_failure, run_module, sizes_with

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "ugs_drv4.toml"
CDL = ROOT / "cells" / "ugs_drv4.cdl"
PORTS = ["pad", "s0", "s1", "s2", "s3", "s4", "t1", "t2", "t3", "iovdd", "iovss", "vdd", "vss"]


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("M", "D")]


# committed schematic

def expect_failure(out_dir, sizes, words):
    return support_failure("cells.ugs_drv4", "ugs_drv4", out_dir / "ugs_drv4.cdl", "--sizes", str(sizes), words=words)


def test_command_reproduces_committed_cdl(out_dir):
    result = run_module("cells.ugs_drv4", "--out", str(out_dir / "ugs_drv4.cdl"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert (out_dir / "ugs_drv4.cdl").read_text() == CDL.read_text()
    assert [path.name for path in out_dir.iterdir()] == ["ugs_drv4.cdl"]


def test_ports_in_order():
    lines = CDL.read_text().splitlines()
    subckt = [line for line in lines if line.upper().startswith(".SUBCKT")]
    assert subckt == [".SUBCKT ugs_drv4 " + " ".join(PORTS)]
    pininfo = [line for line in lines if line.startswith("*.PININFO")]
    assert len(pininfo) == 1
    assert [entry.split(":")[0] for entry in pininfo[0].split()[1:]] == PORTS


def test_device_counts():
    found = devices(CDL.read_text())
    names = [fields[0] for fields in found]
    assert len(names) == len(set(names))
    assert sorted(name for name in names if name.startswith("MSW")) == [f"MSW{k}" for k in range(5)]
    assert sorted(name for name in names if name.startswith("D")) == ["DN0", "DN1", "DP0", "DP1"]

    # an nmos switch's driver has 18 devices (nor4 8, nand2 4, three inverters 6), a pmos switch's 16;
    # every switch adds a busy nand2 (4) and a sense inverter (2), a pmos switch also a relay inverter (2)
    models = Counter(fields[5] for fields in found if fields[0].startswith("M"))
    assert sum(models.values()) == 5 + 3 * (18 + 6) + 2 * (16 + 8)
    assert models == {"sg13_hv_nmos": 3 + 60, "sg13_hv_pmos": 2 + 60}
    diodes = Counter(fields[3] for fields in found if fields[0].startswith("D"))
    assert diodes == {"dantenna": 2, "dpantenna": 2}


def test_switches_follow_sizes():
    switches = {fields[0]: fields for fields in devices(CDL.read_text()) if fields[0].startswith("MSW")}
    assert switches["MSW0"][1:6] == ["pad", "g0", "iovss", "iovss", "sg13_hv_nmos"]
    assert switches["MSW3"][1:6] == ["pad", "gb3", "t3", "iovdd", "sg13_hv_pmos"]
    assert "w=96u" in switches["MSW3"] and "l=0.4u" in switches["MSW3"]


# bad inputs

def test_missing_sizes_file_fails(tmp_path, out_dir):
    expect_failure(out_dir, tmp_path / "absent.toml", ["absent.toml", "no such sizes file"])


@pytest.mark.parametrize("section, old, new, words", [
    ("switch.0", "[switch.0]\n", "[switch.0\n", ["not TOML"]),
    ("switch.0", "[switch.0]\n", "[switch.0]\nwide = 3\n", ["switch.0", "unknown parameter wide"]),
    ("switch.2", "w = 48.0\n", "", ["switch.2", "missing parameter w"]),
    ("switch.1", "w = 24.0", "w = -24.0", ["switch.1", "w must be a positive number", "-24.0"]),
    ("switch.1", "w = 24.0", "w = 0.0", ["switch.1", "w must be a positive number", "0.0"]),
    ("switch.3", 'type = "pmos"', 'type = "nfet"', ["switch.3", "type must be nmos or pmos", "nfet"]),
    ("switch.4", "[switch.4]\n", "[switch.5]\nw = 8.0\n\n[switch.4]\n", ["sizes: unknown switch 5"]),
], ids=["garbled", "unknown parameter", "missing parameter", "negative width", "zero width", "unknown type",
        "unknown switch"])
def test_bad_sizes_fail(tmp_path, out_dir, section, old, new, words):
    expect_failure(out_dir, sizes_with(tmp_path, section, old, new), words)
