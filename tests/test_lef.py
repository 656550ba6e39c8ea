from pathlib import Path

import gdstk
import pytest

from support import build_layout, expect_failure as support_failure, run_module
from tech import read_rules

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef" / "ugs_drv4.lef"
CDL = ROOT / "cells" / "ugs_drv4.cdl"
PORTS = ["pad", "s0", "s1", "s2", "s3", "s4", "t1", "t2", "t3", "iovdd", "iovss", "vdd", "vss"]
PAD_LAYERS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_layout("layout.ugs_drv4", tmp_path_factory.mktemp("build"), "ugs_drv4.gds")


@pytest.fixture(scope="module")
def written(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    result = run_module("layout.lef", "ugs_drv4", "--gds", str(built), "--out", str(folder / "ugs_drv4.lef"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert [path.name for path in folder.iterdir()] == ["ugs_drv4.lef"]
    return (folder / "ugs_drv4.lef").read_text()


def pins(text):
    """PIN name to its (layer, rect) shapes, in file order."""
    found = {}
    current = layer = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            current = words[1]
            found[current] = []
        elif line.startswith("  END ") and words[1] == current:
            current = None
        elif current and words[:1] == ["LAYER"]:
            layer = words[1]
        elif current and words[:1] == ["RECT"]:
            found[current].append((layer, tuple(float(value) for value in words[1:5])))
    return found


# committed abstract

def expect_failure(out_dir, *args, words=()):
    return support_failure("layout.lef", "lef", out_dir / "ugs_drv4.lef", "ugs_drv4", *args, words=words)


def test_command_reproduces_committed_lef(written):
    assert written == LEF.read_text()


def test_every_port_has_a_pin(written):
    found = pins(written)
    assert list(found) == PORTS
    assert all(found[port] for port in PORTS)


def test_pad_pin_covers_the_pad(written):
    shapes = pins(written)["pad"]
    for layer in PAD_LAYERS:
        covering = [rect for name, rect in shapes if name == layer
                    and rect[0] <= 5.0 and rect[1] <= 0.0 and rect[2] >= 75.0 and rect[3] >= 3.0]
        assert covering, f"no pad pin on {layer}"


def test_macro_size(written):
    assert "  SIZE 80.000 BY 180.000 ;" in written.splitlines()
    assert "  SITE sg13g2_ioSite ;" in written.splitlines()


# bad inputs

def changed_cdl(tmp_path, old, new):
    text = CDL.read_text()
    assert old in text
    path = tmp_path / "ugs_drv4.cdl"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_gds_fails(tmp_path, out_dir):
    expect_failure(out_dir, "--gds", str(tmp_path / "absent.gds"), words=["absent.gds", "no such layout"])


def test_cdl_without_subckt_fails(built, tmp_path, out_dir):
    cdl = changed_cdl(tmp_path, ".SUBCKT ugs_drv4 ", ".SUBCKT ugs_drv3 ")
    expect_failure(out_dir, "--gds", str(built), "--cdl", str(cdl), words=["no .SUBCKT ugs_drv4"])


def test_pininfo_without_a_port_fails(built, tmp_path, out_dir):
    cdl = changed_cdl(tmp_path, " t2:B", "")
    expect_failure(out_dir, "--gds", str(built), "--cdl", str(cdl), words=["no *.PININFO direction for t2"])


def changed_gds(built, tmp_path, change):
    library = gdstk.read_gds(str(built))
    change(library.top_level()[0], read_rules.load(ROOT / "tech" / "rules.toml"))
    gds = tmp_path / "changed.gds"
    library.write_gds(str(gds))
    return gds


def test_unlabelled_pin_shape_fails(built, tmp_path, out_dir):
    def change(cell, tech):
        layer, datatype = tech.layer("Metal2.pin")
        cell.add(gdstk.rectangle((60.0, 170.0), (61.0, 171.0), layer=layer, datatype=datatype))

    gds = changed_gds(built, tmp_path, change)
    expect_failure(out_dir, "--gds", str(gds), words=["pin shape on Metal2 at (60.000, 170.000)", "labels none"])


def test_pin_label_of_no_port_fails(built, tmp_path, out_dir):
    def change(cell, tech):
        layer, datatype = tech.layer("Metal2.pin")
        text_layer, texttype = tech.layer("Metal2.text")
        cell.add(gdstk.rectangle((60.0, 170.0), (61.0, 171.0), layer=layer, datatype=datatype))
        cell.add(gdstk.Label("c2p", (60.5, 170.5), layer=text_layer, texttype=texttype))

    gds = changed_gds(built, tmp_path, change)
    expect_failure(out_dir, "--gds", str(gds), words=["pin label c2p on Metal2 is no port of ugs_drv4"])


def test_port_without_pin_shape_fails(built, tmp_path, out_dir):
    text = CDL.read_text()
    text = text.replace(" vss\n", " vss c2p\n", 1).replace(" vss:B\n", " vss:B c2p:I\n", 1)
    cdl = tmp_path / "ugs_drv4.cdl"
    cdl.write_text(text)
    expect_failure(out_dir, "--gds", str(built), "--cdl", str(cdl), words=["port c2p of ugs_drv4 has no pin shape"])


@pytest.mark.parametrize("width, height", [(80.005, 180.0), (80.0, 180.005), (80.0, 179.995)],
                         ids=["part of a site wide", "taller than the slot", "shorter than the slot"])
def test_boundary_off_the_site_grid_fails(built, tmp_path, out_dir, width, height):
    def change(cell, tech):
        boundary = tech.layer("prBoundary.boundary")
        cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == boundary])
        cell.add(gdstk.rectangle((0.0, 0.0), (width, height), layer=boundary[0], datatype=boundary[1]))

    gds = changed_gds(built, tmp_path, change)
    expect_failure(out_dir, "--gds", str(gds), words=[f"ugs_drv4 is {width} by {height}", "not whole sg13g2_ioSite sites"])
