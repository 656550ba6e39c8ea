import argparse
import json
import math
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from tech.kitfiles import KitError, default_pdk_root, is_number, kit_file, read_text, toml_value, write_atomic

RULES = [
    "grid",
    "NW_a", "NW_b", "NW_b1", "NW_c", "NW_c1", "NW_d", "NW_d1", "NW_e", "NW_e1", "NW_f", "NW_f1",
    "Act_a", "Act_b", "Act_c", "Act_d", "Act_e",
    "TGO_a", "TGO_b", "TGO_c", "TGO_d", "TGO_e", "TGO_f",
    "Gat_a", "Gat_a3", "Gat_a4", "Gat_b", "Gat_b1", "Gat_c", "Gat_d", "Gat_e",
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_e", "pSD_f", "pSD_g",
    "pSD_i", "pSD_i1", "pSD_j", "pSD_j1", "pSD_k", "pSD_l",
    "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d", "M1_e", "M1_f",
    "V1_a", "V1_b", "V1_b1", "V1_b1_nr", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_d", "Mn_e", "Mn_f",
    "Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c", "Vn_c1",
    "TV1_a", "TV1_b", "TV1_c", "TV1_d",
    "TM1_a", "TM1_b",
    "TV2_a", "TV2_b", "TV2_c", "TV2_d",
    "TM2_a", "TM2_b", "TM2_bR",
    "LU_a", "LU_b",
    "Mim_a", "Mim_b", "Mim_c", "Mim_d", "Mim_e", "Mim_f", "Mim_g", "Mim_gR",
]

LYP_LAYERS = [
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "NWell.drawing",
    "pSD.drawing", "nSD.drawing", "ThickGateOx.drawing",
    "Recog.diode", "Recog.esd", "prBoundary.boundary", "prBoundary.drawing",
    "MIM.drawing", "Vmim.drawing", "Substrate.drawing", "SalBlock.drawing",
    "PWell.block", "EXTBlock.drawing", "TEXT.drawing",
]

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

JSON_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MAP_FILE = "libs.tech/klayout/tech/sg13g2.map"
LYP_FILE = "libs.tech/klayout/tech/sg13g2.lyp"

DEFAULT_KIT = "ihp-sg13g2"
DEFAULT_OUT = Path(__file__).resolve().parent / "rules.toml"
BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")


class MissingEntry(KeyError):
    def __str__(self):
        return self.args[0]


class Tech(dict):
    def __init__(self, table, path="rules table"):
        super().__init__(table)
        self.path = str(path)

    def layer(self, name):
        try:
            return tuple(self["layers"][name]["gds"])
        except KeyError:
            raise MissingEntry(f"{self.path} has no layer {name!r}") from None

    def rule(self, name):
        try:
            return self["rules"][name]["value"]
        except KeyError:
            raise MissingEntry(f"{self.path} has no rule {name!r}") from None


def rule_source(key):
    return key.replace("_", ".", 1)


# kit files

def read_json_rules(path):
    def no_duplicates(pairs):
        table = {}
        for key, value in pairs:
            if key in table:
                raise KitError(f"duplicate key {key!r} in {path}")
            table[key] = value
        return table

    try:
        document = json.loads(read_text(path), object_pairs_hook=no_duplicates)
    except json.JSONDecodeError as error:
        raise KitError(f"garbled JSON in {path}: {error}") from None
    drc_rules = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(drc_rules, dict):
        raise KitError(f"no \"drc_rules\" table in {path}")

    rules = {}
    for key in RULES:
        if key not in drc_rules:
            raise KitError(f"rule {key} not found in {path}")
        value = drc_rules[key]
        if not is_number(value):
            raise KitError(f"rule {key} in {path} is not a number: {value!r}")
        rules[key] = {"value": value, "source": rule_source(key)}
    return rules


def read_map(path):
    entries = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise KitError(f"{path} line {number}: cannot parse {text!r}")
        name, types, layer, datatype = fields
        entries.append((name, set(types.split(",")), (int(layer), int(datatype)), number))
    return entries


def map_layer(entries, path, name, wanted, unwanted=""):
    found = {gds for entry_name, types, gds, _ in entries
             if entry_name == name and wanted in types and unwanted not in types}
    label = f"{name} {wanted}" + (f" without {unwanted}" if unwanted else "")
    if not found:
        raise KitError(f"layer {label} not found in {path}")
    if len(found) > 1:
        raise KitError(f"layer {label} has more than one number in {path}: {sorted(found)}")
    return found.pop()


def read_lyp(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise KitError(f"garbled XML in {path}: {error}") from None

    layers = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip()
        if not name:
            continue
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if not match:
            raise KitError(f"{path}: layer {name} has unparsable source {source!r}")
        gds = (int(match[1]), int(match[2]))
        if layers.get(name, gds) != gds:
            raise KitError(f"{path}: layer {name} is given twice with different numbers")
        layers[name] = gds
    return layers


def lyp_layer(layers, path, name):
    if name not in layers:
        raise KitError(f"layer {name} not found in {path}")
    return layers[name]


def read_kit(pdk_root, kit):
    json_path = kit_file(pdk_root, kit, JSON_FILE)
    map_path = kit_file(pdk_root, kit, MAP_FILE)
    lyp_path = kit_file(pdk_root, kit, LYP_FILE)

    rules = read_json_rules(json_path)
    entries = read_map(map_path)
    lyp = read_lyp(lyp_path)

    layers = {}
    for name in LYP_LAYERS:
        layers[name] = {"gds": list(lyp_layer(lyp, lyp_path, name)), "source": f"sg13g2.lyp {name}"}

    # metal stack from the map, checked against the lyp
    stack = []
    for metal, via in zip(METALS, VIAS + [None]):
        stack.append((f"{metal}.drawing", map_layer(entries, map_path, metal, "NET"), f"{metal} NET"))
        stack.append((f"{metal}.pin", map_layer(entries, map_path, metal, "PIN", "NET"), f"{metal} PIN"))
        stack.append((f"{metal}.text", map_layer(entries, map_path, "NAME", f"{metal}/PIN"),
                      f"NAME {metal}/PIN"))
        if via:
            stack.append((f"{via}.drawing", map_layer(entries, map_path, via, "VIA"), f"{via} VIA"))
    for name, gds, source in stack:
        lyp_gds = lyp_layer(lyp, lyp_path, name)
        if lyp_gds != gds:
            raise KitError(f"layer {name} is {gds[0]}/{gds[1]} in {map_path} "
                           f"but {lyp_gds[0]}/{lyp_gds[1]} in {lyp_path}")
        layers[name] = {"gds": list(gds), "source": f"sg13g2.map {source}"}

    return {"kit": kit, "layers": layers, "rules": rules}


# table text

def toml_key(key):
    return key if BARE_KEY.fullmatch(key) else json.dumps(key)


def render(table):
    lines = [
        "# generated by tech/read_rules.py from the kit's sg13g2_tech_default.json, sg13g2.map and sg13g2.lyp",
        f"kit = {toml_value(table['kit'])}",
        "",
        "[layers]",
    ]
    for name, layer in table["layers"].items():
        lines.append(f"{toml_key(name)} = {{gds = {toml_value(layer['gds'])}, "
                     f"source = {toml_value(layer['source'])}}}")
    lines += ["", "[rules]"]
    for name, rule in table["rules"].items():
        lines.append(f"{toml_key(name)} = {{value = {toml_value(rule['value'])}, "
                     f"source = {toml_value(rule['source'])}}}")
    return "\n".join(lines) + "\n"


# loading and checking

def check_shape(table, path):
    def fail(problem):
        raise KitError(f"garbled rules table {path}: {problem}")

    if not isinstance(table.get("kit"), str):
        fail("no kit name")
    for section in ("layers", "rules"):
        if not isinstance(table.get(section), dict):
            fail(f"no [{section}] table")
    for name, layer in table["layers"].items():
        gds = layer.get("gds") if isinstance(layer, dict) else None
        if not (isinstance(gds, list) and len(gds) == 2
                and all(isinstance(n, int) and not isinstance(n, bool) and n >= 0 for n in gds)):
            fail(f"layer {name} needs gds = [layer, datatype]")
        if not isinstance(layer.get("source"), str):
            fail(f"layer {name} has no source")
    for name, rule in table["rules"].items():
        if not (isinstance(rule, dict) and is_number(rule.get("value"))):
            fail(f"rule {name} needs a numeric value")
        if not isinstance(rule.get("source"), str):
            fail(f"rule {name} has no source")


def load(path=DEFAULT_OUT):
    path = Path(path)
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"garbled rules table {path}: {error}") from None
    check_shape(table, path)
    return Tech(table, path)


def compare(table, kit_values, tolerance=1e-9):
    differences = []
    if table["kit"] != kit_values["kit"]:
        differences.append(f"kit: table {table['kit']}, kit {kit_values['kit']}")

    for section in ("layers", "rules"):
        ours, theirs = table[section], kit_values[section]
        for name in theirs:
            if name not in ours:
                differences.append(f"{section} {name}: missing from table")
        for name in ours:
            if name not in theirs:
                differences.append(f"{section} {name}: not taken from the kit")
        for name in ours.keys() & theirs.keys():
            for field, value in ours[name].items():
                expected = theirs[name].get(field)
                if field == "value":
                    same = is_number(value) and math.isclose(value, expected, rel_tol=0, abs_tol=tolerance)
                else:
                    same = value == expected
                if not same:
                    differences.append(f"{section} {name} {field}: table {value!r}, kit {expected!r}")
    return sorted(differences)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the layer and rule table from the kit.")
    parser.add_argument("--pdk-root", default=default_pdk_root())
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)

    try:
        write_atomic(args.out, render(read_kit(args.pdk_root, args.kit)))
    except KitError as error:
        print(f"read_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
