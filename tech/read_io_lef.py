import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from tech.kitfiles import KitError, default_pdk_root, is_number, kit_file, read_text, toml_value, write_atomic

POWER_NETS = ["iovdd", "iovss", "vdd", "vss"]
PAD_PIN = "pad"
CORE_PIN = "c2p"

LEF_FILE = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"

DEFAULT_KIT = "ihp-sg13g2"
DEFAULT_CELL = "sg13g2_IOPadOut4mA"
DEFAULT_OUT = Path(__file__).resolve().parent / "padring.toml"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"
RECT_LINE = re.compile(rf"RECT\s+(?:MASK\s+\d+\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;")
SIZE_LINE = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")
EDGE_TOLERANCE = 1e-6


# lef blocks

class Lines:
    def __init__(self, path):
        self.path = path
        self.items = []
        for number, line in enumerate(read_text(path).splitlines(), 1):
            text = line.split("#", 1)[0].strip()
            if text:
                self.items.append((number, text))
        self.index = 0

    def next(self, block):
        if self.index >= len(self.items):
            raise KitError(f"{self.path}: {block} has no END")
        self.index += 1
        return self.items[self.index - 1]

    def error(self, number, problem):
        return KitError(f"{self.path} line {number}: {problem}")


def parse_rect(lines, number, text):
    match = RECT_LINE.fullmatch(text)
    if not match:
        raise lines.error(number, f"garbled RECT line {text!r}")
    x0, y0, x1, y1 = (float(value) for value in match.groups())
    return [min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)]


def parse_size(lines, number, text):
    match = SIZE_LINE.fullmatch(text)
    if not match:
        raise lines.error(number, f"garbled SIZE line {text!r}")
    return float(match[1]), float(match[2])


def skip_block(lines, name):
    while True:
        _, text = lines.next(name)
        if text.split() == ["END", name]:
            return


def read_site(lines, name):
    size = None
    while True:
        number, text = lines.next(f"SITE {name}")
        if text.split() == ["END", name]:
            if size is None:
                raise lines.error(number, f"SITE {name} has no SIZE")
            return size
        if text.startswith("SIZE"):
            size = parse_size(lines, number, text)


def read_port(lines, pin):
    shapes = []
    layer = None
    while True:
        number, text = lines.next(f"a PORT of pin {pin}")
        words = text.replace(";", " ; ").split()
        if words == ["END"]:
            return shapes
        if words[0] == "LAYER":
            if len(words) < 3 or words[-1] != ";":
                raise lines.error(number, f"garbled LAYER line {text!r}")
            layer = words[1]
        elif words[0] == "RECT":
            if layer is None:
                raise lines.error(number, "RECT before any LAYER")
            shapes.append((layer, parse_rect(lines, number, text)))
        elif words[0] in ("POLYGON", "PATH", "VIA"):
            raise lines.error(number, f"{words[0]} shapes in pin {pin} are not supported")


def read_pin(lines, name):
    ports = []
    while True:
        _, text = lines.next(f"PIN {name}")
        words = text.split()
        if words == ["END", name]:
            return ports
        if words == ["PORT"]:
            ports.append(read_port(lines, name))


def read_macro(lines, name):
    macro = {"size": None, "site": None, "pins": {}}
    while True:
        number, text = lines.next(f"MACRO {name}")
        words = text.replace(";", " ; ").split()
        if words == ["END", name]:
            return macro
        if words[0] == "SIZE":
            macro["size"] = parse_size(lines, number, text)
        elif words[0] == "SITE":
            if len(words) != 3 or words[2] != ";":
                raise lines.error(number, f"garbled SITE line {text!r}")
            macro["site"] = words[1]
        elif words[0] == "PIN" and len(words) == 2:
            macro["pins"][words[1]] = read_pin(lines, words[1])
        elif words == ["OBS"]:
            skip_obs(lines)


def skip_obs(lines):
    while True:
        _, text = lines.next("OBS")
        if text == "END":
            return


def read_lef(path, cell):
    lines = Lines(path)
    sites = {}
    macro = None
    while lines.index < len(lines.items):
        _, text = lines.next("the library")
        words = text.split()
        if words[0] == "SITE" and len(words) == 2:
            sites[words[1]] = read_site(lines, words[1])
        elif words[0] == "MACRO" and len(words) == 2:
            if words[1] == cell:
                macro = read_macro(lines, cell)
            else:
                skip_block(lines, words[1])
    if macro is None:
        raise KitError(f"no MACRO {cell} in {path}")
    return macro, sites


# slot template

def read_kit(pdk_root, kit, cell=DEFAULT_CELL):
    path = kit_file(pdk_root, kit, LEF_FILE)
    macro, sites = read_lef(path, cell)

    if macro["size"] is None:
        raise KitError(f"MACRO {cell} in {path} has no SIZE")
    width, height = macro["size"]
    if macro["site"] is None:
        raise KitError(f"MACRO {cell} in {path} has no SITE")
    if macro["site"] not in sites:
        raise KitError(f"SITE {macro['site']} of MACRO {cell} not defined in {path}")
    site_width, site_height = sites[macro["site"]]

    pins = macro["pins"]
    bands = []
    for net in POWER_NETS:
        if net not in pins:
            raise KitError(f"MACRO {cell} in {path} has no power pin {net}")
        for port in pins[net]:
            for layer, (x0, y0, x1, y1) in port:
                if abs(x0) > EDGE_TOLERANCE or abs(x1 - width) > EDGE_TOLERANCE:
                    raise KitError(f"pin {net} of MACRO {cell} in {path} has a {layer} rectangle "
                                   f"from x {x0} to {x1} that does not span the cell width {width}")
                bands.append({"net": net, "layer": layer, "y": [y0, y1]})
    bands.sort(key=band_key)

    if not pins.get(PAD_PIN):
        raise KitError(f"MACRO {cell} in {path} has no {PAD_PIN} pin")
    pad = [{"layer": layer, "rect": rect} for port in pins[PAD_PIN] for layer, rect in port]
    core = [{"layer": layer, "rect": rect} for port in pins.get(CORE_PIN, []) for layer, rect in port]

    return {
        "kit": kit,
        "cell": cell,
        "width": width,
        "height": height,
        "site": macro["site"],
        "site_width": site_width,
        "site_height": site_height,
        "band": bands,
        "pad": pad,
        "c2p": core,
    }


def band_key(band):
    return band["net"], band["layer"], band["y"]


def shape_key(shape):
    return shape["layer"], shape["rect"]


# table text


def render(table):
    lines = [
        f"# generated by tech/read_io_lef.py from the kit's sg13g2_io.lef, macro {table['cell']}",
    ]
    for key in ("kit", "cell", "width", "height", "site", "site_width", "site_height"):
        lines.append(f"{key} = {toml_value(table[key])}")
    for section, fields in (("band", ("net", "layer", "y")), ("pad", ("layer", "rect")),
                            ("c2p", ("layer", "rect"))):
        for entry in table[section]:
            lines += ["", f"[[{section}]]"]
            lines += [f"{field} = {toml_value(entry[field])}" for field in fields]
    return "\n".join(lines) + "\n"


# loading and checking

def check_shape(table, path):
    def fail(problem):
        raise KitError(f"garbled pad ring table {path}: {problem}")

    def numbers(value, count):
        return isinstance(value, list) and len(value) == count and all(is_number(n) for n in value)

    for key in ("kit", "cell", "site"):
        if not isinstance(table.get(key), str):
            fail(f"no {key}")
    for key in ("width", "height", "site_width", "site_height"):
        if not is_number(table.get(key)):
            fail(f"{key} is not a number")
    table.setdefault("c2p", [])
    for section in ("band", "pad", "c2p"):
        entries = table.get(section)
        if not isinstance(entries, list) or (section != "c2p" and not entries):
            fail(f"no [[{section}]] entries")
        for index, entry in enumerate(entries):
            if not (isinstance(entry, dict) and isinstance(entry.get("layer"), str)):
                fail(f"{section} {index} has no layer")
            if section == "band":
                if not (isinstance(entry.get("net"), str) and numbers(entry.get("y"), 2)):
                    fail(f"band {index} needs net and y = [bottom, top]")
            elif not numbers(entry.get("rect"), 4):
                fail(f"{section} {index} needs rect = [x0, y0, x1, y1]")


def load(path=DEFAULT_OUT):
    path = Path(path)
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"garbled pad ring table {path}: {error}") from None
    check_shape(table, path)
    return table


def compare(table, kit_values, tolerance=1e-9):
    def same(ours, theirs):
        if isinstance(ours, list):
            return (isinstance(theirs, list) and len(ours) == len(theirs)
                    and all(same(a, b) for a, b in zip(ours, theirs)))
        if is_number(ours) and is_number(theirs):
            return math.isclose(ours, theirs, rel_tol=0, abs_tol=tolerance)
        return ours == theirs

    differences = []
    for key in ("kit", "cell", "width", "height", "site", "site_width", "site_height"):
        if not same(table[key], kit_values[key]):
            differences.append(f"{key}: table {table[key]!r}, kit {kit_values[key]!r}")

    for section, key in (("band", band_key), ("pad", shape_key), ("c2p", shape_key)):
        ours = sorted(table.get(section, []), key=key)
        theirs = sorted(kit_values[section], key=key)
        if len(ours) != len(theirs):
            differences.append(f"{section}: table has {len(ours)} entries, kit {len(theirs)}")
        for mine, expected in zip(ours, theirs):
            label = " ".join([section] + [expected[field] for field in ("net", "layer") if field in expected])
            for field in expected:
                if not same(mine.get(field), expected[field]):
                    differences.append(f"{label} {field}: table {mine.get(field)!r}, kit {expected[field]!r}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pad slot template from the kit's IO LEF.")
    parser.add_argument("--pdk-root", default=default_pdk_root())
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--cell", default=DEFAULT_CELL)
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)

    try:
        write_atomic(args.out, render(read_kit(args.pdk_root, args.kit, args.cell)))
    except KitError as error:
        print(f"read_io_lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
