import re
from pathlib import Path

import gdstk
import pytest

from cells import ugs_tank
from cells.netlist import NetlistError, load_sizes
from support import build_layout, expect_failure as support_failure, limit, run_bench, run_module, supplies
from tech import mim
from tech.corners import corner
from tech.kitfiles import default_pdk_root, kit_file

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "cells" / "ugs_tank.toml"
CDL = ROOT / "cells" / "ugs_tank.cdl"
IDEAL = CASES / "tank_ideal.sp"
PORT_MISSING = CASES / "tank_port_missing.sp"
PORTS = ["t1", "t2", "t3", "iovdd", "iovss", "vdd", "vss"]
LEVELS = ["t1", "t2", "t3"]
# the kit's cap_typ figures for cap_cmim, in fF/um2 and fF/um of edge
CAP_TYP = (1.5, 0.04)


def floor():
    return limit("tank.min_level_pf", "min")


def sizes_text(**levels):
    """The committed sizes with some levels' w or l replaced."""
    text = SIZES.read_text()
    for net, (key, value) in levels.items():
        start = text.index(f"[level.{net}]\n")
        end = text.find("\n[", start + 1)
        end = len(text) if end < 0 else end
        block = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", text[start:end])
        text = text[:start] + block + text[end:]
    return text


def write_sizes(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


# schematic

def schematic_failure(out_dir, sizes, words):
    return support_failure("cells.ugs_tank", "ugs_tank", out_dir / "ugs_tank.cdl", "--sizes", str(sizes), words=words)


def test_command_reproduces_committed_cdl(out_dir):
    result = run_module("cells.ugs_tank", "--out", str(out_dir / "ugs_tank.cdl"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert (out_dir / "ugs_tank.cdl").read_text() == CDL.read_text()
    assert [path.name for path in out_dir.iterdir()] == ["ugs_tank.cdl"]


def test_ports_and_devices():
    lines = CDL.read_text().splitlines()
    assert [line for line in lines if line.startswith(".SUBCKT")] == [".SUBCKT ugs_tank " + " ".join(PORTS)]
    devices = [line.split() for line in lines if line.startswith("X")]
    sizes = load_sizes(SIZES)["level"]
    for net in LEVELS:
        mine = [fields for fields in devices if fields[1] == net]
        assert [fields[2:4] for fields in mine] == [["iovss", "cap_cmim"]] * len(sizes[net]["l"])
        assert [fields[4:] for fields in mine] == [[f"w={sizes[net]['w']:g}u", f"l={length:g}u"]
                                                 for length in sizes[net]["l"]]
    assert len(devices) == sum(len(sizes[net]["l"]) for net in LEVELS)


def test_level_capacitance_by_hand():
    tank = ugs_tank.load()
    # 95 um columns of 51.8, 51.8 and 6.8 um devices
    area = 95 * (51.8 + 51.8 + 6.8)
    edge = 2 * (95 + 51.8) * 2 + 2 * (95 + 6.8)
    assert tank.level_pf("t2", CAP_TYP) == pytest.approx((area * 1.5 + edge * 0.04) * 1e-3)


def test_missing_sizes_file_fails(tmp_path, out_dir):
    schematic_failure(out_dir, tmp_path / "absent.toml", ["absent.toml", "no such sizes file"])


def test_garbled_sizes_file_fails(tmp_path, out_dir):
    schematic_failure(out_dir, write_sizes(tmp_path, "width = \n[level.t1\n"), ["not TOML"])


def test_missing_level_fails(tmp_path, out_dir):
    text = SIZES.read_text()
    start = text.index("[level.t3]")
    schematic_failure(out_dir, write_sizes(tmp_path, text[:start]), ["missing [level.t3]"])


def test_unknown_level_fails(tmp_path, out_dir):
    text = SIZES.read_text() + "\n[level.t4]\nw = 10.0\nl = [6.8]\n"
    schematic_failure(out_dir, write_sizes(tmp_path, text), ["unknown level t4"])


def test_unknown_parameter_fails(tmp_path, out_dir):
    schematic_failure(out_dir, write_sizes(tmp_path, "depth = 1\n" + SIZES.read_text()), ["unknown parameter depth"])


@pytest.mark.parametrize("lengths, words", [("[]", "l must be a list"), ("51.8", "l must be a list"),
                                            ('[51.8, "long"]', "device 1 length"), ("[51.8, -6.8]", "device 1 length")])
def test_garbled_lengths_fail(tmp_path, out_dir, lengths, words):
    schematic_failure(out_dir, write_sizes(tmp_path, sizes_text(t2=("l", lengths))), [words])


def test_device_at_the_largest_mim_area_is_taken(tmp_path):
    # 5625 um2 exactly; every level keeps enough capacitance for the floor
    text = sizes_text(t1=("w", 75.0), t2=("w", 75.0), t3=("w", 75.0))
    text = text.replace("l = [51.8, 51.8, 6.8]", "l = [75.0, 75.0, 6.8]")
    tank = ugs_tank.Tank(load_sizes(write_sizes(tmp_path, text)))
    assert tank.devices("t1")[0] == (75.0, 75.0)


def test_device_just_over_the_largest_mim_area_fails(tmp_path, out_dir):
    text = sizes_text(t1=("w", 75.0), t2=("w", 75.0), t3=("w", 75.0))
    text = text.replace("l = [51.8, 51.8, 6.8]", "l = [75.0, 75.0, 6.8]", 2)
    text = text.replace("l = [51.8, 51.8, 6.8]", "l = [75.0, 75.01, 6.8]")
    schematic_failure(out_dir, write_sizes(tmp_path, text), ["level.t3 device 1", "above MIM.g"])


def floor_config(tmp_path, value):
    path = tmp_path / "floor.toml"
    path.write_text(f'[[spec]]\nname = "tank_level"\nfigure = "tank.min_level_pf"\nmin = {value!r}\n')
    return path


def test_level_at_its_floor_is_taken(tmp_path):
    held = ugs_tank.load().level_pf("t1", mim.cap_density("tt"))
    ugs_tank.load(config=floor_config(tmp_path, held))


def test_level_just_below_its_floor_fails(tmp_path):
    held = ugs_tank.load().level_pf("t1", mim.cap_density("tt"))
    with pytest.raises(NetlistError, match=r"level.t1 holds .* pF at tt, below its floor"):
        ugs_tank.load(config=floor_config(tmp_path, held * 1.0001))


@pytest.mark.parametrize("small", LEVELS)
def test_the_small_level_is_named(tmp_path, out_dir, small):
    schematic_failure(out_dir, write_sizes(tmp_path, sizes_text(**{small: ("w", 85.0)})),
                      [f"level.{small} holds", f"below its floor of {floor():g} pF"])


@pytest.mark.parametrize("low, high", [("tt", "ss"), ("ss", "tt")])
def test_the_corner_with_less_capacitance_binds(monkeypatch, low, high):
    densities = {low: (1.3, 0.04), high: (1.6, 0.04)}
    monkeypatch.setattr(mim, "cap_density", lambda name, pdk_root=None: densities[name])
    with pytest.raises(NetlistError, match=rf"pF at {low}, below"):
        ugs_tank.load()


def test_floor_row_missing_fails(tmp_path):
    path = tmp_path / "floor.toml"
    path.write_text('[[spec]]\nname = "other"\nfigure = "tank.min_level_pf"\nmin = 15\n')
    with pytest.raises(NetlistError, match="no row tank_level"):
        ugs_tank.load(config=path)


# layout

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_layout("layout.ugs_tank", tmp_path_factory.mktemp("tank"), "ugs_tank.gds")


@pytest.fixture(scope="module")
def cell(built):
    top = gdstk.read_gds(str(built)).top_level()
    assert [found.name for found in top] == ["ugs_tank"]
    return top[0]


def shapes(cell, tech, name):
    layer = tech.layer(name if "." in name else f"{name}.drawing")
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def boxes(cell, tech, name):
    return [polygon.bounding_box() for polygon in shapes(cell, tech, name)]


def labels(cell, tech, metal):
    layer = tech.layer(f"{metal}.text")
    return [label for label in cell.labels if (label.layer, label.texttype) == layer]


def merged(cell, tech, name):
    return gdstk.boolean(shapes(cell, tech, name), [], "or")


def holding(polygons, point):
    found = [polygon for polygon in polygons if polygon.contain(point)]
    assert len(found) == 1, f"{len(found)} shapes hold {point}"
    return found[0]


def level_pins(cell, tech):
    found = {label.text: label.origin for label in labels(cell, tech, "Metal2")}
    assert sorted(found) == LEVELS
    return found


def test_boundary_is_whole_sites_of_pad_height(cell, tech, slot):
    (x0, y0), (x1, y1) = boxes(cell, tech, "prBoundary.boundary")[0]
    assert (x0, y0, y1) == (0, 0, slot["height"])
    assert x1 == load_sizes(SIZES)["width"]


def test_every_band_reaches_both_side_edges_on_its_own_net(cell, tech, slot):
    width = load_sizes(SIZES)["width"]
    for band in slot["band"]:
        low, high = band["y"]
        polygons = merged(cell, tech, band["layer"])
        for x in (0.0, width):
            reach = [polygon for polygon in polygons
                     if any(abs(px - x) < 1e-6 for px, _ in polygon.points) and polygon.contain((abs(x - 0.5), (low + high) / 2))]
            assert len(reach) == 1, f"{band['net']} on {band['layer']} at x = {x}"
            texts = {label.text for label in labels(cell, tech, band["layer"]) if reach[0].contain(label.origin)}
            assert texts == {band["net"]}, f"{band['layer']} at y = {low}"


def test_metal3_metal4_and_topmetal2_bands_cross_the_body(cell, tech, slot):
    width = load_sizes(SIZES)["width"]
    for band in slot["band"]:
        if band["layer"] in ("Metal3", "Metal4", "TopMetal2"):
            low, high = band["y"]
            assert any(abs(x0) < 1e-6 and abs(x1 - width) < 1e-6 and abs(y0 - low) < 1e-6 and abs(y1 - high) < 1e-6
                       for (x0, y0), (x1, y1) in boxes(cell, tech, band["layer"]))


def test_every_bottom_plate_is_on_iovss(cell, tech):
    plates = merged(cell, tech, "Metal5")
    iovss = [label.origin for label in labels(cell, tech, "Metal5") if label.text == "iovss"]
    iovdd = [label.origin for label in labels(cell, tech, "Metal5") if label.text == "iovdd"]
    ground = {id(holding(plates, point)) for point in iovss}
    supply = {id(holding(plates, point)) for point in iovdd}
    assert not ground & supply
    for (x0, y0), (x1, y1) in boxes(cell, tech, "MIM"):
        assert id(holding(plates, ((x0 + x1) / 2, (y0 + y1) / 2))) in ground


def test_devices_within_mim_rules(cell, tech):
    plates = merged(cell, tech, "Metal5")
    enclosure = tech.rule("Mim_c")
    for (x0, y0), (x1, y1) in boxes(cell, tech, "MIM"):
        assert (x1 - x0) * (y1 - y0) <= tech.rule("Mim_g")
        inside = enclosure - 0.001
        for point in ((x0 - inside, y0 - inside), (x1 + inside, y1 + inside)):
            assert holding(plates, point)
    mims = boxes(cell, tech, "MIM")
    for (x0, y0), (x1, y1) in boxes(cell, tech, "Vmim"):
        assert any(a0 + tech.rule("Mim_d") - 1e-6 <= x0 and x1 <= a1 - tech.rule("Mim_d") + 1e-6
                   and b0 + tech.rule("Mim_d") - 1e-6 <= y0 and y1 <= b1 - tech.rule("Mim_d") + 1e-6
                   for (a0, b0), (a1, b1) in mims)


def test_each_level_has_exactly_one_via_stack_at_an_x_of_its_own(cell, tech, slot):
    pins = level_pins(cell, tech)
    tops = merged(cell, tech, "TopMetal1")
    stacks = {}
    for net, point in pins.items():
        plate = holding(tops, point)
        cuts = [box for box in boxes(cell, tech, "TopVia1") if plate.contain(((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2))]
        assert cuts, net
        x0, y0 = min(box[0][0] for box in cuts), min(box[0][1] for box in cuts)
        x1, y1 = max(box[1][0] for box in cuts), max(box[1][1] for box in cuts)
        assert x1 - x0 < 3 and y1 - y0 < 6, f"{net}: TopVia1 cuts spread over {x1 - x0:.2f} by {y1 - y0:.2f} um"
        assert x0 <= point[0] <= x1 and y0 <= point[1] <= y1
        stacks[net] = (x0, x1)
    spans = sorted(stacks.values())
    assert all(a[1] < b[0] for a, b in zip(spans, spans[1:]))


def test_level_stacks_lie_in_a_band_gap(cell, tech, slot):
    metal3 = [band["y"] for band in slot["band"] if band["layer"] == "Metal3"]
    for net, (x, y) in level_pins(cell, tech).items():
        assert not any(low <= y <= high for low, high in metal3), net


def test_level_columns_are_apart(cell, tech):
    tops = merged(cell, tech, "TopMetal1")
    pins = level_pins(cell, tech)
    plates = {net: holding(tops, point) for net, point in pins.items()}
    assert len({id(plate) for plate in plates.values()}) == 3
    spans = sorted((plate.bounding_box()[0][0], plate.bounding_box()[1][0]) for plate in plates.values())
    for left, right in zip(spans, spans[1:]):
        assert right[0] - left[1] >= tech.rule("TM1_b") - 1e-6


def layout_failure(out_dir, *args, words=()):
    return support_failure("layout.ugs_tank", "ugs_tank", out_dir / "ugs_tank.gds", *args, words=words)


def test_width_too_narrow_for_the_columns_fails(tmp_path, out_dir):
    text = SIZES.read_text().replace("width = 300", "width = 290")
    layout_failure(out_dir, "--sizes", str(write_sizes(tmp_path, text)), words=["the columns need"])


def test_width_of_part_of_a_site_fails(tmp_path, out_dir):
    text = SIZES.read_text().replace("width = 300", "width = 300.5")
    layout_failure(out_dir, "--sizes", str(write_sizes(tmp_path, text)), words=["no whole number of"])


def test_device_that_does_not_fill_its_row_fails(tmp_path, out_dir):
    text = sizes_text(t2=("l", "[51.8, 51.8, 6.5]"))
    layout_failure(out_dir, "--sizes", str(write_sizes(tmp_path, text)), words=["level t2 device 2", "6.8"])


def test_more_devices_than_rows_fails(tmp_path, out_dir):
    text = sizes_text(t1=("l", "[51.8, 51.8, 6.8, 6.8]"))
    layout_failure(out_dir, "--sizes", str(write_sizes(tmp_path, text)), words=["level t1 has 4 devices"])


def test_missing_rules_file_fails(tmp_path, out_dir):
    layout_failure(out_dir, "--rules", str(tmp_path / "absent.toml"), words=["absent.toml"])


def test_garbled_padring_fails(tmp_path, out_dir):
    path = tmp_path / "padring.toml"
    path.write_text("width = [\n")
    layout_failure(out_dir, "--padring", str(path), words=["padring.toml"])


# tank bench

def test_bench_reads_each_level(tmp_path):
    figures, run = run_bench("tank", IDEAL, tmp_path)
    assert run.returncode == 0, run.stderr
    assert [figures[f"level{k}_pf"] for k in (1, 2, 3)] == pytest.approx([15.5, 16.0, 17.0], rel=1e-3)
    assert figures["min_level_pf"] == pytest.approx(15.5, rel=1e-3)


@pytest.mark.parametrize("small", [1, 2, 3])
def test_bench_picks_the_least_level(tmp_path, small):
    values = {f"c{k}": "16p" for k in (1, 2, 3)} | {f"c{small}": "14.9p"}
    figures, _ = run_bench("tank", IDEAL, tmp_path, **values)
    assert figures["min_level_pf"] == pytest.approx(14.9, rel=1e-3)
    assert figures[f"level{small}_pf"] == pytest.approx(14.9, rel=1e-3)


@pytest.mark.parametrize("margin", [-0.01, 0.01])
def test_bench_just_past_the_floor(tmp_path, margin):
    figures, _ = run_bench("tank", IDEAL, tmp_path, c2=f"{floor() + margin:g}p")
    assert figures["min_level_pf"] == pytest.approx(floor() + margin, abs=2e-3)


def test_bench_counts_a_capacitance_between_levels_in_both(tmp_path):
    figures, _ = run_bench("tank", IDEAL, tmp_path, c12="1p")
    assert [figures[f"level{k}_pf"] for k in (1, 2, 3)] == pytest.approx([16.5, 17.0, 17.0], rel=1e-3)


def test_bench_at_the_slow_corner_supplies(tmp_path):
    figures, run = run_bench("tank", IDEAL, tmp_path, **supplies("ss"))
    assert run.returncode == 0, run.stderr
    assert figures["min_level_pf"] == pytest.approx(15.5, rel=1e-3)


def test_bench_fails_on_a_missing_port(tmp_path):
    figures, run = run_bench("tank", PORT_MISSING, tmp_path)
    assert run.returncode != 0
    assert 'Too many parameters for subcircuit type "ugs_tank"' in run.stdout + run.stderr
    assert "min_level_pf" not in figures


def test_bench_on_the_kit_model_against_the_drawn_area(tmp_path, cell, tech):
    # the schematic's devices with the kit's cap_cmim model, beside a sum over the drawn MIM of level 1
    x = level_pins(cell, tech)["t1"][0]
    drawn = [box for box in boxes(cell, tech, "MIM") if box[0][0] < x < box[1][0]]
    area = sum((x1 - x0) * (y1 - y0) for (x0, y0), (x1, y1) in drawn)
    edge = sum(2 * ((x1 - x0) + (y1 - y0)) for (x0, y0), (x1, y1) in drawn)
    hand = (area * CAP_TYP[0] + edge * CAP_TYP[1]) * 1e-3

    caps = kit_file(default_pdk_root(), "ihp-sg13g2", "libs.tech/ngspice/models/cornerCAP.lib")
    stand_in = tmp_path / "kit_model.sp"
    stand_in.write_text(f".lib {caps} {corner('tt')['cap']}\n.include {CDL}\n")
    figures, run = run_bench("tank", stand_in, tmp_path / "run")
    assert run.returncode == 0, run.stderr
    assert figures["level1_pf"] == pytest.approx(hand, rel=0.005)


# abstract

def test_abstract_equals_the_committed_one(built, out_dir):
    result = run_module("layout.lef", "ugs_tank", "--gds", str(built), "--cdl", str(CDL), "--out", str(out_dir / "ugs_tank.lef"))
    assert result.returncode == 0, result.stderr
    assert (out_dir / "ugs_tank.lef").read_text() == (ROOT / "lef" / "ugs_tank.lef").read_text()


def test_abstract_is_a_pad_of_whole_sites_with_its_pins():
    text = (ROOT / "lef" / "ugs_tank.lef").read_text()
    assert "  CLASS PAD ;\n" in text and "  SITE sg13g2_ioSite ;\n" in text
    assert "  SIZE 300.000 BY 180.000 ;\n" in text
    for net in LEVELS:
        block = text[text.index(f"  PIN {net}\n"):text.index(f"  END {net}\n")]
        assert re.findall(r"LAYER (\w+)", block) == ["Metal2"]
    for net in ("iovdd", "iovss", "vdd", "vss"):
        block = text[text.index(f"  PIN {net}\n"):text.index(f"  END {net}\n")]
        assert "    USE POWER ;" in block or "    USE GROUND ;" in block
    assert "  OBS\n" in text
