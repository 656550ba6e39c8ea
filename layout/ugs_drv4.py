import argparse
import re
import sys
from pathlib import Path

from cells import ugs_drv4 as schematic
from cells.netlist import NetlistError
from layout.devices import (Box, Canvas, LayoutError, cut_array, diode, gate_cell, min_via_box, pad_box, switch,
                            tap_ring, tap_strip, via_stack, write_gds)
from layout.padslot import draw_pad, draw_slot, load_templates
from tech.kitfiles import KitError

ROOT = Path(__file__).resolve().parent.parent
SELECTS = [f"s{k}" for k in range(5)]
GATES = ["g0", "g1", "g2", "gb3", "gb4"]
# The gate orders that the driver rows were drawn in, the first of them the cell's. Each is measured in the
# study "Driver energy of ugs_drv4", section Floor plan.
PLACEMENTS = ("kinds", "interlock_first", "drivers", "tapers_first")
KINDS = ("sense", "relay", "go", "intent", "taper", "arbiter")
# The level pins stop short of the left edge, because the kit's fillers and pads carry Metal1 substrate ties out
# to their own edges and an abutted one would short them.
PIN_INSET = 1.0


class Router:
    """Tracks on Metal1 across a channel, joined by Metal2 stubs to pins above and below."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.pins = {}
        self.boxes = {}
        self.trunks = {}
        self.far = {}
        via_box = min_via_box(canvas, 0, 0)
        self.half = via_box.width / 2
        self.end = canvas.rule("V1_a") / 2 + 0.05
        self.pitch = canvas.snap_up(max(via_box.height + canvas.rule("M1_b"), 2 * self.end + canvas.rule("Mn_b")))
        self.stub_width = canvas.snap_up(canvas.rule("V1_a") + 2 * canvas.rule("Mn_c"))
        self.bottom = None

    def add_pin(self, net, x, side, box=None):
        self.pins.setdefault(net, []).append((x, side))
        if box is not None:
            self.boxes.setdefault(net, []).append(box)

    def add_trunk(self, net, x, side):
        self.trunks[net] = (x, side)

    def xs(self, net):
        found = [x for x, _ in self.pins.get(net, [])]
        if net in self.trunks:
            found.append(self.trunks[net][0])
        return found

    def conflicts(self):
        """Pairs (low, high): a stub from below at low's pin must end under high's track.

        Two stubs of one net that meet from both sides pair the net with itself, a cycle, because
        their vias on the track would stand closer than the via spacing.
        """
        pairs = set()
        reach = self.stub_width + self.canvas.rule("Mn_b")
        below = [(net, x) for net, pins in self.pins.items() for x, side in pins if side == "below"]
        below += [(net, x) for net, (x, side) in self.trunks.items() if side == "below"]
        above = [(net, x) for net, pins in self.pins.items() for x, side in pins if side == "above"]
        above += [(net, x) for net, (x, side) in self.trunks.items() if side == "above"]
        for low, x_low in below:
            for high, x_high in above:
                if abs(x_low - x_high) < reach - 1e-9 and (low != high or abs(x_low - x_high) > 1e-9):
                    pairs.add((low, high))
        return pairs

    def has_cycle(self):
        edges = {}
        for low, high in self.conflicts():
            edges.setdefault(low, set()).add(high)
        state = {}

        def visit(node):
            state[node] = 1
            for following in edges.get(node, ()):
                if state.get(following) == 1 or (following not in state and visit(following)):
                    return True
            state[node] = 2
            return False

        return any(node not in state and visit(node) for node in list(edges))

    def assign(self):
        for net in self.trunks:
            if net not in self.pins:
                raise LayoutError(f"trunk {net} has no pin in the channel")
        for net in self.pins:
            if len(self.xs(net)) < 2:
                raise LayoutError(f"net {net} has one pin only")
        if self.has_cycle():
            raise LayoutError("the channel's stubs block each other in a cycle")
        pending = {}
        for low, high in self.conflicts():
            pending.setdefault(high, set()).add(low)
        space = self.canvas.rule("M1_b")
        order = sorted(self.pins, key=lambda name: (min(self.xs(name)), name))
        self.track_of = {}
        track = 0
        while len(self.track_of) < len(order):
            end = None
            placed = []
            for net in order:
                if net in self.track_of or pending.get(net, set()) - set(self.track_of):
                    continue
                start = self.canvas.snap(min(self.xs(net)) - self.half)
                if end is None or self.canvas.snap(end + space) <= start:
                    placed.append(net)
                    end = max(self.xs(net)) + self.half
            if not placed:
                raise LayoutError("no net can take the next track")
            for net in placed:
                self.track_of[net] = track
            track += 1
        self.count = track
        return self.count * self.pitch

    def track_y(self, net):
        return self.bottom + (self.track_of[net] + 0.5) * self.pitch

    def draw(self):
        canvas = self.canvas
        for net, pins in sorted(self.pins.items()):
            y = self.track_y(net)
            xs = self.xs(net)
            canvas.rect("Metal1", min(xs) - self.half, y - self.half, max(xs) + self.half, y + self.half)
            for box in self.boxes.get(net, []):
                self.stub(box.xc, box.yc, y)
            if net in self.trunks:
                self.stub(self.trunks[net][0], self.far[net], y, far_via=False)

    def stub(self, x, far_y, track_y, far_via=True):
        canvas = self.canvas
        for y, wanted in ((track_y, True), (far_y, far_via)):
            if wanted:
                box = min_via_box(canvas, x, y)
                cut_array(canvas, "Via1", box.grown(-0.05), canvas.rule("V1_a"), canvas.rule("V1_b"))
        low, high = sorted((far_y, track_y))
        canvas.rect("Metal2", x - self.stub_width / 2, low - self.end, x + self.stub_width / 2, high + self.end)


def row_geometry(canvas, tallest_n, tallest_p):
    rule = canvas.rule
    via_height = min_via_box(canvas, 0, 0).height
    rail = 0.6
    n_bottom = canvas.snap_up(rail + rule("pSD_c1") + rule("Cnt_g2") + max(rule("pSD_j1"), rule("pSD_d")))
    n_top = n_bottom + tallest_n
    input_centre = canvas.snap_up(n_top + rule("Cnt_e") + rule("Cnt_a") / 2)
    pad = pad_box(canvas, 0, input_centre)
    input_line = Box(0, pad.y0, 1, pad.y1)
    output_line = Box(0, input_line.y1 + rule("M1_b"), 1, input_line.y1 + rule("M1_b") + via_height)
    p_bottom = canvas.snap_up(max(n_top + rule("NW_d1") + rule("NW_c1"), output_line.y1 + rule("M1_b")))
    p_top = p_bottom + tallest_p
    tap_bottom = canvas.snap_up(p_top + max(rule("pSD_i1"), rule("pSD_c")) + rule("pSD_d1") + 0.05)
    return {
        "n": n_bottom, "n_height": tallest_n, "p": p_bottom, "p_height": tallest_p,
        "input": input_line, "output": output_line,
        "vss_rail": Box(0, 0, 1, rail), "vdd_rail": Box(0, tap_bottom, 1, tap_bottom + rail),
        "nwell": (p_bottom - rule("NW_c1"), tap_bottom + rail + rule("NW_e1")),
        "height": tap_bottom + rail + rule("NW_e1"),
    }


def shifted(rows, dy):
    moved = dict(rows)
    for key in ("input", "output", "vss_rail", "vdd_rail"):
        box = rows[key]
        moved[key] = Box(box.x0, box.y0 + dy, box.x1, box.y1 + dy)
    moved["n"] = rows["n"] + dy
    moved["p"] = rows["p"] + dy
    moved["nwell"] = (rows["nwell"][0] + dy, rows["nwell"][1] + dy)
    return moved


def measure(tech, gate, rows, length):
    scratch = Canvas(tech, "scratch")
    layout = gate_cell(scratch, gate, 0.0, rows, length)
    return layout.right, {net: box for net, box in layout.pins.items()}


def gate_kind(gate):
    kind = re.match(r"[a-z]+", gate.name).group(0)
    if kind not in KINDS:
        raise LayoutError(f"gate {gate.name} is of no kind that the rows place")
    return kind


def halves(measured, gap):
    """The gates in order, the first half of their width in the first row."""
    total = sum(width + gap for _, width, _ in measured)
    first, second, running = [], [], 0.0
    for item in measured:
        (first if running + item[1] / 2 < total / 2 else second).append(item)
        running += item[1] + gap
    return first, second


def split_rows(measured, gap, placement):
    """The two rows of gates for a placement: by kind in the schematic's order (kinds), the interlock of all
    five drivers at the start of both rows (interlock_first), each driver's gates together (drivers), or the
    taper stages next to the gate trunks (tapers_first)."""
    if placement == "kinds":
        return halves(measured, gap)
    if placement == "drivers":
        order = ("arbiter", "intent", "go", "taper", "sense", "relay")
        return halves(sorted(measured, key=lambda item: (int(re.search(r"\d", item[0].name).group(0)),
                                                         order.index(gate_kind(item[0])))), gap)
    if placement == "tapers_first":
        order = ("taper", "sense", "relay", "go", "intent", "arbiter")
        return halves(sorted(measured, key=lambda item: order.index(gate_kind(item[0]))), gap)
    if placement == "interlock_first":
        first = [item for item in measured if gate_kind(item[0]) in ("sense", "relay", "go")]
        second = [item for item in measured if gate_kind(item[0]) in ("arbiter", "intent")]
        total = sum(width + gap for _, width, _ in measured)
        running = sum(width + gap for _, width, _ in first)
        for item in (item for item in measured if gate_kind(item[0]) == "taper"):
            if running + item[1] / 2 < total / 2:
                first.append(item)
                running += item[1] + gap
            else:
                second.append(item)
        return first, second
    raise LayoutError(f"no placement {placement!r}, only {', '.join(PLACEMENTS)}")


def place_rows(canvas, tech, gates, rows, length, x_start, x_stop, gap, trunk_sides, placement="kinds"):
    """Pack the gates into two rows, the second shifted wherever its stubs would block the channel."""
    measured = [(gate, *measure(tech, gate, rows, length)) for gate in gates]
    first, second = split_rows(measured, gap, placement)

    router = Router(canvas)
    for net, (x, side) in trunk_sides.items():
        router.add_trunk(net, x, side)
    placed = []
    for items, side in ((first, "below"), (second, "above")):
        row, cursor = pack_row(router, items, side, x_start, gap)
        if cursor > x_stop:
            raise LayoutError(f"a driver row needs {cursor - x_start:.2f} um, more than the {x_stop - x_start:.2f} um free")
        placed.append((row, cursor))
    return placed, router


def pack_row(router, items, side, x_start, gap):
    """Gates placed from x_start on, each moved along until its stubs block none in the channel; the row and the
    x after its last gap."""
    cursor = x_start
    row = []
    for gate, width, pins in items:
        while True:
            trial = {net: list(found) for net, found in router.pins.items()}
            for net, box in pins.items():
                router.add_pin(net, cursor + box.xc, side)
            if not router.has_cycle():
                break
            router.pins = trial
            cursor = round(cursor + 0.05, 3)
        row.append((gate, cursor))
        cursor = round(cursor + width + gap, 3)
    return row, cursor


def draw_row(canvas, placed, rows, length, x_start, x_end):
    rule = canvas.rule
    pins = []
    for gate, x in placed:
        layout = gate_cell(canvas, gate, x, rows, length)
        for net, box in layout.pins.items():
            pins.append((net, canvas.place(box)))

    # rails, well and implants
    ptap = Box(x_start, rows["vss_rail"].y0, x_end, rows["vss_rail"].y1)
    ntap = Box(x_start, rows["vdd_rail"].y0, x_end, rows["vdd_rail"].y1)
    tap_strip(canvas, ptap, "ptap")
    tap_strip(canvas, ntap, "ntap")
    low, high = rows["nwell"]
    canvas.rect("NWell", x_start - rule("NW_e1"), low, x_end + rule("NW_e1"), high)
    margin = max(rule("pSD_c"), rule("pSD_i1"))
    canvas.rect("pSD", x_start, rows["p"] - margin, x_end, rows["p"] + rows["p_height"] + margin)
    canvas.rect("ThickGateOx", x_start - rule("NW_e1") - rule("TGO_a"), rows["vss_rail"].y0 - rule("TGO_a"),
                x_end + rule("NW_e1") + rule("TGO_a"), high)
    return pins, canvas.place(Box(ptap.x0, ptap.y0 + rule("Cnt_c") - rule("M1_c1"), ptap.x1, ptap.y1 - rule("Cnt_c") + rule("M1_c1"))), \
        canvas.place(Box(ntap.x0, ntap.y0 + rule("Cnt_c") - rule("M1_c1"), ntap.x1, ntap.y1 - rule("Cnt_c") + rule("M1_c1")))


def drivers(canvas, tech, slot, drv, trunk_sides, left_band, placement):
    rule = canvas.rule
    gates = drv.gates
    rows = row_geometry(canvas, max(gate.n_width for gate in gates), max(gate.p_width for gate in gates))
    x_stop = slot["width"] - 4.0
    placed, router = place_rows(canvas, tech, gates, rows, drv.length, left_band + 0.6, x_stop, 0.6, trunk_sides,
                                placement)
    (row_a, end_a), (row_b, end_b) = placed
    row_end = max(end_a, end_b)
    channel = router.assign()

    # the first row sits on the iovss band, the second is mirrored above the channel
    base = 127.0
    pins_a, vss_a, vdd_a = draw_row(canvas, row_a, shifted(rows, base), drv.length, left_band, row_end)
    router.bottom = canvas.snap_up(vdd_a.y1 + rule("M1_b") + 0.1)
    flip = canvas.snap_up(router.bottom + channel + rule("M1_b") + 0.1 + rows["vdd_rail"].y1)
    canvas.flip_about = flip
    pins_b, vss_b, vdd_b = draw_row(canvas, row_b, rows, drv.length, left_band, row_end)
    canvas.flip_about = None
    if flip > slot["height"] - 2.0:
        raise LayoutError(f"the driver rows reach {flip:.2f} um, too close to the core edge")
    router.boxes = {}
    for net, box in pins_a + pins_b:
        router.boxes.setdefault(net, []).append(box)
    return router, (vss_a, vdd_a, vss_b, vdd_b), row_end


def build(tech, slot, drv, placement="kinds"):
    canvas = Canvas(tech, "ugs_drv4")
    rule = canvas.rule
    width, height = slot["width"], slot["height"]
    draw_slot(canvas, slot)
    draw_pad(canvas, slot)
    pitch = canvas.snap_up(rule("V1_a") + 2 * rule("Mn_c") + rule("Mn_b") + 0.1)
    via_half = min_via_box(canvas, 0, 0).width / 2

    # trunks in a band on the left
    trunk_x = {net: canvas.snap(2.3 + index * pitch) for index, net in enumerate(SELECTS + GATES)}
    left_band = max(trunk_x.values()) + 1.0

    # drivers
    trunk_sides = {net: (trunk_x[net], "above" if net in SELECTS else "below") for net in SELECTS + GATES}
    router, rails, row_end = drivers(canvas, tech, slot, drv, trunk_sides, left_band, placement)
    vss_a, vdd_a, vss_b, vdd_b = rails
    for net in SELECTS:
        router.far[net] = height - 0.5

    # supply straps: iovss at the rows' right end and along the left edge, iovdd along the right edge
    vss_x = row_end + 1.0
    vdd_x = width - 2.4
    for rail in (vss_a, vss_b):
        canvas.rect("Metal1", rail.x1 - 0.1, rail.y0, vss_x + via_half, rail.y1)
        cut_array(canvas, "Via1", min_via_box(canvas, vss_x, rail.yc).grown(-0.05), rule("V1_a"), rule("V1_b"))
    canvas.rect("Metal2", vss_x - via_half, vss_a.yc - via_half, vss_x + via_half, vss_b.yc + via_half)
    for rail in (vdd_a, vdd_b):
        canvas.rect("Metal1", rail.x1 - 0.1, rail.y0, vdd_x + via_half, rail.y1)
        cut_array(canvas, "Via1", min_via_box(canvas, vdd_x, rail.yc).grown(-0.05), rule("V1_a"), rule("V1_b"))
    for net, x, top in (("iovdd", vdd_x, vdd_b.yc), ("iovss", 1.2, vss_a.yc)):
        centres = [(y0 + y1) / 2 for layer, y0, y1 in band_ranges(slot, net) if layer == "Metal3"]
        canvas.rect("Metal2", x - via_half, min(centres) - 0.3, x + via_half, max(top + via_half, max(centres) + 0.3))
        for y in centres:
            via_stack(canvas, pad_box(canvas, x, y, "Via2"), "Metal2", "Metal3")
    x = left_band + 2.0
    while x < row_end - 1.0:
        via_stack(canvas, pad_box(canvas, x, vss_a.yc, "Via2"), "Metal1", "Metal3")
        x += 6.0

    # NMOS switches under the iovss bands
    ring_gap = canvas.snap_up(rule("TGO_e") + 2 * rule("TGO_a") + 0.1)
    switches = drv.switches
    y_nmos = 12.0
    x = left_band + 2.5
    drawn = {}
    for entry in switches[:3]:
        fingers = fingers_of(entry)
        device = switch(canvas, x, y_nmos, "nmos", entry["finger"], entry["l"], fingers)
        # The bottom side keeps its own contacts, so that no part of a wide tie lies more than LU.d1 from one. It
        # sits further down than the others to clear the metal below the device, and the level's source strip
        # leaves through it.
        inside = Box(device.active.x0 - 0.7, device.active.y0 - 1.7, device.active.x1 + 0.7, device.gate.y1 + 0.35)
        gaps = {}
        if entry["source"].startswith("t"):
            strip = device.source_strips[0]
            gaps["bottom"] = [(strip.x0, strip.x1)]
        outer, ring_metal = tap_ring(canvas, inside, "ptap", metal_sides=("bottom", "top", "left", "right"), gaps=gaps)
        canvas.box("ThickGateOx", outer.grown(rule("TGO_a")))
        drawn[entry["index"]] = (device, outer, ring_metal)
        x = outer.x1 + ring_gap + (device.active.x0 - outer.x0)

    # pad straps from the NMOS drains
    for index in (0, 1, 2):
        device = drawn[index][0]
        canvas.rect("Metal2", device.drain.x0, 0.0, device.drain.x1, device.drain.y1)

    # levels 1 and 2 leave on Metal1 below the switches
    line_height = 0.5
    for index, net, y in ((1, "t1", 5.8), (2, "t2", 4.6)):
        device = drawn[index][0]
        strip = device.source_strips[0]
        canvas.rect("Metal1", strip.x0, y, strip.x1, device.source.y1)
        canvas.rect("Metal1", PIN_INSET, y, strip.x1, y + line_height)
        canvas.pin("Metal1", Box(PIN_INSET, y, PIN_INSET + 0.5, y + line_height), net)

    # switch 0 source and the rings to iovss
    device = drawn[0][0]
    for strip in device.source_strips:
        via_stack(canvas, pad_box(canvas, strip.xc, device.source.yc, "Via2"), "Metal1", "Metal3")
    for index in (0, 1, 2):
        device, outer, ring_metal = drawn[index]
        top = ring_metal["top"][0]
        for xs in (top.x0 + 0.6, top.x1 - 0.6):
            via_stack(canvas, pad_box(canvas, xs, top.yc, "Via2"), "Metal1", "Metal3")

    # pad diodes to iovss, under the pad straps
    x_diode = 48.0
    length, width_diode = schematic.DIODE["l"], schematic.DIODE["w"]
    diodes, n_diodes = diode_pair(canvas, x_diode, (14.0, 16.5), "dantenna", length, width_diode)
    sheet = (x_diode + 1.0, x_diode + length - 1.0)
    nmos_end = max(outer.x1 for _, outer, _ in drawn.values())
    if nmos_end + ring_gap > n_diodes.x0:
        raise LayoutError(f"the NMOS switches reach x = {nmos_end:.2f} um, into the pad diodes' ring at "
                          f"{n_diodes.x0:.2f} um")

    # PMOS switches and diodes under the iovdd bands
    y_pmos = 100.0
    x = sheet[0] + 0.5
    pmos = {}
    for entry in switches[3:]:
        fingers = fingers_of(entry)
        device = switch(canvas, x, y_pmos, "pmos", entry["finger"], entry["l"], fingers)
        inside = Box(device.active.x0 - 0.8, device.active.y0 - 0.8, device.active.x1 + 0.8, device.gate.y1 + 0.35)
        gaps = {}
        if entry["source"].startswith("t"):
            gaps["left"] = [(device.source.y0, device.source.y1)]
        outer, ring_metal = tap_ring(canvas, inside, "ntap", metal_sides=("top", "left", "right"), gaps=gaps)
        canvas.box("ThickGateOx", outer.grown(rule("TGO_a")))
        pmos[entry["index"]] = (device, outer, ring_metal)
        next_gap = device.active.x0 - outer.x0
        top = ring_metal["top"][0]
        for xs in (top.x0 + 0.6, top.x1 - 0.6):
            via_stack(canvas, pad_box(canvas, xs, top.yc, "Via2"), "Metal1", "Metal3")
        x = outer.x1 + ring_gap + next_gap

    pmos_end = max(outer.x1 for _, outer, _ in pmos.values())
    if pmos_end + rule("NW_e1") + 0.1 > width:
        raise LayoutError(f"the PMOS switches reach x = {pmos_end:.2f} um, beyond the slot's {width:g} um")

    device = pmos[4][0]
    for strip in device.source_strips:
        via_stack(canvas, pad_box(canvas, strip.xc, device.source.yc, "Via2"), "Metal1", "Metal3")
    device = pmos[3][0]
    canvas.rect("Metal1", PIN_INSET, device.source.y0, device.source.x0 + 0.3, device.source.y1)
    canvas.pin("Metal1", Box(PIN_INSET, device.source.y0, PIN_INSET + 0.5, device.source.y1), "t3")

    p_diodes, well = diode_pair(canvas, x_diode, (70.0, 72.5), "dpantenna", length, width_diode)
    for _, outer, _ in pmos.values():
        well = well.union(outer)
    canvas.box("NWell", well.grown(rule("NW_e1") + 0.1))

    # pad straps over the diodes up to the PMOS drains
    drain_top = min(device.drain.y1 for device, _, _ in pmos.values())
    strap, gap = 2.5, 1.0
    straps = []
    x = sheet[0]
    while x + strap <= sheet[1]:
        straps.append(canvas.rect("Metal2", x, 0.0, x + strap, drain_top))
        for body, metal in diodes + p_diodes:
            cut_array(canvas, "Via1", Box(x + 0.1, metal.y0 + 0.06, x + strap - 0.1, metal.y1 - 0.06),
                      rule("V1_a"), rule("V1_b"), rule("V1_b1"), rule("V1_b1_nr"))
        x += strap + gap
    for device, _, _ in pmos.values():
        if not any(box.x0 < device.drain.x1 and device.drain.x0 < box.x1 for box in straps):
            raise LayoutError("a PMOS drain meets no pad strap")

    # gate trunks: the leftmost trunk takes the lowest run and the leftmost switch
    runs = ((GATES[:3], [drawn[k] for k in (0, 1, 2)], 26.0), (GATES[3:], [pmos[k] for k in (3, 4)], 121.0))
    for _, targets, base_y in runs:
        top = max(outer.y1 for _, outer, _ in targets)
        if top + rule("Mn_b") > base_y - via_half:
            raise LayoutError(f"the switches reach y = {top:.2f} um, into the gate runs at {base_y:g} um")
    for nets, targets, base_y in runs:
        for step, (net, (device, outer, _)) in enumerate(zip(nets, targets)):
            y_run = base_y + step * pitch * 1.5
            x_drop = min((strip.xc for strip in device.source_strips), key=lambda value: abs(value - device.gate.xc))
            router.far[net] = y_run
            canvas.rect("Metal2", trunk_x[net] - router.stub_width / 2, y_run - via_half, x_drop + router.stub_width / 2, y_run + via_half)
            canvas.rect("Metal2", x_drop - router.stub_width / 2, device.gate.yc - via_half, x_drop + router.stub_width / 2, y_run + via_half)
            cut_array(canvas, "Via1", min_via_box(canvas, x_drop, device.gate.yc).grown(-0.05), rule("V1_a"), rule("V1_b"))

    router.draw()

    # select pins at the core edge
    for net in SELECTS:
        box = Box(trunk_x[net] - router.stub_width / 2, height - 0.5, trunk_x[net] + router.stub_width / 2, height)
        canvas.box("Metal2", box)
        canvas.pin("Metal2", box, net)
    return canvas


def diode_pair(canvas, x, ys, kind, length, width):
    """Two pad diodes along x in one tap ring, tied up to the band above on the ring's sides."""
    diodes = [diode(canvas, x, y, kind, length, width) for y in ys]
    ring = "ptap" if kind == "dantenna" else "ntap"
    margin = 0.6 if ring == "ptap" else 0.8
    inside = Box(x - margin, min(ys) - margin, x + length + margin, max(ys) + width + margin)
    outer, ring_metal = tap_ring(canvas, inside, ring)
    for side in ("left", "right"):
        piece = ring_metal[side][0]
        via_stack(canvas, pad_box(canvas, piece.xc, piece.yc, "Via2"), "Metal1", "Metal3")
    return diodes, outer


def band_ranges(slot, net):
    return [(band["layer"], float(band["y"][0]), float(band["y"][1])) for band in slot["band"] if band["net"] == net]


def fingers_of(entry):
    count = entry["w"] / entry["finger"]
    if abs(count - round(count)) > 1e-6 or round(count) % 2:
        raise LayoutError(f"switch {entry['index']}: w = {entry['w']} is no even number of {entry['finger']} um fingers")
    return int(round(count))


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw ugs_drv4")
    parser.add_argument("--rules", default=str(ROOT / "tech" / "rules.toml"))
    parser.add_argument("--padring", default=str(ROOT / "tech" / "padring.toml"))
    parser.add_argument("--sizes", default=str(schematic.SIZES))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ugs_drv4.gds"))
    parser.add_argument("--placement", default=PLACEMENTS[0], help=", ".join(PLACEMENTS))
    arguments = parser.parse_args(argv)
    try:
        tech, slot = load_templates(arguments.rules, arguments.padring)
        drv = schematic.load(arguments.sizes)
        canvas = build(tech, slot, drv, arguments.placement)
    except (LayoutError, NetlistError, KitError, KeyError, ValueError, OSError) as error:
        print(f"ugs_drv4: {error}", file=sys.stderr)
        return 1
    write_gds([canvas.cell], arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
