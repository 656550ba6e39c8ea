import argparse
import sys
from pathlib import Path

import gdstk
import numpy

from cells.seg import FILLER, PAD, net_name, row
from layout.devices import METALS, write_gds
from tech.kitfiles import KitError, default_pdk_root
from tech.read_rules import MissingEntry, load as load_rules

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"


class SegmentError(Exception):
    pass


def segment(cell_name, own_gds, kit_gds, tech):
    """The test row of cells.seg's order, with every port of the row labelled on a pin of its part."""
    kit = {cell.name: cell for cell in gdstk.read_gds(str(kit_gds)).cells}
    own = {cell.name: cell for cell in gdstk.read_gds(str(own_gds)).cells}
    for name, found in ((FILLER, kit), (PAD, kit), (cell_name, own)):
        if name not in found:
            raise SegmentError(f"no cell {name} in the layout read for it")
    clash = set(kit) & set(own)
    if clash:
        raise SegmentError(f"cell names in both layouts: {', '.join(sorted(clash))}")

    width = {FILLER: 1.0, PAD: 80.0, cell_name: own_width(own[cell_name])}
    layers = metal_layers(tech)
    top = gdstk.Cell(f"seg_{cell_name}")
    labelled = set()
    x = 0.0
    for position, (name, mirrored) in enumerate(row(cell_name)):
        master = kit.get(name) or own[name]
        if mirrored:
            top.add(gdstk.Reference(master, (x + width[name], 0.0), rotation=numpy.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(master, (x, 0.0)))
        for port, metal, point, shape in pins(master, layers):
            net = net_name(port, position)
            if net in labelled:
                continue
            labelled.add(net)
            point, shape = placed(point, x, width[name], mirrored), placed(shape, x, width[name], mirrored)
            pin_layer, text_layer = layers[metal]["pin"], layers[metal]["text"]
            top.add(gdstk.Polygon(shape, layer=pin_layer[0], datatype=pin_layer[1]))
            top.add(gdstk.Label(net, tuple(point), layer=text_layer[0], texttype=text_layer[1]))
        x += width[name]

    return [top, *top.dependencies(True)]


def metal_layers(tech):
    try:
        return {metal: {kind: tech.layer(f"{metal}.{kind}") for kind in ("drawing", "pin", "text")}
                for metal in METALS}
    except MissingEntry as error:
        raise SegmentError(str(error)) from None


def pins(master, layers):
    """One pin a port of a part: the lowest metal that labels it, the label's point and the pin shape under it."""
    by_text = {layer["text"]: metal for metal, layer in layers.items()}
    found = {}
    for label in master.labels:
        metal = by_text.get((label.layer, label.texttype))
        if metal is None:
            continue
        rank = METALS.index(metal)
        if label.text in found and found[label.text][0] <= rank:
            continue
        pin_layer = layers[metal]["pin"]
        shapes = [polygon for polygon in master.get_polygons(layer=pin_layer[0], datatype=pin_layer[1])
                  if polygon.contain(label.origin)]
        if not shapes:
            raise SegmentError(f"{master.name}: label {label.text} on {metal} lies on no {metal} pin")
        found[label.text] = (rank, metal, numpy.array(label.origin), shapes[0].points)
    return [(port, metal, point, shape) for port, (_, metal, point, shape) in found.items()]


def placed(points, x, width, mirrored):
    points = numpy.array(points, dtype=float)
    if mirrored:
        points[..., 0] = x + width - points[..., 0]
    else:
        points[..., 0] = x + points[..., 0]
    return points


def own_width(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6:
        raise SegmentError(f"{cell.name} does not start at x = 0")
    return round(x1, 3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="place a cell between kit pads and fillers, with its ports labelled")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--kit-gds", default=str(Path(default_pdk_root()) / KIT_GDS))
    parser.add_argument("--rules", default=str(ROOT / "tech" / "rules.toml"))
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)
    own_gds = arguments.gds or ROOT / "build" / "gds" / f"{arguments.cell}.gds"
    out = Path(arguments.out or ROOT / "build" / "seg" / f"seg_{arguments.cell}.gds")
    try:
        for path in (own_gds, arguments.kit_gds):
            if not Path(path).is_file():
                raise SegmentError(f"{path}: no such layout")
        write_gds(segment(arguments.cell, own_gds, arguments.kit_gds, load_rules(arguments.rules)), out)
    except (SegmentError, KitError, OSError) as error:
        print(f"seg: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
