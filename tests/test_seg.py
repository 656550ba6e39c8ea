import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from cells.seg import FILLER, ORDER, OWN, PAD, RING, row
from layout.devices import METALS
from support import expect_failure as support_failure, limit, load_config, number, run_bench, run_module, supplies
from tech.kitfiles import default_pdk_root
from tech.read_rules import load as load_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "ugstair.toml"
KIT_GDS = str(Path(default_pdk_root()) / "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds")
KIT_CDL = str(Path(default_pdk_root()) / "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl")
CELLS = ["ugs_drv4", "ugs_tank"]
BENCHES = {"ugs_drv4": "seg_drv4", "ugs_tank": "seg_tank"}
KIT_PADS = [0, 6, 8, 10]
DRV4_PADS = [2, 4, 7, 9]
TECH = load_rules()
LAYERS = {metal: {kind: TECH.layer(f"{metal}.{kind}") for kind in ("drawing", "pin", "text")} for metal in METALS}
METAL_OF_TEXT = {LAYERS[metal]["text"]: metal for metal in METALS}


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    found = {}
    for cell in CELLS:
        folder = tmp_path_factory.mktemp(cell)
        gds = folder / f"{cell}.gds"
        assert run_module(f"layout.{cell}", "--out", str(gds)).returncode == 0
        segment = folder / f"seg_{cell}.gds"
        result = run_module("layout.seg", cell, "--gds", str(gds), "--kit-gds", KIT_GDS, "--out", str(segment))
        assert result.returncode == 0, result.stderr
        schematic = folder / f"seg_{cell}.cdl"
        result = run_module("cells.seg", cell, "--kit-cdl", KIT_CDL, "--out", str(schematic))
        assert result.returncode == 0, result.stderr
        found[cell] = {"cell": cell, "gds": gds, "library": gdstk.read_gds(str(segment)), "schematic": schematic}
    return found


@pytest.fixture(params=CELLS)
def built(request, rows):
    return rows[request.param]


@pytest.fixture
def drv4_gds(rows):
    return rows["ugs_drv4"]["gds"]


def expect_layout_failure(out_dir, *args, words=()):
    return support_failure("layout.seg", "seg", out_dir / "seg.gds", *args, words=words)


def expect_schematic_failure(out_dir, *args, words=()):
    return support_failure("cells.seg", "seg", out_dir / "seg.cdl", *args, words=words)


def schematic_ports(path):
    header = Path(path).read_text().splitlines()[1].split()
    assert header[0] == ".SUBCKT"
    return header[2:]


def top_cell(library):
    tops = library.top_level()
    assert len(tops) == 1
    return tops[0]


def parts(library):
    return top_cell(library).references


def to_master(reference, point):
    x, y = point
    if reference.x_reflection:
        return (reference.origin[0] - x, y)
    return (x - reference.origin[0], y)


# row order

@pytest.mark.parametrize("neighbour", [FILLER, PAD])
@pytest.mark.parametrize("mirrored", [False, True])
def test_order_puts_the_cell_between_both_neighbours_both_ways(neighbour, mirrored):
    found = [position for position in range(1, len(ORDER) - 1)
             if ORDER[position] == (OWN, mirrored) and ORDER[position - 1][0] == ORDER[position + 1][0] == neighbour]
    assert found


def test_order_places_kit_cells_plain():
    assert all(not mirrored for name, mirrored in ORDER if name != OWN)


def test_drv4_row_placement(rows):
    placed = [(reference.cell.name, round(reference.origin[0], 3), reference.x_reflection)
              for reference in parts(rows["ugs_drv4"]["library"])]
    assert placed == [
        (PAD, 0.0, False), (FILLER, 80.0, False), ("ugs_drv4", 81.0, False), (FILLER, 161.0, False),
        ("ugs_drv4", 242.0, True), (FILLER, 242.0, False), (PAD, 243.0, False), ("ugs_drv4", 403.0, True),
        (PAD, 403.0, False), ("ugs_drv4", 483.0, False), (PAD, 563.0, False),
    ]


def test_row_follows_the_order_and_each_part_keeps_its_slot(built):
    widths = {PAD: 80.0, FILLER: 1.0, built["cell"]: {"ugs_drv4": 80.0, "ugs_tank": 300.0}[built["cell"]]}
    x = 0.0
    for reference, (name, mirrored) in zip(parts(built["library"]), row(built["cell"]), strict=True):
        assert (reference.cell.name, reference.x_reflection) == (name, mirrored)
        if name == built["cell"]:
            (x0, _), (x1, _) = reference.bounding_box()
            assert (round(x0, 3), round(x1, 3)) == (x, x + widths[name])
        x += widths[name]


# labels

def top_labels(library):
    return top_cell(library).labels


def test_every_port_is_labelled_once_on_metal_in_the_top_cell(built):
    labels = top_labels(built["library"])
    assert all((label.layer, label.texttype) in METAL_OF_TEXT for label in labels)
    counts = Counter(label.text for label in labels)
    assert all(count == 1 for count in counts.values()), counts
    assert sorted(counts) == sorted(schematic_ports(built["schematic"]))


def test_each_label_lies_on_a_pin_of_its_net(built):
    references = parts(built["library"])
    for label in top_labels(built["library"]):
        metal = METAL_OF_TEXT[(label.layer, label.texttype)]
        if label.text in RING:
            port = label.text
            candidates = [reference for reference in references
                          if reference.bounding_box()[0][0] <= label.origin[0] <= reference.bounding_box()[1][0]]
        else:
            port, _, position = label.text.rpartition("_")
            candidates = [references[int(position)]]
        assert any(on_pin(reference, metal, port, label.origin) for reference in candidates), label.text


def on_pin(reference, metal, port, point):
    master = reference.cell
    inside = to_master(reference, point)
    pins = [polygon for polygon in master.get_polygons(layer=LAYERS[metal]["pin"][0], datatype=LAYERS[metal]["pin"][1])
            if polygon.contain(inside)]
    metal_under = [polygon for polygon in master.get_polygons(layer=LAYERS[metal]["drawing"][0],
                                                             datatype=LAYERS[metal]["drawing"][1])
                   if polygon.contain(inside)]
    named = [label for label in master.labels if label.text == port
             and (label.layer, label.texttype) == LAYERS[metal]["text"]
             and any(polygon.contain(label.origin) for polygon in pins)]
    return bool(pins and metal_under and named)


def test_top_cell_pins_cover_their_labels(built):
    top = top_cell(built["library"])
    for label in top.labels:
        metal = METAL_OF_TEXT[(label.layer, label.texttype)]
        layer, datatype = LAYERS[metal]["pin"]
        assert any(polygon.contain(label.origin) for polygon in top.polygons
                   if (polygon.layer, polygon.datatype) == (layer, datatype)), label.text


def test_label_on_no_pin_fails(drv4_gds, tmp_path, out_dir):
    library = gdstk.read_gds(str(drv4_gds))
    layer, texttype = LAYERS["Metal2"]["text"]
    top_cell(library).add(gdstk.Label("s9", (40.0, 90.0), layer=layer, texttype=texttype))
    gds = tmp_path / "stray.gds"
    library.write_gds(str(gds))
    expect_layout_failure(out_dir, "ugs_drv4", "--gds", str(gds), "--kit-gds", KIT_GDS,
                          words=["ugs_drv4: label s9 on Metal2 lies on no Metal2 pin"])


# layout inputs

def test_missing_own_layout_fails(tmp_path, out_dir):
    expect_layout_failure(out_dir, "ugs_drv4", "--gds", str(tmp_path / "absent.gds"), "--kit-gds", KIT_GDS,
                          words=["absent.gds"])


def test_unknown_cell_fails(drv4_gds, out_dir):
    expect_layout_failure(out_dir, "ugs_nocell", "--gds", str(drv4_gds), "--kit-gds", KIT_GDS, words=["ugs_nocell"])


def test_cell_name_in_both_layouts_fails(drv4_gds, tmp_path, out_dir):
    library = gdstk.read_gds(str(drv4_gds))
    clash = gdstk.Cell("sg13g2_Filler200")
    clash.add(gdstk.rectangle((0.0, 0.0), (1.0, 1.0)))
    library.add(clash)
    gds = tmp_path / "clash.gds"
    library.write_gds(str(gds))
    expect_layout_failure(out_dir, "ugs_drv4", "--gds", str(gds), "--kit-gds", KIT_GDS,
                          words=["cell names in both layouts: sg13g2_Filler200"])


# schematic

def test_committed_schematic_equals_rebuilt(built):
    assert built["schematic"].read_text() == (ROOT / "cells" / f"seg_{built['cell']}.cdl").read_text()


def test_schematic_says_it_is_generated(built):
    assert built["schematic"].read_text().splitlines()[0].startswith("* generated by cells/seg.py ")


def test_schematic_places_the_row_order(built):
    lines = [line.split() for line in built["schematic"].read_text().splitlines() if line.startswith("X")]
    assert [(words[0], words[-1]) for words in lines] == \
        [(f"X{position}", name) for position, (name, _) in enumerate(row(built["cell"]))]


def test_schematic_wires_the_ring_through_every_part(built):
    for line in built["schematic"].read_text().splitlines():
        if line.startswith("X"):
            assert set(RING) <= set(line.split()[1:-1]), line


def test_schematic_unknown_cell_fails(out_dir):
    expect_schematic_failure(out_dir, "ugs_nocell", "--schematic", str(ROOT / "cells" / "ugs_drv4.cdl"),
                             "--kit-cdl", KIT_CDL, words=["no subcircuit ugs_nocell"])


def test_schematic_missing_cell_file_fails(out_dir):
    expect_schematic_failure(out_dir, "ugs_nocell", "--kit-cdl", KIT_CDL, words=["ugs_nocell.cdl: no such schematic"])


def test_schematic_missing_kit_file_fails(tmp_path, out_dir):
    expect_schematic_failure(out_dir, "ugs_drv4", "--kit-cdl", str(tmp_path / "absent.cdl"),
                             words=["absent.cdl: no such kit schematic"])


def test_schematic_subcircuit_in_both_fails(tmp_path, out_dir):
    own = tmp_path / "clash.cdl"
    own.write_text((ROOT / "cells" / "ugs_drv4.cdl").read_text()
                   + ".SUBCKT sg13g2_Filler200 iovdd iovss vdd vss\n.ENDS\n")
    expect_schematic_failure(out_dir, "ugs_drv4", "--schematic", str(own), "--kit-cdl", KIT_CDL,
                             words=["subcircuits in both schematics: sg13g2_Filler200"])


def test_schematic_port_twice_fails(tmp_path, out_dir):
    own = tmp_path / "twice.cdl"
    own.write_text(".SUBCKT ugs_twice t1 t1 iovdd iovss vdd vss\n.ENDS\n")
    expect_schematic_failure(out_dir, "ugs_twice", "--schematic", str(own), "--kit-cdl", KIT_CDL,
                             words=["net t1_2 names two ports of the row"])


def test_schematic_without_a_name_fails(tmp_path, out_dir):
    own = tmp_path / "garbled.cdl"
    own.write_text(".SUBCKT\n.ENDS\n")
    expect_schematic_failure(out_dir, "ugs_drv4", "--schematic", str(own), "--kit-cdl", KIT_CDL,
                             words=["garbled.cdl: .SUBCKT line with no name"])


def test_schematic_defined_twice_fails(tmp_path, out_dir):
    own = tmp_path / "twice.cdl"
    text = (ROOT / "cells" / "ugs_tank.cdl").read_text()
    own.write_text(text + text)
    expect_schematic_failure(out_dir, "ugs_tank", "--schematic", str(own), "--kit-cdl", KIT_CDL,
                             words=["subcircuit ugs_tank defined twice"])


# sign-off entries

@pytest.mark.parametrize("cell", CELLS)
def test_config_lists_the_row(cell):
    config = load_config(CONFIG)
    entries = [entry for entry in config["cell"] if entry["name"] == f"seg_{cell}"]
    assert len(entries) == 1
    entry = entries[0]
    assert entry["ports"].split() == schematic_ports(ROOT / "cells" / f"seg_{cell}.cdl")
    assert entry["layout"] == f"build/seg/seg_{cell}.gds"
    assert entry["lef"] == "" and entry["row"] is False
    assert entry["bench"] == BENCHES[cell]
    assert {"committed": f"cells/seg_{cell}.cdl", "built": f"build/cells/seg_{cell}.cdl"} in config["rebuilt"]


# DC benches on stand-ins

def run_dc(bench, stand_in, folder, **parameters):
    return run_bench(bench, stand_in, folder, analysis="DC", **parameters)


def stand_in(cell):
    return CASES / f"seg_{cell.removeprefix('ugs_')}_ideal.sp"


def subcircuit_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    header = re.search(rf"(?im)^\.subckt {name} (.*)$", text)
    assert header, f"{path} has no .subckt {name}"
    return header[1].split()


def deck_nodes(bench, name):
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / f"{bench}.sp").read_text())
    line = re.search(r"(?m)^Xdut (.*)$", text)[1].split()
    assert line[-1] == name
    return line[:-1]


@pytest.mark.parametrize("cell", CELLS)
def test_stand_in_has_the_row_ports(cell):
    assert subcircuit_ports(stand_in(cell), f"seg_{cell}") == schematic_ports(ROOT / "cells" / f"seg_{cell}.cdl")


@pytest.mark.parametrize("cell", CELLS)
def test_deck_wires_every_port(cell):
    ports = schematic_ports(ROOT / "cells" / f"seg_{cell}.cdl")
    nodes = deck_nodes(BENCHES[cell], f"seg_{cell}")
    assert len(nodes) == len(ports)
    for port, node in zip(ports, nodes):
        name = port.rpartition("_")[0]
        if port in RING or name == "pad":
            assert node == port
        elif name in ("t1", "t2", "t3"):
            assert node == name
        elif name == "c2p":
            assert node in ("c2p_a", "c2p_b")
        else:
            assert node in ("select_low", "select_high", "iovss")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_ideal_row_reads_clean(tmp_path, cell, corner):
    figures, run = run_dc(BENCHES[cell], stand_in(cell), tmp_path, **supplies(corner))
    assert run.returncode == 0, run.stderr
    assert 0 <= figures["ring_ua"] < 1e-6
    assert 0 <= figures["level_na"] < 1e-3
    assert figures["kit_pad_mv"] == pytest.approx(0, abs=1e-6)
    if cell == "ugs_drv4":
        assert figures["drv4_pad_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_ring_hand_calculation(tmp_path, cell, corner):
    figures, _ = run_dc(BENCHES[cell], stand_in(cell), tmp_path, ring_leak="3.3Meg", **supplies(corner))
    assert figures["ring_ua"] == pytest.approx(supplies(corner)["vddio"] / 3.3, rel=1e-3)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_ring_just_past_the_limit(tmp_path, cell, share):
    bound = limit(f"{BENCHES[cell]}.ring_ua", "max")
    vddio = supplies("ss")["vddio"]
    figures, _ = run_dc(BENCHES[cell], stand_in(cell), tmp_path, ring_leak=number(vddio / (bound * share * 1e-6)),
                        **supplies("ss"))
    assert figures["ring_ua"] == pytest.approx(bound * share, rel=1e-3)
    assert (figures["ring_ua"] <= bound) == (share < 1)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("iovdd_ua, vdd_ua", [(0.5, 0.8), (0.8, 0.5)])
def test_ring_larger_supply_is_picked(tmp_path, cell, iovdd_ua, vdd_ua):
    supply = supplies("tt")
    figures, _ = run_dc(BENCHES[cell], stand_in(cell), tmp_path, ring_leak=number(supply["vddio"] / (iovdd_ua * 1e-6)),
                        vdd_leak=number(supply["vdd"] / (vdd_ua * 1e-6)), **supply)
    assert figures["ring_ua"] == pytest.approx(max(iovdd_ua, vdd_ua), rel=1e-3)


# level 1 leaks to iovss from vddio/4, level 2 to iovdd from vddio/2 and level 3 to iovss from 3 vddio/4
LEVEL_DROP = {1: 0.25, 2: 0.5, 3: 0.75}


def level_leak(level, current, vddio):
    return number(LEVEL_DROP[level] * vddio / current)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("level", [1, 2, 3])
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_level_just_past_the_limit(tmp_path, cell, level, share):
    bound = limit(f"{BENCHES[cell]}.level_na", "max")
    vddio = supplies("tt")["vddio"]
    leak = {f"level_leak{level}": level_leak(level, bound * share * 1e-9, vddio)}
    figures, _ = run_dc(BENCHES[cell], stand_in(cell), tmp_path, **leak, **supplies("tt"))
    assert figures["level_na"] == pytest.approx(bound * share, rel=1e-3)
    assert (figures["level_na"] <= bound) == (share < 1)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("first_na, third_na", [(0.4, 0.7), (0.7, 0.4)])
def test_level_largest_is_picked(tmp_path, cell, first_na, third_na):
    vddio = supplies("ss")["vddio"]
    figures, _ = run_dc(BENCHES[cell], stand_in(cell), tmp_path, level_leak1=level_leak(1, first_na * 1e-9, vddio),
                        level_leak3=level_leak(3, third_na * 1e-9, vddio), **supplies("ss"))
    assert figures["level_na"] == pytest.approx(max(first_na, third_na), rel=1e-3)


def pad_offsets(pads, kind, offsets):
    return {f"{kind}{pad}": number(offset) for pad, offset in zip(pads, offsets)}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("pad", KIT_PADS)
@pytest.mark.parametrize("kind", ["low", "high"])
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_kit_pad_just_past_the_limit(tmp_path, cell, pad, kind, share):
    bound = limit(f"{BENCHES[cell]}.kit_pad_mv", "max")
    sign = 1 if kind == "low" else -1
    figures, _ = run_dc(BENCHES[cell], stand_in(cell), tmp_path, **{f"{kind}{pad}": number(sign * bound * share * 1e-3)},
                        **supplies("tt"))
    assert figures["kit_pad_mv"] == pytest.approx(bound * share, rel=1e-4)
    assert (figures["kit_pad_mv"] <= bound) == (share < 1)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("offsets", [(4e-3, 9e-3), (9e-3, 4e-3)])
def test_kit_pad_largest_is_picked(tmp_path, cell, offsets):
    figures, _ = run_dc(BENCHES[cell], stand_in(cell), tmp_path, low0=number(offsets[0]),
                        high10=number(-offsets[1]), **supplies("tt"))
    assert figures["kit_pad_mv"] == pytest.approx(1e3 * max(offsets), rel=1e-4)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_pads_that_never_move(tmp_path, cell, corner):
    figures, run = run_dc(BENCHES[cell], stand_in(cell), tmp_path, stuck=1, **supplies(corner))
    assert run.returncode == 0, run.stderr
    assert figures["kit_pad_mv"] == pytest.approx(1e3 * supplies(corner)["vddio"], rel=1e-4)


@pytest.mark.parametrize("pad", DRV4_PADS)
@pytest.mark.parametrize("kind", ["low", "high"])
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_drv4_pad_just_past_the_limit(tmp_path, pad, kind, share):
    bound = limit("seg_drv4.drv4_pad_mv", "max")
    sign = 1 if kind == "low" else -1
    figures, _ = run_dc("seg_drv4", stand_in("ugs_drv4"), tmp_path,
                        **{f"{kind}{pad}": number(sign * bound * share * 1e-3)}, **supplies("ss"))
    assert figures["drv4_pad_mv"] == pytest.approx(bound * share, rel=1e-4)
    assert (figures["drv4_pad_mv"] <= bound) == (share < 1)
    assert figures["kit_pad_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("offsets", [(3e-3, 6e-3), (6e-3, 3e-3)])
def test_drv4_pad_largest_is_picked(tmp_path, offsets):
    figures, _ = run_dc("seg_drv4", stand_in("ugs_drv4"), tmp_path, high2=number(-offsets[0]),
                        low9=number(offsets[1]), **supplies("tt"))
    assert figures["drv4_pad_mv"] == pytest.approx(1e3 * max(offsets), rel=1e-4)


@pytest.mark.parametrize("cell", CELLS)
def test_port_missing_fails_the_run(tmp_path, cell):
    text = stand_in(cell).read_text()
    header = re.search(r"(?m)^\+ .* vdd vss$", text)
    missing = tmp_path / "port_missing.sp"
    missing.write_text(text[:header.end() - len(" vss")] + text[header.end():])
    figures, run = run_dc(BENCHES[cell], missing, tmp_path / "run")
    assert run.returncode != 0
    assert f'Too many parameters for subcircuit type "seg_{cell}"' in run.stdout + run.stderr
    assert not figures
