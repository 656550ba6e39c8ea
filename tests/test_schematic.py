from collections import Counter
from pathlib import Path

import pytest

from support import expect_failure as support_failure, run_module, sizes_with

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "ugs_drv4.toml"
CASE_SIZES = ROOT / "tests" / "cases" / "drv4_sizes.toml"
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

    # every switch has an arbiter nand5 (10), a go nand6 (12), an intent and a sense inverter (2 each); an
    # nmos switch has three taper stages (6), a pmos switch two (4) and a relay inverter (2)
    models = Counter(fields[5] for fields in found if fields[0].startswith("M"))
    assert sum(models.values()) == 5 + 3 * (26 + 6) + 2 * (26 + 4 + 2)
    assert models == {"sg13_hv_nmos": 3 + 80, "sg13_hv_pmos": 2 + 80}
    diodes = Counter(fields[3] for fields in found if fields[0].startswith("D"))
    assert diodes == {"dantenna": 2, "dpantenna": 2}


def test_switches_follow_sizes(out_dir):
    result = run_module("cells.ugs_drv4", "--sizes", str(CASE_SIZES), "--out", str(out_dir / "ugs_drv4.cdl"))
    assert result.returncode == 0, result.stderr
    switches = {fields[0]: fields for fields in devices((out_dir / "ugs_drv4.cdl").read_text())
                if fields[0].startswith("MSW")}
    assert switches["MSW0"][1:6] == ["pad", "g0", "iovss", "iovss", "sg13_hv_nmos"]
    assert switches["MSW3"][1:6] == ["pad", "gb3", "t3", "iovdd", "sg13_hv_pmos"]
    assert "w=90u" in switches["MSW3"] and "l=0.4u" in switches["MSW3"]


def test_interlock_nets(out_dir):
    result = run_module("cells.ugs_drv4", "--sizes", str(CASE_SIZES), "--out", str(out_dir / "ugs_drv4.cdl"))
    assert result.returncode == 0, result.stderr
    found = {fields[0]: fields for fields in devices((out_dir / "ugs_drv4.cdl").read_text())}

    # the arbiter of switch 2 takes s2 and every other grant, its go gate s2, its own want and every other off
    assert {found[f"Marbiter2_{k}"][2] for k in range(5)} == {"s2", "enb0", "enb1", "enb3", "enb4"}
    assert {found[f"Mgo2_{k}"][2] for k in range(6)} == {"s2", "want2", "off0", "off1", "off3", "off4"}

    def joins(name):
        return {found[name][1], found[name][3]}

    # an nmos gate is sensed by one inverter, a pmos gate by two
    assert found["Msense1_0"][2] == "g1" and "off1" in joins("Msense1_0")
    assert found["Msense3_0"][2] == "gb3" and found["Mrelay3_0"][2] == "seen3" and "off3" in joins("Mrelay3_0")

    # the last taper stage drives the switch gate
    assert "g2" in joins("Mtaper2_3_0") and "gb4" in joins("Mtaper4_2_0")


# bad inputs

def test_missing_sizes_file_fails(tmp_path, out_dir):
    expect_failure(out_dir, tmp_path / "absent.toml", ["absent.toml", "no such sizes file"])


@pytest.mark.parametrize("section, old, new, words", [
    ("switch.0", "[switch.0]\n", "[switch.0\n", ["not TOML"]),
    ("switch.0", "[switch.0]\n", "[switch.0]\nwide = 3\n", ["switch.0", "unknown parameter wide"]),
    ("switch.2", "w = 120.0\n", "", ["switch.2", "missing parameter w"]),
    ("switch.1", "w = 30.0", "w = -30.0", ["switch.1", "w must be a positive number", "-30.0"]),
    ("switch.1", "w = 30.0", "w = 0.0", ["switch.1", "w must be a positive number", "0.0"]),
    ("switch.3", 'type = "pmos"', 'type = "nfet"', ["switch.3", "type must be nmos or pmos", "nfet"]),
    ("switch.4", "[switch.4]\n", "[switch.5]\nw = 8.0\n\n[switch.4]\n", ["sizes: unknown switch 5"]),
    ("driver.1", "[driver.1]\n", "[driver.1]\nspeed = 2\n", ["driver.1", "unknown parameter speed"]),
    ("driver.2", "stages = [{n = 0.5, p = 1.0, fingers = 1}, ", "stages = [",
     ["driver.2", "a nmos switch needs an odd number of stages, not 2"]),
    ("driver.3", "stages = [{n = 1.0, p = 1.5, fingers = 1}, ", "stages = [",
     ["driver.3", "a pmos switch needs an even number of stages, not 1"]),
    ("driver.4", "sense = {n = 0.5, p = 1.0, fingers = 1}\n", "", ["driver.4", "missing sense"]),
    ("driver.0", "stages = [{n = 0.5, p = 1.0, fingers = 1}", "stages = [{n = 0.5, p = 1.0, fingers = 1.5}",
     ["driver.0 stage 1", "fingers must be a whole number", "1.5"]),
    ("driver.0", "stages = [{n = 0.5, p = 1.0, fingers = 1}", "stages = [{n = 0.5, p = 1.0}",
     ["driver.0 stage 1", "missing parameter fingers"]),
    ("driver.0", "stages = [{n = 0.5, p = 1.0, fingers = 1}, {n = 1.0, p = 2.0, fingers = 1}, {n = 1.5, p = 3.0, "
     "fingers = 2}]", 'stages = "three"', ["driver.0", "stages must be a list"]),
    ("driver.1", "stages = [{n = 0.5, p = 1.0, fingers = 1}, {n = 1.0, p = 2.0, fingers = 1}, {n = 1.5, p = 3.0, "
     "fingers = 2}]", "stages = []", ["driver.1", "stages must be a list"]),
    ("gate.arbiter", "n = 0.5\n", "n = 0.49\n", ["gate.arbiter", "narrower than 0.5 um"]),
    ("gate.go", "p = 0.5\n", "p = 0.5\nfingers = 2\n", ["gate.go", "unknown parameter fingers"]),
    ("gate.intent", "[gate.intent]\nn = 0.5\np = 0.5\n", "", ["sizes: missing [gate.intent]"]),
], ids=["garbled", "unknown parameter", "missing parameter", "negative width", "zero width", "unknown type",
        "unknown switch", "unknown driver parameter", "even nmos stages", "odd pmos stages", "missing sense",
        "part of a finger", "stage without fingers", "stages not a list", "no stages", "narrow finger",
        "gate with fingers", "missing gate"])
def test_bad_sizes_fail(tmp_path, out_dir, section, old, new, words):
    expect_failure(out_dir, sizes_with(tmp_path, section, old, new), words)
