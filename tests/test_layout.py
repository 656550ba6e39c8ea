import re
from pathlib import Path

import gdstk
import numpy as np
import pytest

from layout.devices import Box, Canvas, LayoutError, contacts, cut_array, cut_positions, via
from layout.ugs_drv4 import Router
from support import build_layout, expect_failure as support_failure, run_module, sizes_with

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "tech" / "rules.toml"
PADRING = ROOT / "tech" / "padring.toml"
SIZES = ROOT / "cells" / "ugs_drv4.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_layout("layout.ugs_drv4", tmp_path_factory.mktemp("build"), "ugs_drv4.gds")


@pytest.fixture(scope="module")
def library(built):
    return gdstk.read_gds(str(built))


@pytest.fixture(scope="module")
def cell(library):
    return library.top_level()[0]


@pytest.fixture(scope="module")
def rectangles(cell):
    return rectangles_nm(cell)


@pytest.fixture
def canvas(tech):
    return Canvas(tech, "scratch")


def nm(value):
    return int(round(value * 1000))


def boxes_nm(cell, layer):
    """Bounding boxes in nm of the shapes on one (layer, datatype), one row each."""
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return np.array([[nm(x0), nm(y0), nm(x1), nm(y1)] for (x0, y0), (x1, y1) in found], dtype=np.int64)


def rectangles_nm(cell):
    """The rectangles of every (layer, datatype) as sets of (x0, y0, x1, y1) in nm."""
    found = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) == 4 and abs(polygon.area() - (x1 - x0) * (y1 - y0)) < 1e-6:
            found.setdefault((polygon.layer, polygon.datatype), set()).add((nm(x0), nm(y0), nm(x1), nm(y1)))
    return found


def nearest_squared_gaps(boxes, window=1000, chunk=256):
    """Each box's squared distance in nm to its nearest neighbour, corner to corner where diagonal.

    Only neighbours less than window nm away in x are looked at, so larger gaps are not exact.
    """
    boxes = boxes[np.argsort(boxes[:, 0], kind="stable")]
    span = window + int((boxes[:, 2] - boxes[:, 0]).max())
    nearest = np.empty(len(boxes), dtype=np.int64)
    for start in range(0, len(boxes), chunk):
        part = boxes[start:start + chunk]
        low = np.searchsorted(boxes[:, 0], part[0, 0] - span)
        high = np.searchsorted(boxes[:, 0], part[-1, 0] + span, side="right")
        near = boxes[low:high]
        dx = np.maximum(0, np.maximum(near[None, :, 0] - part[:, None, 2], part[:, None, 0] - near[None, :, 2]))
        dy = np.maximum(0, np.maximum(near[None, :, 1] - part[:, None, 3], part[:, None, 1] - near[None, :, 3]))
        gaps = dx * dx + dy * dy
        rows = np.arange(len(part))
        gaps[rows, start - low + rows] = np.iinfo(np.int64).max
        nearest[start:start + len(part)] = gaps.min(axis=1)
    return nearest


# the built cell

def expect_failure(out_dir, *args, words=()):
    return support_failure("layout.ugs_drv4", "ugs_drv4", out_dir / "ugs_drv4.gds", *args, words=words)


def test_single_top_cell(library):
    assert [cell.name for cell in library.top_level()] == ["ugs_drv4"]


def test_boundary_is_the_pad_slot(cell, tech, slot):
    boundary = boxes_nm(cell, tech.layer("prBoundary.boundary"))
    assert boundary.tolist() == [[0, 0, 80000, 180000]]
    assert (slot["width"], slot["height"]) == (80.0, 180.0)


def test_every_ring_band_spans_the_width(rectangles, tech, slot):
    width = nm(slot["width"])
    for band in slot["band"]:
        y0, y1 = band["y"]
        drawn = rectangles.get(tech.layer(f"{band['layer']}.drawing"), set())
        assert (0, nm(y0), width, nm(y1)) in drawn, f"{band['net']} band on {band['layer']} at {band['y']}"


def test_full_width_shapes_are_template_bands(rectangles, tech, slot):
    width = nm(slot["width"])
    for layer in sorted({band["layer"] for band in slot["band"]}):
        wanted = {(0, nm(band["y"][0]), width, nm(band["y"][1])) for band in slot["band"] if band["layer"] == layer}
        drawn = rectangles.get(tech.layer(f"{layer}.drawing"), set())
        spanning = {box for box in drawn if box[0] == 0 and box[2] == width}
        assert spanning == wanted, layer


def test_contacts_keep_least_spacing(cell, tech):
    cuts = boxes_nm(cell, tech.layer("Cont.drawing"))
    size = nm(tech.rule("Cnt_a"))
    assert len(cuts) > 100
    assert set((cuts[:, 2] - cuts[:, 0]).tolist()) == {size}
    assert set((cuts[:, 3] - cuts[:, 1]).tolist()) == {size}

    # the design draws at the least spacing, and the planted spacing fault relies on that
    least = nm(tech.rule("Cnt_b")) ** 2
    nearest = nearest_squared_gaps(cuts)
    assert int((nearest < least).sum()) == 0
    assert int((nearest == least).sum()) > 0


# cut arrays

def test_cut_positions_fill_exact_room(tech):
    size, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    room = 3 * size + 2 * space
    assert len(cut_positions(0.0, room, size, space)) == 3
    assert len(cut_positions(0.0, room - 0.001, size, space)) == 2


def test_cut_positions_are_centred_at_least_spacing(tech):
    size, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    positions = cut_positions(1.0, 2.0, size, space)
    assert len(positions) == 3
    assert positions[1] - positions[0] == pytest.approx(size + space)
    assert positions[0] - 1.0 == pytest.approx(2.0 - (positions[-1] + size))


def test_cut_positions_without_room(tech):
    size, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    assert cut_positions(0.0, size - 0.001, size, space) == []


def test_cut_array_at_least_spacing(canvas, tech):
    size, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    count = cut_array(canvas, "Cont", Box(0.0, 0.0, 3 * size + 2 * space, 2 * size + space), size, space)
    assert count == 6
    cuts = sorted((nm(box.x0), nm(box.y0)) for name, box in canvas.drawn if name == "Cont")
    assert sorted({x for x, _ in cuts}) == [0, nm(size + space), 2 * nm(size + space)]
    assert sorted({y for _, y in cuts}) == [0, nm(size + space)]


def test_cut_array_one_nm_short(canvas, tech):
    size, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    count = cut_array(canvas, "Cont", Box(0.0, 0.0, 3 * size + 2 * space - 0.001, size), size, space)
    assert count == 2


def test_cut_array_without_room_fails(canvas, tech):
    size, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    with pytest.raises(LayoutError, match="no room"):
        cut_array(canvas, "Cont", Box(0.0, 0.0, size - 0.005, size), size, space)


def test_cut_positions_at_exact_room_for_vias(tech):
    # two Via1 cuts fit in exactly 0.6 um, where (0.6 - 0.19) // 0.41 alone floors to 0
    size, space = tech.rule("V1_a"), tech.rule("V1_b")
    assert (size, space) == (0.19, 0.22)
    assert len(cut_positions(0.0, 0.6, size, space)) == 2
    assert len(cut_positions(0.0, 0.599, size, space)) == 1


# large cut arrays

ARRAY_RULES = {
    "Cont": ("Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr"),
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr"),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
}
ENCLOSURE = {"Cont": (), "Via1": ("V1_c1", "Vn_c1"), "Via2": ("Vn_c1",), "Via3": ("Vn_c1",), "Via4": ("Vn_c1",)}


def array_rules(tech, layer):
    size, space, space_array, count = (tech.rule(name) for name in ARRAY_RULES[layer])
    return size, space, space_array, int(count)


def room(size, space, cuts):
    return cuts * size + (cuts - 1) * space


def drawn_grid(canvas, layer):
    """The distinct x and y of the drawn cuts, in nm."""
    cuts = [box for name, box in canvas.drawn if name == layer]
    return sorted({nm(box.x0) for box in cuts}), sorted({nm(box.y0) for box in cuts})


def pitches(positions):
    return {b - a for a, b in zip(positions, positions[1:])}


@pytest.mark.parametrize("layer", ["Cont", "Via1", "Via2"])
@pytest.mark.parametrize("columns, rows, wide", [
    (-1, -1, False), (0, 0, False), (1, 1, True), (1, 0, False), (0, 1, False),
], ids=["one under", "at the count", "one over", "one over in x", "one over in y"])
def test_cut_array_spacing_at_the_count(canvas, tech, layer, columns, rows, wide):
    size, space, space_array, count = array_rules(tech, layer)
    box = Box(0.0, 0.0, room(size, space, count + columns), room(size, space, count + rows))
    cut_array(canvas, layer, box, size, space, space_array, count)
    xs, ys = drawn_grid(canvas, layer)
    pitch = nm(size + (space_array if wide else space))
    assert pitches(xs) == {pitch} and pitches(ys) == {pitch}
    if not wide:
        assert (len(xs), len(ys)) == (count + columns, count + rows)


@pytest.mark.parametrize("layer", sorted(ARRAY_RULES))
@pytest.mark.parametrize("over", [0, 1], ids=["at the count", "one over"])
def test_contacts_and_vias_take_their_array_rule(canvas, tech, layer, over):
    size, space, space_array, count = array_rules(tech, layer)
    enclosure = max((tech.rule(name) for name in ENCLOSURE[layer]), default=0.0)
    side = room(size, space, count + over) + 2 * enclosure
    box = Box(0.0, 0.0, side, side)
    if layer == "Cont":
        contacts(canvas, box)
    else:
        via(canvas, box, layer)
    xs, ys = drawn_grid(canvas, layer)
    pitch = nm(size + (space_array if over else space))
    assert pitches(xs) == {pitch} and pitches(ys) == {pitch}


# channel router

def router_with(canvas, pins, trunks=()):
    router = Router(canvas)
    for net, x, side in pins:
        router.add_pin(net, x, side)
    for net, x, side in trunks:
        router.add_trunk(net, x, side)
    return router


def clearance(canvas):
    return Router(canvas).stub_width + canvas.rule("Mn_b")


def test_conflict_just_inside_clearance(canvas):
    x = round(10.0 + clearance(canvas) - canvas.grid, 3)
    router = router_with(canvas, [("a", 10.0, "below"), ("b", x, "above")])
    assert router.conflicts() == {("a", "b")}


def test_no_conflict_just_outside_clearance(canvas):
    x = round(10.0 + clearance(canvas) + canvas.grid, 3)
    router = router_with(canvas, [("a", 10.0, "below"), ("b", x, "above")])
    assert router.conflicts() == set()


@pytest.mark.parametrize("start", [1.0, 10.0])
def test_no_conflict_at_exact_clearance(canvas, start):
    # stubs 0.41 um apart leave exactly Mn_b, wherever they sit
    x = round(start + clearance(canvas), 3)
    router = router_with(canvas, [("a", start, "below"), ("b", x, "above")])
    assert router.conflicts() == set()


def test_one_net_from_both_sides_is_a_cycle(canvas):
    router = router_with(canvas, [("a", 10.0, "below"), ("a", 10.2, "above"), ("a", 14.0, "below")])
    assert router.conflicts() == {("a", "a")}
    assert router.has_cycle()


def test_one_net_from_both_sides_at_one_x_is_no_conflict(canvas):
    router = router_with(canvas, [("a", 10.0, "below"), ("a", 10.0, "above")])
    assert router.conflicts() == set()
    assert not router.has_cycle()


def test_no_conflict_from_one_side(canvas):
    router = router_with(canvas, [("a", 10.0, "below"), ("b", 10.1, "below"), ("c", 20.0, "above"), ("d", 20.1, "above")])
    assert router.conflicts() == set()


def test_trunks_take_part_in_conflicts(canvas):
    router = router_with(canvas, [("a", 10.0, "below"), ("a", 14.0, "below"), ("g", 12.0, "below")],
                         trunks=[("g", 10.1, "above")])
    assert router.conflicts() == {("a", "g")}


ONE_WAY = [("a", 10.0, "below"), ("b", 10.1, "above"), ("a", 20.0, "below"), ("b", 25.0, "below")]
TWO_WAY = [("a", 10.0, "below"), ("b", 10.1, "above"), ("b", 20.0, "below"), ("a", 20.1, "above")]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_one_way_constraint_has_no_cycle(canvas, order):
    router = router_with(canvas, ONE_WAY[::order])
    assert router.conflicts() == {("a", "b")}
    assert not router.has_cycle()


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_two_way_constraint_is_a_cycle(canvas, order):
    router = router_with(canvas, TWO_WAY[::order])
    assert router.conflicts() == {("a", "b"), ("b", "a")}
    assert router.has_cycle()


def test_cycle_fails_assign(canvas):
    with pytest.raises(LayoutError, match="cycle"):
        router_with(canvas, TWO_WAY).assign()


@pytest.mark.parametrize("lower, upper", [("a", "b"), ("b", "a")])
def test_assign_puts_the_lower_net_lower(canvas, lower, upper):
    # the upper net starts further left, so the plain left-edge order would put it first
    router = router_with(canvas, [(upper, 10.0, "above"), (upper, 12.0, "above"),
                                  (lower, 10.2, "below"), (lower, 20.0, "below")])
    assert router.conflicts() == {(lower, upper)}
    height = router.assign()
    assert router.track_of[lower] < router.track_of[upper]
    assert height == pytest.approx(router.count * router.pitch)


@pytest.mark.parametrize("gap, shared", [(-1, False), (0, True), (1, True)],
                         ids=["just under the spacing", "at the spacing", "just over the spacing"])
def test_assign_shares_a_track_from_the_spacing(canvas, gap, shared):
    half = Router(canvas).half
    x = round(12.0 + 2 * half + canvas.rule("M1_b") + gap * canvas.grid, 3)
    router = router_with(canvas, [("a", 10.0, "below"), ("a", 12.0, "below"), ("b", x, "below"), ("b", x + 2.0, "below")])
    router.assign()
    assert (router.track_of["a"] == router.track_of["b"]) == shared
    assert router.count == (1 if shared else 2)


def test_assign_shares_a_track_without_overlap(canvas):
    router = router_with(canvas, [("a", 10.0, "below"), ("a", 12.0, "below"), ("b", 14.0, "below"), ("b", 16.0, "below")])
    router.assign()
    assert router.track_of == {"a": 0, "b": 0}
    assert router.count == 1


def test_net_with_one_pin_fails(canvas):
    router = router_with(canvas, [("a", 10.0, "below"), ("a", 12.0, "below"), ("lonely", 14.0, "above")])
    with pytest.raises(LayoutError, match="lonely has one pin only"):
        router.assign()


def test_trunk_without_pin_fails(canvas):
    router = router_with(canvas, [("a", 10.0, "below"), ("a", 12.0, "below")], trunks=[("g0", 2.3, "below")])
    with pytest.raises(LayoutError, match="trunk g0 has no pin"):
        router.assign()


# bad inputs

def changed_copy(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


def without_rule(tmp_path, rule):
    text, count = re.subn(rf"^{rule} = .*\n", "", RULES.read_text(), flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def test_missing_rules_file_fails(tmp_path, out_dir):
    expect_failure(out_dir, "--rules", str(tmp_path / "absent.toml"), words=["absent.toml"])


def test_garbled_rules_fails(tmp_path, out_dir):
    rules = changed_copy(tmp_path, RULES, "[rules]\n", "[rules\n")
    expect_failure(out_dir, "--rules", str(rules), words=["garbled rules table"])


def test_rules_without_a_rule_fail(tmp_path, out_dir):
    expect_failure(out_dir, "--rules", str(without_rule(tmp_path, "Cnt_b")), words=["no rule 'Cnt_b'"])


def test_garbled_padring_fails(tmp_path, out_dir):
    padring = changed_copy(tmp_path, PADRING, "[[band]]\n", "[[band]\n")
    expect_failure(out_dir, "--padring", str(padring), words=["garbled pad ring table"])


def test_odd_finger_count_fails(tmp_path, out_dir):
    sizes = sizes_with(tmp_path, "switch.0", "w = 16.0\n", "w = 12.0\n")
    expect_failure(out_dir, "--sizes", str(sizes), words=["switch 0", "no even number", "4.0 um fingers"])


def test_width_of_part_of_a_finger_fails(tmp_path, out_dir):
    sizes = sizes_with(tmp_path, "switch.0", "w = 16.0\n", "w = 18.0\n")
    expect_failure(out_dir, "--sizes", str(sizes), words=["switch 0", "w = 18.0", "no even number", "4.0 um fingers"])


def test_widest_driver_row_that_fits(tmp_path, out_dir):
    sizes = sizes_with(tmp_path, "driver.2", "fingers = 4}", "fingers = 34}")
    result = run_module("layout.ugs_drv4", "--sizes", str(sizes), "--out", str(out_dir / "ugs_drv4.gds"))
    assert result.returncode == 0, result.stderr


def test_driver_row_overflow_fails(tmp_path, out_dir):
    sizes = sizes_with(tmp_path, "driver.2", "fingers = 4}", "fingers = 35}")
    expect_failure(out_dir, "--sizes", str(sizes), words=["a driver row needs 68.08 um", "more than the 67.51 um free"])


def test_unknown_size_parameter_fails(tmp_path, out_dir):
    sizes = sizes_with(tmp_path, "switch.0", "[switch.0]\n", "[switch.0]\nwide = 3\n")
    expect_failure(out_dir, "--sizes", str(sizes), words=["switch.0", "unknown parameter wide"])


def draws_or_fails(out_dir, sizes, words):
    """The layout of sizes is drawn when words is None, and otherwise refused with a message holding them."""
    if words is None:
        result = run_module("layout.ugs_drv4", "--sizes", str(sizes), "--out", str(out_dir / "ugs_drv4.gds"))
        assert result.returncode == 0, result.stderr
    else:
        expect_failure(out_dir, "--sizes", str(sizes), words=words)


@pytest.mark.parametrize("fingers, words", [(20, None), (22, ["the NMOS switches reach x = 46.95 um",
                                                               "into the pad diodes' ring at 47.00 um"])])
def test_nmos_switches_stop_short_of_the_pad_diodes(tmp_path, out_dir, fingers, words):
    sizes = sizes_with(tmp_path, "switch.2", "w = 120.0\n", f"w = {fingers * 6.0}\n")
    draws_or_fails(out_dir, sizes, words)


@pytest.mark.parametrize("fingers, words", [(20, None), (22, ["the PMOS switches reach x = 80.20 um",
                                                               "beyond the slot's 80 um"])])
def test_pmos_switches_stay_in_the_slot(tmp_path, out_dir, fingers, words):
    sizes = sizes_with(tmp_path, "switch.3", "w = 90.0\n", f"w = {fingers * 7.5}\n")
    draws_or_fails(out_dir, sizes, words)


@pytest.mark.parametrize("finger, words", [(12.4, None), (12.5, ["the switches reach y = 25.73 um",
                                                                 "into the gate runs at 26 um"])])
def test_nmos_switches_stay_below_the_gate_runs(tmp_path, out_dir, finger, words):
    sizes = sizes_with(tmp_path, "switch.2", "w = 120.0\nl = 0.45\nfinger = 6.0\n",
                       f"w = {12 * finger:g}\nl = 0.45\nfinger = {finger}\n")
    draws_or_fails(out_dir, sizes, words)


# placements of the driver rows

def first_row_gates(placement, tech, slot):
    from cells import ugs_drv4 as schematic
    from layout import ugs_drv4 as generator
    from layout.devices import Canvas
    drv = schematic.load(SIZES)
    rows = generator.row_geometry(Canvas(tech, "rows"), max(gate.n_width for gate in drv.gates),
                                  max(gate.p_width for gate in drv.gates))
    measured = [(gate, *generator.measure(tech, gate, rows, drv.length)) for gate in drv.gates]
    return [gate.name for gate, _, _ in generator.split_rows(measured, 0.6, placement)[0]]


def test_cell_rows_are_by_kind_in_schematic_order(tech, slot):
    names = first_row_gates("kinds", tech, slot)
    assert names[:7] == ["sense0", "sense1", "sense2", "sense3", "relay3", "sense4", "relay4"]


@pytest.mark.parametrize("placement, start", [
    ("interlock_first", ["sense0", "sense1"]), ("drivers", ["arbiter0", "intent0", "go0", "taper0_1"]),
    ("tapers_first", ["taper0_1", "taper0_2"]),
])
def test_each_trial_placement_starts_where_it_says(placement, start, tech, slot):
    names = first_row_gates(placement, tech, slot)
    assert names[:len(start)] == start
    assert names != first_row_gates("kinds", tech, slot)


def test_interlock_first_keeps_the_latch_in_the_second_row(tech, slot):
    names = first_row_gates("interlock_first", tech, slot)
    assert not any(name.startswith(("arbiter", "intent")) for name in names)
    assert all(name.startswith(("sense", "relay", "go", "taper")) for name in names)


def test_unknown_placement_fails(tmp_path):
    expect_failure(tmp_path, "--placement", "spiral", words=["no placement 'spiral', only kinds, interlock_first"])
