import math
from pathlib import Path

import gdstk

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class LayoutError(Exception):
    pass


def write_gds(cells, out):
    """The cells into one GDS file, written whole or not at all."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(*cells)
    partial = out.with_name(out.name + ".partial")
    library.write_gds(str(partial))
    partial.replace(out)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Canvas:
    def __init__(self, tech, name):
        self.tech = tech
        self.cell = gdstk.Cell(name)
        self.grid = tech.rule("grid")
        self.flip_about = None
        self.drawn = []

    def rule(self, name):
        return self.tech.rule(name)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)

    def layer(self, name):
        full = name if "." in name else f"{name}.drawing"
        return self.tech.layer(full)

    def place(self, box):
        if self.flip_about is None:
            return box
        return Box(box.x0, self.flip_about - box.y1, box.x1, self.flip_about - box.y0)

    def rect(self, name, x0, y0, x1, y1):
        layer, datatype = self.layer(name)
        box = self.place(Box(self.snap(x0), self.snap(y0), self.snap(x1), self.snap(y1)))
        if box.width <= 0 or box.height <= 0:
            raise LayoutError(f"empty {name} rectangle at ({x0:.3f}, {y0:.3f})")
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer, datatype=datatype))
        self.drawn.append((name, box))
        return box

    def box(self, name, box):
        return self.rect(name, box.x0, box.y0, box.x1, box.y1)

    def label(self, metal, x, y, text):
        layer, texttype = self.layer(f"{metal}.text")
        self.cell.add(gdstk.Label(text, (self.snap(x), self.snap(y)), layer=layer, texttype=texttype))

    def pin(self, metal, box, text):
        self.box(f"{metal}.pin", box)
        self.label(metal, box.xc, box.yc, text)


# cut arrays

def cut_positions(start, stop, size, space):
    """Cuts of one size at exactly the least spacing, centred in start..stop."""
    if stop - start < size - 1e-9:
        return []
    count = int((stop - start - size + 1e-9) // (size + space)) + 1
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) / 2
    return [first + k * (size + space) for k in range(count)]


def cut_array(canvas, layer, box, size, space, space_array=None, array_count=None):
    xs = cut_positions(box.x0, box.x1, size, space)
    ys = cut_positions(box.y0, box.y1, size, space)

    # a large array takes the wider spacing of its own rule
    if space_array is not None and len(xs) > array_count and len(ys) > array_count:
        space = space_array
        xs = cut_positions(box.x0, box.x1, size, space)
        ys = cut_positions(box.y0, box.y1, size, space)
    if not xs or not ys:
        raise LayoutError(f"no room for a {layer} cut in {box}")
    snapped_x = canvas.snap(xs[0])
    snapped_y = canvas.snap(ys[0])
    pitch = size + space
    for i in range(len(xs)):
        for j in range(len(ys)):
            x = snapped_x + i * pitch
            y = snapped_y + j * pitch
            canvas.rect(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def contacts(canvas, box):
    return cut_array(canvas, "Cont", box, canvas.rule("Cnt_a"), canvas.rule("Cnt_b"),
                     canvas.rule("Cnt_b1"), canvas.rule("Cnt_b1_nr"))


def via_rules(canvas, via):
    rule = canvas.rule
    if via == "Via1":
        return rule("V1_a"), rule("V1_b"), rule("V1_b1"), rule("V1_b1_nr"), rule("V1_c1"), rule("Vn_c1")
    if via in ("Via2", "Via3", "Via4"):
        return rule("Vn_a"), rule("Vn_b"), rule("Vn_b1"), rule("Vn_b1_nr"), rule("Vn_c1"), rule("Vn_c1")
    if via == "TopVia1":
        return rule("TV1_a"), rule("TV1_b"), None, None, rule("TV1_c"), rule("TV1_d")
    if via == "TopVia2":
        return rule("TV2_a"), rule("TV2_b"), None, None, rule("TV2_c"), rule("TV2_d")
    raise LayoutError(f"unknown via {via}")


def via(canvas, box, via_name):
    size, space, space_array, array_count, below, above = via_rules(canvas, via_name)
    inner = box.grown(-max(below, above))
    return cut_array(canvas, via_name, inner, size, space, space_array, array_count)


def via_stack(canvas, box, bottom, top):
    """Metal on every layer from bottom to top over box, joined by via arrays."""
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise LayoutError(f"via stack from {bottom} to {top}")
    for index in range(first, last + 1):
        if index not in (first, last):
            canvas.box(METALS[index], box)
    for index in range(first, last):
        via(canvas, box, VIAS[index])
    return box


def min_via_box(canvas, x, y, via_name="Via1"):
    size, _, _, _, below, above = via_rules(canvas, via_name)
    half = size / 2 + max(below, above)
    return Box(canvas.snap(x - half), canvas.snap(y - half), canvas.snap(x + half), canvas.snap(y + half))


def pad_box(canvas, x, y, via_name="Via1"):
    """A landing pad for one via, long enough in y for the least metal area of every layer it touches."""
    box = min_via_box(canvas, x, y, via_name)
    area = max(canvas.rule("M1_d"), canvas.rule("Mn_d"))
    half = canvas.snap_up(max(box.height, area / box.width) / 2 + canvas.grid)
    return Box(box.x0, canvas.snap(y - half), box.x1, canvas.snap(y + half))


# wells and taps

def tap_strip(canvas, box, kind):
    """A p-tap (ptap1, to the substrate) or n-tap (ntap1, in NWell) strip with a row of contacts."""
    canvas.box("Activ", box)
    if kind == "ptap":
        canvas.box("pSD", box.grown(canvas.rule("pSD_c1") + canvas.rule("Cnt_g2")))
    inner = box.grown(-canvas.rule("Cnt_c"))
    contacts(canvas, inner)
    canvas.box("Metal1", metal_over_contacts(canvas, inner))
    return box


def metal_over_contacts(canvas, inner):
    endcap = canvas.rule("M1_c1")
    return inner.grown(endcap)


def tap_ring(canvas, inside, kind, metal_sides=("bottom", "top", "left", "right"), gaps=None):
    """A closed tap ring around the box inside; Metal1 and contacts only on metal_sides, less the gaps.

    gaps maps a side to ranges along it (x for bottom and top, y for left and right) left open in Metal1.
    """
    width = tap_width(canvas)
    gaps = gaps or {}
    outer = inside.grown(width)
    sides = {
        "bottom": Box(outer.x0, outer.y0, outer.x1, inside.y0),
        "top": Box(outer.x0, inside.y1, outer.x1, outer.y1),
        "left": Box(outer.x0, inside.y0, inside.x0, inside.y1),
        "right": Box(inside.x1, inside.y0, outer.x1, inside.y1),
    }
    for side in sides.values():
        canvas.box("Activ", side)
    if kind == "ptap":
        margin = canvas.rule("pSD_c1") + canvas.rule("Cnt_g2")
        for side in sides.values():
            canvas.box("pSD", side.grown(margin))
    enclosure = canvas.rule("Cnt_c")
    metal = {}
    for name in metal_sides:
        side = sides[name]
        inner = side.grown(-enclosure)
        horizontal = name in ("bottom", "top")
        if not horizontal:
            inner = Box(inner.x0, side.y0 + canvas.rule("Cnt_b"), inner.x1, side.y1 - canvas.rule("Cnt_b"))
        pieces = split_by_gaps(canvas, inner, gaps.get(name, ()), horizontal)
        metal[name] = []
        for piece in pieces:
            contacts(canvas, piece)
            cover = metal_over_contacts(canvas, piece)
            if not horizontal:
                low = outer.y0 + enclosure - canvas.rule("M1_c1") if piece.y0 == inner.y0 else cover.y0
                high = outer.y1 - enclosure + canvas.rule("M1_c1") if piece.y1 == inner.y1 else cover.y1
                cover = Box(cover.x0, low, cover.x1, high)
            metal[name].append(canvas.box("Metal1", cover))
    return outer, metal


def split_by_gaps(canvas, box, gaps, horizontal=True):
    pieces = []
    low, high = (box.x0, box.x1) if horizontal else (box.y0, box.y1)
    start = low
    clearance = canvas.rule("M1_b") + canvas.rule("M1_c1")
    for g0, g1 in sorted(gaps):
        if g0 - clearance > start + canvas.rule("Cnt_a") + canvas.rule("Cnt_b"):
            pieces.append((start, g0 - clearance))
        start = g1 + clearance
    if high - start > canvas.rule("Cnt_a") + canvas.rule("Cnt_b"):
        pieces.append((start, high))
    if horizontal:
        return [Box(a, box.y0, b, box.y1) for a, b in pieces]
    return [Box(box.x0, a, box.x1, b) for a, b in pieces]


def tap_width(canvas):
    return canvas.snap_up(canvas.rule("Cnt_a") + 2 * canvas.rule("Cnt_c") + 0.1)


# transistors

class Switch:
    """Terminals of a drawn multi-finger switch."""

    def __init__(self):
        self.gate = None
        self.source = None
        self.drain = None
        self.active = None
        self.source_strips = []


def sd_widths(canvas):
    rule = canvas.rule
    end = rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f")
    between = 2 * rule("Cnt_f") + rule("Cnt_a")
    return canvas.snap_up(max(end, rule("Act_c"))), canvas.snap_up(between)


def strip_width(canvas):
    return canvas.snap_up(max(canvas.rule("V1_a") + 2 * canvas.rule("V1_c"), canvas.rule("Cnt_a"), canvas.rule("Mn_a")) + 0.05)


def switch(canvas, x, y, kind, finger, length, fingers):
    """An hv switch with its fingers along x from (x, y), the bottom of Activ.

    Sources are the even diffusion columns, joined on a Metal1 bus below, and drains are joined on
    Metal2 below that. The gate is a poly bar above with a Metal1 bus on it.
    """
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"a switch needs an even number of fingers, not {fingers}")
    rule = canvas.rule
    end, between = sd_widths(canvas)
    length = canvas.snap(length)
    finger = canvas.snap(finger)
    result = Switch()

    # diffusion and gates
    width = 2 * end + fingers * length + (fingers - 1) * between
    active = canvas.rect("Activ", x, y, x + width, y + finger)
    gates = []
    cursor = x + end
    for k in range(fingers):
        gates.append(Box(cursor, y - rule("Gat_c"), cursor + length, y + finger + rule("Gat_c")))
        cursor += length + between
    bar_bottom = y + finger + rule("Gat_c")
    bar_top = canvas.snap_up(bar_bottom + rule("Cnt_a") + 2 * rule("Cnt_d"))
    for gate in gates:
        canvas.rect("GatPoly", gate.x0, gate.y0, gate.x1, bar_top)
    bar = canvas.rect("GatPoly", gates[0].x0, bar_bottom, gates[-1].x1, bar_top)
    contact_row = Box(bar.x0 + rule("Cnt_d"), bar.y0 + rule("Cnt_d"), bar.x1 - rule("Cnt_d"), bar.y1 - rule("Cnt_d"))
    contacts(canvas, contact_row)
    landing = min_via_box(canvas, 0, contact_row.yc)
    result.gate = canvas.box("Metal1", Box(x, landing.y0, x + width, landing.y1))

    # source and drain columns
    strip = strip_width(canvas)
    columns = []
    left = x
    for k in range(fingers + 1):
        right = left + (end if k in (0, fingers) else between)
        columns.append((left, right))
        left = right + length
    bus_gap = rule("M1_b") + 0.1
    source_bus = Box(x, canvas.snap(y - rule("Gat_c") - bus_gap - 0.6), x + width, canvas.snap(y - rule("Gat_c") - bus_gap))
    drain_bus = Box(x, canvas.snap(source_bus.y0 - rule("Mn_b") - 0.2 - 0.8), x + width, canvas.snap(source_bus.y0 - rule("Mn_b") - 0.2))
    for k, (left, right) in enumerate(columns):
        centre = (left + right) / 2
        if k == 0:
            centre = left + rule("Cnt_c") + rule("Cnt_a") / 2
        elif k == fingers:
            centre = right - rule("Cnt_c") - rule("Cnt_a") / 2
        cuts = Box(centre - rule("Cnt_a") / 2, y + rule("Cnt_c"), centre + rule("Cnt_a") / 2, y + finger - rule("Cnt_c"))
        contacts(canvas, cuts)
        metal = Box(canvas.snap(centre - strip / 2), cuts.y0 - rule("M1_c1"), canvas.snap(centre + strip / 2), cuts.y1 + rule("M1_c1"))
        if k % 2 == 0:
            metal = Box(metal.x0, source_bus.y0, metal.x1, metal.y1)
            result.source_strips.append(canvas.box("Metal1", metal))
        else:
            canvas.box("Metal1", metal)
            via_column = Box(metal.x0, cuts.y0, metal.x1, cuts.y1)
            cut_array(canvas, "Via1", via_column.grown(-rule("V1_c"), 0), rule("V1_a"), rule("V1_b"))
            canvas.box("Metal2", Box(metal.x0, drain_bus.y0, metal.x1, metal.y1))
    result.source = canvas.box("Metal1", Box(x + rule("Cnt_c") - rule("M1_c1"), source_bus.y0, x + width - rule("Cnt_c") + rule("M1_c1"), source_bus.y1))
    result.drain = canvas.box("Metal2", drain_bus)

    # implant; ThickGateOx goes over the switch and its ring together
    if kind == "pmos":
        margin = max(rule("pSD_c"), rule("pSD_i1"))
        canvas.rect("pSD", x - margin, y - margin, x + width + margin, y + finger + margin)
    result.active = active
    return result


# pad diodes

def diode(canvas, x, y, kind, length, width):
    """dantenna (n+ in the substrate) or dpantenna (p+ in NWell), drawn along x; returns its Metal1."""
    rule = canvas.rule
    body = canvas.rect("Activ", x, y, x + length, y + width)
    canvas.box("Recog.diode", body)
    if kind == "dpantenna":
        canvas.box("pSD", body.grown(rule("pSD_c")))
    inner = body.grown(-rule("Cnt_c"))
    contacts(canvas, inner)
    metal = canvas.box("Metal1", inner.grown(rule("M1_c1")))
    return body, metal


# logic gates

class GateLayout:
    def __init__(self):
        self.pins = {}
        self.right = None


def gate_cell(canvas, gate, x, rows, length):
    """A static gate as poly columns through an NMOS row and a PMOS row.

    rows gives the y of the n row (bottom of Activ), the p row, the rails and the pin levels.
    Pins are Metal1 pads between the rows: inputs on the lower pin level, the output on the upper one.
    """
    rule = canvas.rule
    end, between = sd_widths(canvas)
    series = canvas.snap_up(max(rule("Gat_b1"), rule("Gat_b")))
    length = canvas.snap(length)
    columns = gate.columns

    # column positions
    positions = []
    cursor = x + end
    for index in range(len(columns)):
        positions.append(cursor)
        if index + 1 < len(columns):
            contacted = gate.n_nodes[index + 1] is not None or gate.p_nodes[index + 1] is not None
            cursor += length + (between if contacted else series)
    right = positions[-1] + length + end

    # diffusion rows
    for nodes, width, bottom, top_aligned in ((gate.n_nodes, gate.n_width, rows["n"], False),
                                              (gate.p_nodes, gate.p_width, rows["p"], True)):
        band = rows["p_height"] if top_aligned else rows["n_height"]
        y0 = bottom + band - width if top_aligned else bottom
        canvas.rect("Activ", x, y0, right, y0 + width)
        if top_aligned:
            margin = max(rule("pSD_c"), rule("pSD_i1"))
            canvas.rect("pSD", x - margin, y0 - margin, right + margin, y0 + width + margin)
        for index, node in enumerate(nodes):
            if node is None:
                continue
            if index == 0:
                centre = x + rule("Cnt_c") + rule("Cnt_a") / 2
            elif index == len(nodes) - 1:
                centre = right - rule("Cnt_c") - rule("Cnt_a") / 2
            else:
                centre = (positions[index - 1] + length + positions[index]) / 2
            cuts = Box(centre - rule("Cnt_a") / 2, y0 + rule("Cnt_c"), centre + rule("Cnt_a") / 2, y0 + width - rule("Cnt_c"))
            contacts(canvas, cuts)
            half = rule("Cnt_a") / 2
            top = cuts.y1 + rule("M1_c1")
            bottom_edge = cuts.y0 - rule("M1_c1")
            if node in ("iovss", "iovdd"):
                rail = rows["vss_rail"] if node == "iovss" else rows["vdd_rail"]
                if rail.y0 > top:
                    top = rail.yc
                else:
                    bottom_edge = rail.yc
            elif node == gate.output:
                line = rows["output"]
                if line.y0 > top:
                    top = line.y1
                else:
                    bottom_edge = line.y0
            else:
                raise LayoutError(f"{gate.name}: node {node} is neither a rail nor the output")
            canvas.rect("Metal1", centre - half, bottom_edge, centre + half, top)

    # poly columns
    poly_bottom = rows["n"] - rule("Gat_c")
    poly_top = rows["p"] + rows["p_height"] + rule("Gat_c")
    groups = {}
    for index, net in enumerate(columns):
        canvas.rect("GatPoly", positions[index], poly_bottom, positions[index] + length, poly_top)
        groups.setdefault(net, []).append(index)
    layout = GateLayout()
    pad_line = rows["input"]
    for net, indices in groups.items():
        first, last = indices[0], indices[-1]
        if len(indices) > 1:
            reach = rule("Cnt_a") / 2 + rule("Cnt_d")
            canvas.rect("GatPoly", positions[first], pad_line.yc - reach, positions[last] + length, pad_line.yc + reach)
        centre = positions[first] + length / 2
        reach = rule("Cnt_a") / 2 + rule("Cnt_d")
        pad = Box(centre - reach, pad_line.yc - reach, centre + reach, pad_line.yc + reach)
        canvas.box("GatPoly", pad)
        cut = Box(centre - rule("Cnt_a") / 2, pad_line.yc - rule("Cnt_a") / 2, centre + rule("Cnt_a") / 2, pad_line.yc + rule("Cnt_a") / 2)
        canvas.box("Cont", Box(canvas.snap(cut.x0), canvas.snap(cut.y0), canvas.snap(cut.x0) + rule("Cnt_a"), canvas.snap(cut.y0) + rule("Cnt_a")))
        metal = pad_box(canvas, canvas.snap(cut.x0) + rule("Cnt_a") / 2, canvas.snap(cut.y0) + rule("Cnt_a") / 2)
        canvas.box("Metal1", metal)
        layout.pins[net] = metal

    # output line
    output_nodes = []
    for nodes in (gate.n_nodes, gate.p_nodes):
        for index, node in enumerate(nodes):
            if node == gate.output:
                if index == 0:
                    output_nodes.append(x + rule("Cnt_c") + rule("Cnt_a") / 2)
                elif index == len(nodes) - 1:
                    output_nodes.append(right - rule("Cnt_c") - rule("Cnt_a") / 2)
                else:
                    output_nodes.append((positions[index - 1] + length + positions[index]) / 2)
    line = rows["output"]
    half = min_via_box(canvas, 0, 0).width / 2
    pin_x = max(output_nodes)
    canvas.rect("Metal1", min(output_nodes) - half, line.y0, pin_x + half, line.y1)
    layout.pins[gate.output] = Box(pin_x - half, line.y0, pin_x + half, line.y1)
    layout.right = right
    return layout
