from layout.devices import METALS, VIAS, Box, via

BAND_METALS = METALS[2:]


def load_templates(rules_path, padring_path):
    from tech.read_io_lef import load as load_padring
    from tech.read_rules import load as load_rules
    return load_rules(rules_path), load_padring(padring_path)


def bands_by_net(slot):
    found = {}
    for band in slot["band"]:
        found.setdefault(band["net"], []).append((band["layer"], float(band["y"][0]), float(band["y"][1])))
    return found


def draw_slot(canvas, slot, width=None, via_pitch=10.0, via_length=3.0, pieces=None, edge_clearance=2.0):
    """Every ring band of the template across the full width, the layers of a net joined where they overlap.

    pieces maps (net, layer) to the x ranges in which that band is drawn instead of the full width. Vias
    between two bands lie where both are drawn, and stay edge_clearance from the side edges.
    """
    width = width or slot["width"]
    height = slot["height"]
    pieces = pieces or {}
    full = (0.0, width)
    canvas.rect("prBoundary.boundary", 0, 0, width, height)
    drawn = []
    for net, bands in sorted(bands_by_net(slot).items()):
        for layer, y0, y1 in bands:
            if layer not in BAND_METALS:
                raise ValueError(f"band of {net} on {layer}, which is not a ring metal")
            for x0, x1 in pieces.get((net, layer), [full]):
                box = canvas.rect(layer, x0, y0, x1, y1)
                canvas.pin(layer, box, net)
                drawn.append((net, layer, box))

        # vias between overlapping bands of one net
        for lower, upper in zip(BAND_METALS, BAND_METALS[1:]):
            via_name = VIAS[METALS.index(lower)]
            for layer_a, a0, a1 in bands:
                if layer_a != lower:
                    continue
                for layer_b, b0, b1 in bands:
                    if layer_b != upper:
                        continue
                    low, high = max(a0, b0), min(a1, b1)
                    if high - low < 2.0:
                        continue
                    for span in spans_of_both(pieces.get((net, lower), [full]), pieces.get((net, upper), [full])):
                        if span == full:
                            x = via_pitch / 2
                            while x + via_length <= width - 2.0:
                                via(canvas, Box(x, low + 0.5, x + via_length, high - 0.5), via_name)
                                x += via_pitch
                        else:
                            left, right = max(span[0], edge_clearance), min(span[1], width - edge_clearance)
                            via(canvas, Box(left, low + 0.5, right, high - 0.5), via_name)
    return drawn


def spans_of_both(first, second):
    found = []
    for a0, a1 in first:
        for b0, b1 in second:
            low, high = max(a0, b0), min(a1, b1)
            if high > low:
                found.append((low, high))
    return found


def draw_pad(canvas, slot):
    """The pad pin on every layer the template gives it, joined by vias."""
    layers = {entry["layer"]: Box(*entry["rect"]) for entry in slot["pad"]}
    ordered = [metal for metal in METALS if metal in layers]
    if not ordered:
        raise ValueError("the template has no pad pin")
    for metal in ordered:
        canvas.pin(metal, layers[metal], "pad")
        canvas.box(metal, layers[metal])
    for lower, upper in zip(ordered, ordered[1:]):
        if METALS.index(upper) != METALS.index(lower) + 1:
            raise ValueError(f"pad layers {lower} and {upper} are not adjacent")
        box = layers[lower]
        x = box.x0 + 1.0
        while x + 4.0 <= box.x1 - 1.0:
            via(canvas, Box(x, box.y0, x + 4.0, box.y1), VIAS[METALS.index(lower)])
            x += 6.0
    return layers
