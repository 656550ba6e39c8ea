import argparse
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
FILLER = "sg13g2_Filler200"
PAD = "sg13g2_IOPadOut4mA"


class SegmentError(Exception):
    pass


def segment(cell_name, own_gds, kit_gds, slot_height=180.0):
    """A test row: the cell between kit pads and kit fillers, and beside itself, each way round.

    Order: pad, filler, cell, filler, pad, cell mirrored, pad, cell, cell mirrored.
    """
    kit = {cell.name: cell for cell in gdstk.read_gds(str(kit_gds)).cells}
    own = {cell.name: cell for cell in gdstk.read_gds(str(own_gds)).cells}
    for name, found in ((FILLER, kit), (PAD, kit), (cell_name, own)):
        if name not in found:
            raise SegmentError(f"no cell {name} in the layout read for it")
    clash = set(kit) & set(own)
    if clash:
        raise SegmentError(f"cell names in both layouts: {', '.join(sorted(clash))}")

    width = {FILLER: 1.0, PAD: 80.0, cell_name: own_width(own[cell_name])}
    parts = [(PAD, False), (FILLER, False), (cell_name, False), (FILLER, False), (PAD, False),
             (cell_name, True), (PAD, False), (cell_name, False), (cell_name, True)]
    top = gdstk.Cell(f"seg_{cell_name}")
    x = 0.0
    for name, mirrored in parts:
        master = kit.get(name) or own[name]
        if mirrored:
            top.add(gdstk.Reference(master, (x + width[name], 0.0), rotation=3.141592653589793, x_reflection=True))
        else:
            top.add(gdstk.Reference(master, (x, 0.0)))
        x += width[name]

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return library


def own_width(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6:
        raise SegmentError(f"{cell.name} does not start at x = 0")
    return round(x1, 3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="place a cell between kit pads and fillers for an abutment run")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--kit-gds", default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GDS))
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)
    own_gds = arguments.gds or ROOT / "build" / "gds" / f"{arguments.cell}.gds"
    out = Path(arguments.out or ROOT / "build" / "seg" / f"seg_{arguments.cell}.gds")
    try:
        for path in (own_gds, arguments.kit_gds):
            if not Path(path).is_file():
                raise SegmentError(f"{path}: no such layout")
        library = segment(arguments.cell, own_gds, arguments.kit_gds)
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".partial")
        library.write_gds(str(partial))
        partial.replace(out)
    except (SegmentError, OSError) as error:
        print(f"seg: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
