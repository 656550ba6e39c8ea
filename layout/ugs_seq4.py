import argparse
import re
import sys
from pathlib import Path

from cells import ugs_seq4 as schematic
from cells.netlist import NetlistError
from layout import shifter
from layout.shifter import via1
from layout.devices import Box, Canvas, LayoutError, gate_cell, min_via_box, pad_box, via_stack, write_gds
from layout.padslot import draw_slot, load_templates
from layout.ugs_drv4 import Router, band_ranges, draw_row, halves, measure, pack_row, row_geometry, shifted
from tech.kitfiles import KitError

ROOT = Path(__file__).resolve().parent.parent
SITES = 36
# The row pairs from the bottom up, each named by the groups of gates it holds: a level's gates, or the
# selects. The selects' pair is on top, so that the select outputs and the shifted input leave it upwards,
# and the stage nets of both level pairs meet it.
PAIRS = (("3", "4"), ("1", "2"), ("select",))
SELECT_GATES = ("up", "down", "pick", "pick_b", "select")
GAP = 0.6
# The supply straps keep this far from the side edges, and wells and oxide further, so that the cell can abut
# kit cells, whose fillers carry Metal1 ties and wells out to their own edges.
STRAP_INSET = 1.2
WELL_INSET = 2.3
TOP = "top"


class Pair:
    def __init__(self, index, items):
        self.index = index
        self.items = items
        self.router = None
        self.rows = []
        self.channel = 0.0
        self.height = None
        self.bottom = None
        self.base = None
        self.flip = None
        self.rails = {}

    def nets(self):
        return {net for _, _, pins in self.items for net in pins}


def group_of(gate):
    if re.sub(r"\d+$", "", gate.name) in SELECT_GATES:
        return "select"
    digit = re.search(r"\d", gate.name)
    if digit is None:
        raise LayoutError(f"gate {gate.name} belongs to no row pair")
    return digit.group(0)


def split_pairs(measured):
    found = []
    for index, groups in enumerate(PAIRS):
        items = [item for item in measured if group_of(item[0]) in groups]
        items.sort(key=lambda item: groups.index(group_of(item[0])))
        found.append(Pair(index, items))
    placed = sum(len(pair.items) for pair in found)
    if placed != len(measured):
        raise LayoutError(f"{len(measured) - placed} gates belong to no row pair")
    return found


def spans(pairs, leaving):
    """Each net that leaves its pair, with the lowest and highest pair it meets (TOP for one that leaves the
    rows upwards)."""
    where = {}
    for pair in pairs:
        for net in pair.nets():
            where.setdefault(net, set()).add(pair.index)
    found = {}
    for net, indices in where.items():
        if net in leaving:
            found[net] = (min(indices), TOP)
        elif len(indices) > 1:
            found[net] = (min(indices), max(indices))
    missing = sorted(set(leaving) - set(where))
    if missing:
        raise LayoutError(f"no gate has a pin on {', '.join(missing)}")
    return found


def pack_columns(found):
    """Columns for the nets between pairs. A column is shared by nets one above the other, which may meet in one
    channel, where the router puts the lower net's track under the upper's."""
    def rank(end):
        return float("inf") if end == TOP else end

    columns = []
    for net, (low, high) in sorted(found.items(), key=lambda item: (item[1][0], rank(item[1][1]), item[0])):
        for column in columns:
            if rank(found[column[-1]][1]) <= low:
                column.append(net)
                break
        else:
            columns.append([net])
    return columns


def side_in(found, net, index):
    low, _ = found[net]
    return "above" if index == low else "below"


def place_pair(pair, found, column_x, x_start, x_stop, canvas):
    router = Router(canvas)
    nets = pair.nets()
    for net in nets:
        if net in found:
            router.add_trunk(net, column_x[net], side_in(found, net, pair.index))
    first, second = halves(pair.items, GAP)
    for items, side in ((first, "below"), (second, "above")):
        row, cursor = pack_row(router, items, side, x_start, GAP)
        end = cursor - GAP
        if end > x_stop:
            raise LayoutError(f"a gate row needs {end - x_start:.2f} um, more than the {x_stop - x_start:.2f} um free")
        pair.rows.append(row)
    pair.router = router


def pair_height(canvas, rows, channel):
    """The height of a pair from its lower p-tap rail to its upper one, and the router's bottom above the base."""
    rule = canvas.rule
    vdd_top = rows["vdd_rail"].y1 - rule("Cnt_c") + rule("M1_c1")
    bottom = canvas.snap_up(vdd_top + rule("M1_b") + 0.1)
    flip = canvas.snap_up(bottom + channel + rule("M1_b") + 0.1 + rows["vdd_rail"].y1)
    return flip, bottom


def least_channel(canvas, rows):
    """The channel below which the facing wells and oxide of a pair would stand closer than their spacing."""
    rule = canvas.rule
    flip, _ = pair_height(canvas, rows, 0.0)
    facing = flip - 2 * rows["nwell"][1]
    return canvas.snap_up(max(rule("NW_b"), rule("TGO_e")) - facing)


def draw_pair(canvas, pair, rows, length, x_start, x_end):
    pins = []
    rails = {}
    for row, flip in ((pair.rows[0], None), (pair.rows[1], pair.flip)):
        canvas.flip_about = flip
        geometry = rows if flip is not None else shifted(rows, pair.base)
        _, ptap, ntap = draw_row(canvas, [], geometry, length, x_start, x_end)
        for gate, x in row:
            layout = gate_cell(canvas, gate, x, geometry, gate.length or length)
            pins += [(net, canvas.place(box)) for net, box in layout.pins.items()]
        rails.setdefault("iovss", []).append(ptap)
        rails.setdefault("iovdd", []).append(ntap)
    canvas.flip_about = None
    pair.router.boxes = {}
    for net, box in pins:
        pair.router.boxes.setdefault(net, []).append(box)
    pair.router.bottom = pair.base + pair.bottom
    pair.rails = rails


def strap(canvas, slot, net, x, rails):
    """A Metal2 strap at x joining the rails' Metal1, extended to it sideways, to the net's Metal3 bands."""
    half = min_via_box(canvas, 0, 0).width / 2
    centres = [(y0 + y1) / 2 for layer, y0, y1 in band_ranges(slot, net) if layer == "Metal3"]
    ys = [rail.yc for rail in rails] + centres
    canvas.rect("Metal2", x - half, min(ys) - half, x + half, max(ys) + half)
    for rail in rails:
        if rail.x0 > x:
            canvas.rect("Metal1", x - half, rail.y0, rail.x0 + half, rail.y1)
        else:
            canvas.rect("Metal1", rail.x1 - half, rail.y0, x + half, rail.y1)
        via1(canvas, x, rail.yc)
    for y in centres:
        via_stack(canvas, pad_box(canvas, x, y, "Via2"), "Metal2", "Metal3")


def build(tech, slot, seq):
    canvas = Canvas(tech, "ugs_seq4")
    rule = canvas.rule
    width = SITES * slot["site_width"]
    height = slot["height"]
    draw_slot(canvas, slot, width=width)
    pitch = canvas.snap_up(rule("V1_a") + 2 * rule("Mn_c") + rule("Mn_b") + 0.1)
    half = Router(canvas).stub_width / 2
    end = Router(canvas).end
    via_half = min_via_box(canvas, 0, 0).width / 2

    # gates into pairs, nets between pairs into columns
    gates = seq.gates
    rows = row_geometry(canvas, max(gate.n_width for gate in gates), max(gate.p_width for gate in gates))
    measured = [(gate, *measure(tech, gate, rows, gate.length or seq.length)) for gate in gates]
    pairs = split_pairs(measured)
    leaving = schematic.SELECTS + ["shifted_b"]
    found = spans(pairs, leaving)
    columns = pack_columns(found)
    column_x = {}
    for index, nets in enumerate(columns):
        for net in nets:
            column_x[net] = canvas.snap(STRAP_INSET + (index + 1) * pitch)
    x_start = canvas.snap_up(STRAP_INSET + len(columns) * pitch + 1.0)
    x_end = canvas.snap(width - WELL_INSET - rule("NW_e1") - rule("TGO_a"))

    # rows and channels
    for pair in pairs:
        place_pair(pair, found, column_x, x_start, x_end, canvas)
        pair.channel = max(pair.router.assign(), least_channel(canvas, rows))
        pair.height, pair.bottom = pair_height(canvas, rows, pair.channel)

    # the pairs stack down from the shifter, sharing p-tap rails
    iovss_bands = [y0 for layer, y0, _ in band_ranges(slot, "iovss") if layer == "Metal3"]
    shift_base = max(iovss_bands) + 1.0
    top = shift_base
    for pair in reversed(pairs):
        pair.flip = top
        pair.base = canvas.snap(top - pair.height)
        top = pair.base
    lowest = pairs[0].base - rule("TGO_a")
    if lowest < WELL_INSET:
        raise LayoutError(f"the gate rows reach y = {lowest:.2f} um, below the cell's {WELL_INSET:g} um margin")
    for pair in pairs:
        draw_pair(canvas, pair, rows, seq.length, x_start, x_end)

    # level shifter above the rows
    vss_band = [(y0, y1) for layer, y0, y1 in band_ranges(slot, "vss") if layer == "Metal3"][0]
    vdd_band = [(y0, y1) for layer, y0, y1 in band_ranges(slot, "vdd") if layer == "Metal3"][0]
    supply_x = x_start + 0.5
    shift = shifter.draw(canvas, seq.shifter, supply_x + 0.5, shift_base, rows["vss_rail"].height, vss_band, vdd_band,
                         supply_x)
    if shift.outline.x1 > x_end + rule("NW_e1") + rule("TGO_a"):
        raise LayoutError("the level shifter does not fit beside the columns")

    # rails shared between neighbours are one strip of Metal1, out to the strap where both reach it
    for k in range(len(pairs) - 1):
        lower, upper = pairs[k].rails["iovss"][1], pairs[k + 1].rails["iovss"][0]
        canvas.rect("Metal1", STRAP_INSET - via_half, lower.yc, min(lower.x1, upper.x1), upper.yc)
    lower, upper = pairs[-1].rails["iovss"][1], shift.rails["iovss"]
    canvas.rect("Metal1", max(lower.x0, upper.x0), lower.yc, min(lower.x1, upper.x1), upper.yc)

    # channels
    for pair in pairs:
        for net in pair.router.trunks:
            pair.router.far[net] = pair.router.track_y(net)
        pair.router.draw()

    # columns between pairs, and up to the pins and the shifter
    jog = shift.pins["out_b"]
    jog_y = canvas.snap(jog.yc)
    for net, (low, high) in found.items():
        ys = [pair.router.track_y(net) for pair in pairs if net in pair.router.trunks]
        x = column_x[net]
        if high == TOP and net == "shifted_b":
            ys.append(jog_y)
            via1(canvas, x, jog_y)
            canvas.rect("Metal1", x - via_half, jog_y - via_half, jog.x1, jog_y + via_half)
        elif high == TOP:
            ys.append(height - end)
            pin = Box(x - half, height - 0.5, x + half, height)
            canvas.box("Metal2", pin)
            canvas.pin("Metal2", pin, net)
        canvas.rect("Metal2", x - half, min(ys) - end, x + half, max(ys) + end)

    # c2p from the core edge to the shifter's gates
    x = shift.columns["in"]
    canvas.rect("Metal2", x - half, shift.pins["in"].yc - end, x + half, height)
    pin = Box(x - half, height - 0.5, x + half, height)
    canvas.pin("Metal2", pin, "c2p")

    # supply straps along both side edges
    ptaps = [rail for pair in pairs for rail in pair.rails["iovss"]]
    ntaps = [rail for pair in pairs for rail in pair.rails["iovdd"]] + [shift.rails["iovdd"]]
    strap(canvas, slot, "iovss", STRAP_INSET, ptaps)
    strap(canvas, slot, "iovdd", width - STRAP_INSET, ntaps)
    return canvas


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw ugs_seq4")
    parser.add_argument("--rules", default=str(ROOT / "tech" / "rules.toml"))
    parser.add_argument("--padring", default=str(ROOT / "tech" / "padring.toml"))
    parser.add_argument("--sizes", default=str(schematic.SIZES))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ugs_seq4.gds"))
    arguments = parser.parse_args(argv)
    try:
        tech, slot = load_templates(arguments.rules, arguments.padring)
        seq = schematic.load(arguments.sizes)
        canvas = build(tech, slot, seq)
    except (LayoutError, NetlistError, KitError, KeyError, ValueError, OSError) as error:
        print(f"ugs_seq4: {error}", file=sys.stderr)
        return 1
    write_gds([canvas.cell], arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
