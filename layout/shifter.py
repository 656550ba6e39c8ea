from layout.devices import Box, LayoutError, contacts, cut_array, min_via_box, pad_box, sd_widths, tap_strip, via_stack


class ShifterLayout:
    def __init__(self):
        self.pins = {}
        self.rails = {}
        self.columns = {}
        self.outline = None


def cut_centre(canvas, left, right, index, count):
    """The x of the contact column of diffusion region index, at the outer edge for the two ends."""
    rule = canvas.rule
    if index == 0:
        return left + rule("Cnt_c") + rule("Cnt_a") / 2
    if index == count - 1:
        return right - rule("Cnt_c") - rule("Cnt_a") / 2
    return (left + right) / 2


def transistors(canvas, x, y, height, length, spans):
    """Activ from (x, y) with a gate of length between every two diffusion regions of the given widths.

    Each region gets a column of contacts under a Metal1 strip. Returns the strips and the gate ranges in x.
    """
    rule = canvas.rule
    length = canvas.snap(length)
    regions, gates = [], []
    cursor = x
    for index, span in enumerate(spans):
        regions.append((cursor, cursor + span))
        cursor += span
        if index + 1 < len(spans):
            gates.append((cursor, cursor + length))
            cursor += length
    canvas.rect("Activ", x, y, cursor, y + height)
    strips = []
    for index, (left, right) in enumerate(regions):
        centre = cut_centre(canvas, left, right, index, len(regions))
        cuts = Box(centre - rule("Cnt_a") / 2, y + rule("Cnt_c"), centre + rule("Cnt_a") / 2, y + height - rule("Cnt_c"))
        contacts(canvas, cuts)
        strips.append(Box(cuts.x0, cuts.y0 - rule("M1_c1"), cuts.x1, cuts.y1 + rule("M1_c1")))
    return strips, gates, Box(x, y, cursor, y + height)


def poly_pad(canvas, gate, centre_y):
    """A contacted poly pad on a gate column at centre_y; returns the contact's centre."""
    rule = canvas.rule
    reach = rule("Cnt_a") / 2 + rule("Cnt_d")
    centre_x = (gate[0] + gate[1]) / 2
    canvas.rect("GatPoly", min(gate[0], centre_x - reach), centre_y - reach, max(gate[1], centre_x + reach), centre_y + reach)
    x0 = canvas.snap(centre_x - rule("Cnt_a") / 2)
    y0 = canvas.snap(centre_y - rule("Cnt_a") / 2)
    canvas.rect("Cont", x0, y0, x0 + rule("Cnt_a"), y0 + rule("Cnt_a"))
    return x0 + rule("Cnt_a") / 2, y0 + rule("Cnt_a") / 2


def end_width(canvas, length):
    """An end region wide enough that a gate's Metal1 pad clears the end's contact strip."""
    rule = canvas.rule
    end, _ = sd_widths(canvas)
    pad_half = min_via_box(canvas, 0, 0).width / 2
    return canvas.snap_up(max(end, rule("Cnt_c") + rule("Cnt_a") + rule("M1_b") + pad_half - length / 2))


def middle_width(canvas, length):
    rule = canvas.rule
    _, between = sd_widths(canvas)
    pad_half = min_via_box(canvas, 0, 0).width / 2
    return canvas.snap_up(max(between, 2 * (rule("Cnt_a") / 2 + rule("M1_b") + pad_half - length / 2)))


def draw(canvas, shift, x, y, rail, vss_band, vdd_band, strap_x):
    """The level shifter with the left edge of its hv NMOS at x and its iovss tap rail, rail tall, from y.

    The hv pair sits in ThickGateOx on its own p-tap (iovss) and n-tap (iovdd) rails, and the lv inverter sits
    above it, out of the oxide, with its own NWell tied to vdd. vss and vdd reach their Metal3 bands (y0, y1)
    through via stacks at strap_x, left of the devices.
    """
    rule = canvas.rule
    size = shift.sizes
    result = ShifterLayout()
    line_half = min_via_box(canvas, 0, 0).height / 2
    pad_half = pad_box(canvas, 0, 0).height / 2
    wide = min_via_box(canvas, 0, 0).width / 2

    # hv rows: out_b | in | iovss | in_b | out over out_b | out | iovdd | out_b | out
    down_length, up_length = size["pull_down_l"], size["pull_up_l"]
    n_spans = [end_width(canvas, down_length), middle_width(canvas, down_length), end_width(canvas, down_length)]
    p_spans = [end_width(canvas, up_length), middle_width(canvas, up_length), end_width(canvas, up_length)]
    n_total = sum(n_spans) + 2 * canvas.snap(down_length)
    p_total = sum(p_spans) + 2 * canvas.snap(up_length)
    if n_total < p_total:
        n_spans[-1] += p_total - n_total
    else:
        p_spans[-1] += n_total - p_total
    width = max(n_total, p_total)

    n_bottom = y + canvas.snap_up(rail + rule("pSD_c1") + rule("Cnt_g2") + max(rule("pSD_j1"), rule("pSD_d")))
    n_top = n_bottom + size["pull_down"]
    gate_line = canvas.snap_up(n_top + rule("Cnt_e") + rule("Cnt_a") / 2)
    out_line = canvas.snap_up(gate_line + pad_half + rule("M1_b") + line_half)
    out_b_line = canvas.snap_up(out_line + 2 * line_half + rule("M1_b"))
    p_bottom = canvas.snap_up(max(out_b_line + line_half + rule("M1_b") - rule("Cnt_c") + rule("M1_c1"),
                                  out_b_line + rule("Cnt_a") / 2 + rule("Cnt_e"),
                                  n_top + rule("NW_d1") + rule("NW_c1")))
    p_top = p_bottom + size["pull_up"]
    tap_bottom = canvas.snap_up(p_top + max(rule("pSD_i1"), rule("pSD_c")) + rule("pSD_d1") + 0.05)

    n_strips, n_gates, _ = transistors(canvas, x, n_bottom, size["pull_down"], down_length, n_spans)
    p_strips, p_gates, p_active = transistors(canvas, x, p_bottom, size["pull_up"], up_length, p_spans)
    margin = max(rule("pSD_c"), rule("pSD_i1"))
    canvas.box("pSD", p_active.grown(margin))

    # taps, well and oxide
    edge = rule("NW_e1")
    ptap = tap_strip(canvas, Box(x - edge, y, x + width + edge, y + rail), "ptap")
    ntap = tap_strip(canvas, Box(x, tap_bottom, x + width, tap_bottom + rail), "ntap")
    well_top = tap_bottom + rail + edge
    canvas.rect("NWell", x - edge, p_bottom - rule("NW_c1"), x + width + edge, well_top)
    canvas.rect("ThickGateOx", x - edge - rule("TGO_a"), y - rule("TGO_a"), x + width + edge + rule("TGO_a"), well_top)
    inset = rule("Cnt_c") - rule("M1_c1")
    result.rails["iovss"] = Box(ptap.x0, ptap.y0 + inset, ptap.x1, ptap.y1 - inset)
    result.rails["iovdd"] = Box(ntap.x0, ntap.y0 + inset, ntap.x1, ntap.y1 - inset)

    # sources to the rails, drains joined between the rows
    source = n_strips[1]
    canvas.rect("Metal1", source.x0, result.rails["iovss"].yc, source.x1, source.y1)
    source = p_strips[1]
    canvas.rect("Metal1", source.x0, source.y0, source.x1, result.rails["iovdd"].yc)
    for index in (0, 2):
        low, high = n_strips[index], p_strips[index]
        canvas.rect("Metal1", low.x0, low.y0, low.x1, high.y1)

    # gates: c2p and in_b on pads for the columns from above, the cross-coupled pair on two lines
    for gate in n_gates:
        canvas.rect("GatPoly", gate[0], n_bottom - rule("Gat_c"), gate[1], gate_line)
    for gate, line in zip(p_gates, (out_line, out_b_line)):
        canvas.rect("GatPoly", gate[0], line, gate[1], p_top + rule("Gat_c"))
    for net, gate in zip(("in", "in_b"), n_gates):
        centre = poly_pad(canvas, gate, gate_line)
        result.pins[net] = canvas.box("Metal1", pad_box(canvas, *centre))
    for gate, line, strip in zip(p_gates, (out_line, out_b_line), (n_strips[2], n_strips[0])):
        centre_x, _ = poly_pad(canvas, gate, line)
        left, right = sorted((centre_x, strip.xc))
        canvas.rect("Metal1", left - wide, line - line_half, right + wide, line + line_half)
    result.pins["out_b"] = Box(n_strips[0].x0, n_bottom, n_strips[0].x1, n_top)

    # lv inverter, its gate over the column to the c2p pad and its drain over the one to the in_b pad
    column_in = result.pins["in"].xc
    column_in_b = result.pins["in_b"].xc
    lv_length = canvas.snap(size["input_l"])
    end, _ = sd_widths(canvas)
    lv_gate = (canvas.snap(column_in - lv_length / 2), canvas.snap(column_in - lv_length / 2) + lv_length)
    drain_edge = canvas.snap_up(column_in_b + rule("Cnt_a") / 2 + rule("Cnt_c"))
    spans = [end, drain_edge - lv_gate[1]]
    lv_left = lv_gate[0] - end

    vss_line = canvas.snap_up(max(well_top + rule("M1_b"), vss_band[0] + pad_half - rail / 2 + 0.05))
    lv_n_bottom = canvas.snap_up(max(vss_line + rail + rule("M1_b") - rule("Cnt_c") + rule("M1_c1"),
                                     well_top + max(rule("NW_d"), rule("TGO_d"), rule("TGO_b")) + rule("Gat_c")))
    lv_n_top = lv_n_bottom + size["input_n"]
    lv_line = canvas.snap_up(max(lv_n_top + rule("Cnt_e") + rule("Cnt_a") / 2,
                                 lv_n_top - rule("Cnt_c") + rule("M1_c1") + rule("M1_b") + pad_half))
    lv_p_bottom = canvas.snap_up(max(lv_line + pad_half + rule("M1_b") - rule("Cnt_c") + rule("M1_c1"),
                                     lv_line + rule("Cnt_a") / 2 + rule("Cnt_e"),
                                     lv_n_top + rule("NW_d") + rule("NW_c"),
                                     well_top + rule("NW_b1") + rule("NW_c")))
    lv_p_top = lv_p_bottom + size["input_p"]
    lv_tap = canvas.snap_up(lv_p_top + max(rule("pSD_i"), rule("pSD_c")) + rule("pSD_d1") + 0.05)
    if vss_line + rail > vss_band[1]:
        raise LayoutError(f"the level shifter's vss line at {vss_line:.2f} um is above the vss band")

    lv_n_strips, _, _ = transistors(canvas, lv_left, lv_n_bottom, size["input_n"], lv_length, spans)
    lv_p_strips, _, lv_p_active = transistors(canvas, lv_left, lv_p_bottom, size["input_p"], lv_length, spans)
    canvas.box("pSD", lv_p_active.grown(max(rule("pSD_c"), rule("pSD_i"))))
    canvas.rect("GatPoly", lv_gate[0], lv_n_bottom - rule("Gat_c"), lv_gate[1], lv_p_top + rule("Gat_c"))
    centre = poly_pad(canvas, lv_gate, lv_line)
    result.pins["c2p"] = canvas.box("Metal1", pad_box(canvas, *centre))

    # vdd tap and well, and the supply lines
    lv_ntap = tap_strip(canvas, Box(strap_x - wide, lv_tap, lv_p_active.x1, lv_tap + rail), "ntap")
    canvas.rect("NWell", min(lv_ntap.x0 - rule("NW_e"), lv_p_active.x0 - rule("NW_c")), lv_p_bottom - rule("NW_c"),
                max(lv_ntap.x1 + rule("NW_e"), lv_p_active.x1 + rule("NW_c")), lv_tap + rail + rule("NW_e"))
    canvas.rect("Metal1", strap_x - wide, vss_line, lv_n_strips[0].x1, vss_line + rail)
    canvas.rect("Metal1", lv_n_strips[0].x0, vss_line + rail / 2, lv_n_strips[0].x1, lv_n_strips[0].y1)
    canvas.rect("Metal1", lv_p_strips[0].x0, lv_p_strips[0].y0, lv_p_strips[0].x1, lv_tap + rail / 2)
    drain_low, drain_high = lv_n_strips[1], lv_p_strips[1]
    canvas.rect("Metal1", drain_low.x0, drain_low.y0, drain_low.x1, drain_high.y1)
    result.pins["in_b_drain"] = canvas.box("Metal1", min_via_box(canvas, column_in_b, lv_line))

    via_stack(canvas, pad_box(canvas, strap_x, vss_line + rail / 2, "Via2"), "Metal1", "Metal3")
    vdd_y = canvas.snap_up(vdd_band[0] + pad_half + 0.05)
    cut_array(canvas, "Via1", min_via_box(canvas, strap_x, lv_tap + rail / 2).grown(-rule("V1_c1")), rule("V1_a"), rule("V1_b"))
    canvas.rect("Metal2", strap_x - wide, lv_tap + rail / 2 - wide, strap_x + wide, vdd_y + pad_half)
    via_stack(canvas, pad_box(canvas, strap_x, vdd_y, "Via2"), "Metal2", "Metal3")

    # in_b drops on Metal2 from the lv drain to its hv gate
    for point in ((column_in, gate_line), (column_in, lv_line), (column_in_b, gate_line), (column_in_b, lv_line)):
        via1(canvas, *point)
    half = stub_half(canvas)
    canvas.rect("Metal2", column_in_b - half, gate_line - via_end(canvas), column_in_b + half, lv_line + via_end(canvas))

    result.columns = {"in": column_in, "in_b": column_in_b}
    result.outline = Box(x - edge - rule("TGO_a"), y, x + width + edge + rule("TGO_a"), lv_tap + rail + rule("NW_e"))
    return result


def via1(canvas, x, y):
    rule = canvas.rule
    cut_array(canvas, "Via1", min_via_box(canvas, x, y).grown(-rule("V1_c1")), rule("V1_a"), rule("V1_b"))


def stub_half(canvas):
    """Half the width of a Metal2 column that lands on one Via1 cut."""
    return canvas.snap_up(canvas.rule("V1_a") + 2 * canvas.rule("Mn_c")) / 2


def via_end(canvas):
    return canvas.rule("V1_a") / 2 + canvas.rule("Vn_c1")
