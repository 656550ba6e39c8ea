import re
from pathlib import Path

import gdstk
import pytest

from layout.devices import METALS
from support import build_layout, expect_failure as support_failure, sizes_with

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "ugs_seq4.toml"
SIGNALS = ["c2p", "s0", "s1", "s2", "s3", "s4"]
SUPPLIES = ["iovdd", "iovss", "vdd", "vss"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_layout("layout.ugs_seq4", tmp_path_factory.mktemp("build"), "ugs_seq4.gds")


@pytest.fixture(scope="module")
def library(built):
    return gdstk.read_gds(str(built))


@pytest.fixture(scope="module")
def cell(library):
    return library.top_level()[0]


def nm(value):
    return int(round(value * 1000))


def boxes(cell, layer):
    return {(nm(x0), nm(y0), nm(x1), nm(y1)) for (x0, y0), (x1, y1)
            in (polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)}


def expect_failure(out_dir, *args, words=()):
    return support_failure("layout.ugs_seq4", "ugs_seq4", out_dir / "ugs_seq4.gds", *args, words=words)


# the built cell

def test_single_top_cell(library):
    assert [cell.name for cell in library.top_level()] == ["ugs_seq4"]


def test_pad_height_and_whole_sites(cell, tech, slot):
    [(x0, y0, x1, y1)] = boxes(cell, tech.layer("prBoundary.boundary"))
    assert (x0, y0, y1) == (0, 0, nm(slot["height"]))
    sites = x1 / nm(slot["site_width"])
    assert sites == int(sites)


def test_every_ring_band_spans_the_width(cell, tech, slot):
    [(_, _, width, _)] = boxes(cell, tech.layer("prBoundary.boundary"))
    for band in slot["band"]:
        drawn = boxes(cell, tech.layer(f"{band['layer']}.drawing"))
        assert (0, nm(band["y"][0]), width, nm(band["y"][1])) in drawn, f"{band['net']} on {band['layer']}"


def labels_on_pins(cell, tech):
    """Each label of the top cell with the metal of the pin shape it sits on."""
    found = []
    for label in cell.labels:
        metals = [metal for metal in METALS if tech.layer(f"{metal}.text") == (label.layer, label.texttype)]
        assert len(metals) == 1, label.text
        pins = boxes(cell, tech.layer(f"{metals[0]}.pin"))
        x, y = nm(label.origin[0]), nm(label.origin[1])
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in pins), f"{label.text} is on no pin"
        found.append((label.text, metals[0], (x, y)))
    return found


def test_signal_pins_once_each_on_metal2_at_the_core_edge(cell, tech, slot):
    found = labels_on_pins(cell, tech)
    for port in SIGNALS:
        mine = [(metal, point) for text, metal, point in found if text == port]
        assert len(mine) == 1, port
        assert mine[0][0] == "Metal2"
    edge = nm(slot["height"])
    tops = {box[3] for box in boxes(cell, tech.layer("Metal2.pin"))}
    assert tops == {edge}


def test_supplies_are_labelled_on_their_bands(cell, tech, slot):
    found = labels_on_pins(cell, tech)
    assert {text for text, _, _ in found} == set(SIGNALS + SUPPLIES)
    for port in SUPPLIES:
        bands = [band for band in slot["band"] if band["net"] == port]
        assert len([text for text, _, _ in found if text == port]) == len(bands)


def test_thin_gates_are_the_shifters_two(cell, tech):
    """The lv inverter's gates are the only ones out of ThickGateOx."""
    def shapes(name):
        return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.layer(name)]
    gates = gdstk.boolean(shapes("Activ.drawing"), shapes("GatPoly.drawing"), "and")
    thin = gdstk.boolean(gates, shapes("ThickGateOx.drawing"), "not")
    assert len(thin) == 2
    assert {round(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0], 3) for polygon in thin} == {0.13}


# bad inputs

def test_missing_sizes_file_fails(tmp_path, out_dir):
    expect_failure(out_dir, "--sizes", str(tmp_path / "absent.toml"), words=["absent.toml", "no such sizes file"])


def test_garbled_sizes_file_fails(tmp_path, out_dir):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("[delay]\n", "[delay\n", 1))
    expect_failure(out_dir, "--sizes", str(sizes), words=["not TOML"])


def test_delay_too_long_for_the_rows_fails(tmp_path, out_dir):
    first = re.search(r"(?m)^l = \[([^,]+),", SIZES.read_text()).group(1)
    sizes = sizes_with(tmp_path, "delay", f"l = [{first},", "l = [10.0,", base=SIZES)
    expect_failure(out_dir, "--sizes", str(sizes), words=["a gate row needs", "more than the"])
