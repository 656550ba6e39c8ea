import sys
import tomllib

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
BODY = {"nmos": "iovss", "pmos": "iovdd"}


class NetlistError(Exception):
    pass


def load_sizes(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such sizes file")
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{path}: not TOML ({error})")


def number(table, key, where):
    if key not in table:
        raise NetlistError(f"{where}: missing parameter {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise NetlistError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def check_keys(table, allowed, where):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise NetlistError(f"{where}: unknown parameter {', '.join(unknown)}")


class Gate:
    """A static hv CMOS gate drawn as poly columns shared by an NMOS and a PMOS row.

    columns: the input net of each poly column, left to right.
    n_nodes, p_nodes: the diffusion node left of, between and right of the columns
    (one more than the columns); None marks an uncontacted node inside a series stack.
    A gate of one row only (a split last stage or a level switch) has None for the other row's nodes.
    length: the gate's own channel length, or None for the cell's logic length.
    """

    def __init__(self, name, kind, columns, n_nodes, p_nodes, output, n_width, p_width, length=None):
        self.name = name
        self.kind = kind
        self.columns = columns
        self.n_nodes = n_nodes
        self.p_nodes = p_nodes
        self.output = output
        self.n_width = n_width
        self.p_width = p_width
        self.length = length

    def inputs(self):
        return list(dict.fromkeys(self.columns))

    def transistors(self, length):
        length = self.length or length
        found = []
        for row, nodes, width in (("nmos", self.n_nodes, self.n_width), ("pmos", self.p_nodes, self.p_width)):
            if nodes is None:
                continue
            for index, gate in enumerate(self.columns):
                left = nodes[index] or f"{self.name}_{row[0]}{index}"
                right = nodes[index + 1] or f"{self.name}_{row[0]}{index + 1}"
                found.append((row, right, gate, left, width, length))
        return merged(found)


def merged(transistors):
    """Join fingers that are one device: same gate and the same pair of nodes."""
    totals = {}
    for row, drain, gate, source, width, length in transistors:
        key = (row, gate, tuple(sorted((drain, source))), length)
        totals[key] = totals.get(key, 0.0) + width
    return [(row, pair[0], gate, pair[1], width, length) for (row, gate, pair, length), width in totals.items()]


def inverter(name, a, y, n_width, p_width, fingers=1, length=None):
    columns = [a] * fingers
    n_nodes = ["iovss" if k % 2 == 0 else y for k in range(fingers + 1)]
    p_nodes = ["iovdd" if k % 2 == 0 else y for k in range(fingers + 1)]
    return Gate(name, "inv", columns, n_nodes, p_nodes, y, n_width, p_width, length)


def nand(name, inputs, y, n_width, p_width):
    count = len(inputs)
    n_nodes = [y] + [None] * (count - 1) + ["iovss"]
    p_nodes = ["iovdd" if k % 2 == 0 else y for k in range(count + 1)]
    return Gate(name, f"nand{count}", list(inputs), n_nodes, p_nodes, y, n_width, p_width)


def nor(name, inputs, y, n_width, p_width):
    count = len(inputs)
    n_nodes = ["iovss" if k % 2 == 0 else y for k in range(count + 1)]
    p_nodes = ["iovdd"] + [None] * (count - 1) + [y]
    return Gate(name, f"nor{count}", list(inputs), n_nodes, p_nodes, y, n_width, p_width)


def half(name, row, a, y, source, width, fingers=1, length=None):
    """Fingers of one device type from source to y, the other row left empty."""
    columns = [a] * fingers
    nodes = [source if k % 2 == 0 else y for k in range(fingers + 1)]
    if row == "nmos":
        return Gate(name, "n", columns, nodes, None, y, width, 0.0, length)
    return Gate(name, "p", columns, None, nodes, y, 0.0, width, length)


def gate_lines(gates, length):
    """The CDL device lines of static gates, numbered within each gate."""
    lines = []
    for gate in gates:
        for count, (row, drain, input_net, source, width, gate_length) in enumerate(gate.transistors(length)):
            lines.append(f"M{gate.name}_{count} {drain} {input_net} {source} {BODY[row]} {MODELS[row]} "
                         f"m=1 w={spice_number(width)} l={spice_number(gate_length)} ng=1")
    return lines


def spice_number(value):
    return f"{value:.6g}u"


def fail(program, error):
    print(f"{program}: {error}", file=sys.stderr)
    sys.exit(1)
