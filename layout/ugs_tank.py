import argparse
import sys
from pathlib import Path

from cells import ugs_tank as schematic
from cells.netlist import NetlistError
from layout.devices import Box, Canvas, LayoutError, cut_array, tap_strip, tap_width, via_stack, write_gds
from layout.padslot import bands_by_net, draw_slot, load_templates
from tech.kitfiles import KitError

ROOT = Path(__file__).resolve().parent.parent
PLATE = "Metal5"
TOP = "TopMetal1"
# The kit's pads draw vias 0.215 um and NWell 0.62 um from their side edges, so this cell keeps its vias and
# ties this far inside its own.
EDGE_CLEARANCE = 1.0
TIE_INSET = 2.0


def plate_rows(slot):
    """Runs of Metal5 iovss and iovdd bands of one net, from the pad side up, each a row of plates."""
    bands = sorted((y0, y1, net) for net, found in bands_by_net(slot).items() if net in ("iovss", "iovdd")
                   for layer, y0, y1 in found if layer == PLATE)
    if not bands:
        raise LayoutError(f"the template has no {PLATE} iovss or iovdd band")
    rows = []
    for y0, y1, net in bands:
        if rows and rows[-1]["net"] == net:
            rows[-1]["y1"] = y1
        else:
            rows.append({"net": net, "y0": y0, "y1": y1})
    return rows


def edge_width(canvas):
    rule = canvas.rule
    return canvas.snap_up(EDGE_CLEARANCE + max(rule("TV2_a") + 2 * max(rule("TV2_c"), rule("TV2_d")), rule("TM1_a")))


def columns(canvas, tank, width, edge):
    """Each level's column of devices, left to right, centred in the space between the edge pieces."""
    rule = canvas.rule
    gap = rule("TM1_b")
    widths = [tank.levels[net]["w"] for net in schematic.LEVELS]
    needed = sum(widths) + gap * (len(widths) - 1)
    room = width - 2 * (edge + gap)
    if needed > room + 1e-9:
        raise LayoutError(f"the columns need {needed:.2f} um, more than the {room:.2f} um between the edge pieces")
    x = canvas.snap(edge + gap + (room - needed) / 2)
    found = {}
    for net, column in zip(schematic.LEVELS, widths):
        found[net] = (x, canvas.snap(x + column))
        x = canvas.snap(x + column + gap)
    return found


def devices(canvas, tank, rows, spans):
    """The MIM of every device, in its row and its level's column; each must fill its row."""
    rule = canvas.rule
    enclosure = rule("Mim_c")
    found = {}
    for net in schematic.LEVELS:
        x0, x1 = spans[net]
        lengths = tank.levels[net]["l"]
        if len(lengths) > len(rows):
            raise LayoutError(f"level {net} has {len(lengths)} devices, and the cell has {len(rows)} plate rows")
        found[net] = []
        for k, (length, row) in enumerate(zip(lengths, rows)):
            room = canvas.snap(row["y1"] - row["y0"] - 2 * enclosure)
            if abs(length - room) > canvas.grid / 2:
                raise LayoutError(f"level {net} device {k} is {length:g} um long, and its row holds {room:g} um")
            found[net].append(Box(x0, row["y0"] + enclosure, x1, row["y1"] - enclosure))
    return found


def build(tech, slot, tank):
    width = tank.width
    sites = width / slot["site_width"]
    if abs(sites - round(sites)) > 1e-9:
        raise LayoutError(f"a width of {width:g} um is no whole number of {slot['site']} sites")
    canvas = Canvas(tech, "ugs_tank")
    rule = canvas.rule
    edge = edge_width(canvas)
    rows = plate_rows(slot)
    if len(rows) < 2:
        raise LayoutError("the template gives one plate row, so no band gap lies between rows for the level stacks")
    band_layers = {net: {layer for layer, _, _ in found} for net, found in bands_by_net(slot).items()}
    for net in ("iovss", "iovdd"):
        if not {PLATE, TOP} <= band_layers.get(net, set()):
            raise LayoutError(f"the template has no {PLATE} and {TOP} bands of {net}")

    # ring: in the body TopMetal1 and the Metal5 iovdd bands give way to the plates
    sides = [(0.0, edge), (width - edge, width)]
    pieces = {("iovss", TOP): sides, ("iovdd", TOP): sides, ("iovdd", PLATE): sides}
    draw_slot(canvas, slot, width=width, pieces=pieces, edge_clearance=EDGE_CLEARANCE)
    iovdd_plate = [(y0, y1) for layer, y0, y1 in bands_by_net(slot)["iovdd"] if layer == PLATE]
    for x0, x1 in sides:
        canvas.rect(PLATE, x0, min(y0 for y0, _ in iovdd_plate), x1, max(y1 for _, y1 in iovdd_plate))

    # devices
    spans = columns(canvas, tank, width, edge)
    mims = devices(canvas, tank, rows, spans)
    for net, boxes in mims.items():
        for box in boxes:
            canvas.box("MIM", box)
            cut_array(canvas, "Vmim", box.grown(-max(rule("Mim_d"), rule("TV1_d"))), rule("TV1_a"), 2 * rule("TV1_b"))
        canvas.rect(TOP, boxes[0].x0, boxes[0].y0, boxes[-1].x1, max(boxes[-1].y1, rows[1]["y0"]))

    # bottom plates, all on iovss; rows under iovdd bands keep the wide-line space to the iovdd edge pieces
    body = (edge + rule("Mn_f"), width - edge - rule("Mn_f"))
    for row in rows:
        x0, x1 = (0.0, width) if row["net"] == "iovss" else body
        canvas.rect(PLATE, x0, row["y0"], x1, row["y1"])
    if min(spans[net][0] for net in spans) - body[0] < rule("Mim_c") - 1e-9:
        raise LayoutError("the plates do not enclose the devices by MIM.c")

    # one via stack a level, in the gap above the first row
    gap_low, gap_high = rows[0]["y1"], rows[1]["y0"]
    stack_low, stack_high = gap_low + rule("Mn_e"), gap_high - rule("Mn_e")

    # room for two columns of TopVia1
    half = canvas.snap_up((rule("TV1_a") + 2 * rule("TV1_d") + rule("TV1_b") + rule("TV1_a")) / 2)
    stacks = {}
    for net in schematic.LEVELS:
        centre = canvas.snap((spans[net][0] + spans[net][1]) / 2)
        stack = Box(centre - half, stack_low, centre + half, stack_high)
        canvas.box("Metal2", stack)
        via_stack(canvas, stack, "Metal2", TOP)
        canvas.pin("Metal2", stack, net)
        stacks[net] = stack

    # plate bridges across the gaps, clear of the stacks
    cuts = sorted((stack.x0 - rule("Mn_e"), stack.x1 + rule("Mn_e")) for stack in stacks.values())
    start = body[0]
    for cut0, cut1 in cuts:
        canvas.rect(PLATE, start, gap_low, cut0, gap_high)
        start = cut1
    canvas.rect(PLATE, start, gap_low, body[1], gap_high)
    for below, above in zip(rows[1:], rows[2:]):
        canvas.rect(PLATE, body[0], below["y1"], body[1], above["y0"])

    # substrate ties to iovss under the lowest band, one at each side
    iovss_metal3 = sorted((y0, y1) for layer, y0, y1 in bands_by_net(slot)["iovss"] if layer == "Metal3")
    low, high = iovss_metal3[0]
    tie = tap_width(canvas)
    for x in (TIE_INSET, width - TIE_INSET - tie):
        strip = tap_strip(canvas, Box(x, low + TIE_INSET, x + tie, high - TIE_INSET), "ptap")
        metal = strip.grown(-rule("Cnt_c") + rule("M1_c1"))
        via_stack(canvas, metal, "Metal1", "Metal3")
    return canvas


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw ugs_tank")
    parser.add_argument("--rules", default=str(ROOT / "tech" / "rules.toml"))
    parser.add_argument("--padring", default=str(ROOT / "tech" / "padring.toml"))
    parser.add_argument("--sizes", default=str(schematic.SIZES))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ugs_tank.gds"))
    arguments = parser.parse_args(argv)
    try:
        tech, slot = load_templates(arguments.rules, arguments.padring)
        tank = schematic.load(arguments.sizes, arguments.rules)
        canvas = build(tech, slot, tank)
    except (LayoutError, NetlistError, KitError, KeyError, ValueError, OSError) as error:
        print(f"ugs_tank: {error}", file=sys.stderr)
        return 1
    write_gds([canvas.cell], arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
