from cells.netlist import BODY, MODELS, NetlistError, check_keys, number, spice_number

NAME = "ugs_shift"
PORTS = ["in", "out", "out_b", "iovdd", "iovss", "vdd", "vss"]
LV_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
# The substrate is tapped to iovss alone, so the lv NMOS body is iovss while its source is vss.
LV_BODY = {"nmos": "iovss", "pmos": "vdd"}
KEYS = ["input_n", "input_p", "input_l", "pull_down", "pull_down_l", "pull_up", "pull_up_l"]


class Shifter:
    """c2p's 1.2 V domain to iovdd: an lv inverter at vdd, then hv pull-downs driven from the vdd domain
    against a cross-coupled hv PMOS pair."""

    def __init__(self, table):
        if not isinstance(table, dict):
            raise NetlistError("sizes: missing [shift]")
        check_keys(table, KEYS, "shift")
        self.sizes = {key: number(table, key, "shift") for key in KEYS}

    def devices(self):
        """(name, kind, model, drain, gate, source, body, width, length) of each device, by port name."""
        size = self.sizes
        return [
            ("input_n", "nmos", LV_MODELS["nmos"], "in_b", "in", "vss", LV_BODY["nmos"], size["input_n"], size["input_l"]),
            ("input_p", "pmos", LV_MODELS["pmos"], "in_b", "in", "vdd", LV_BODY["pmos"], size["input_p"], size["input_l"]),
            ("down_out", "nmos", MODELS["nmos"], "out", "in_b", "iovss", BODY["nmos"], size["pull_down"], size["pull_down_l"]),
            ("down_out_b", "nmos", MODELS["nmos"], "out_b", "in", "iovss", BODY["nmos"], size["pull_down"], size["pull_down_l"]),
            ("up_out", "pmos", MODELS["pmos"], "out", "out_b", "iovdd", BODY["pmos"], size["pull_up"], size["pull_up_l"]),
            ("up_out_b", "pmos", MODELS["pmos"], "out_b", "out", "iovdd", BODY["pmos"], size["pull_up"], size["pull_up_l"]),
        ]

    def subcircuit(self):
        lines = [f".SUBCKT {NAME} {' '.join(PORTS)}",
                 "*.PININFO in:I out:O out_b:O iovdd:B iovss:B vdd:B vss:B"]
        for name, _, model, drain, gate, source, body, width, length in self.devices():
            lines.append(f"M{name} {drain} {gate} {source} {body} {model} m=1 w={spice_number(width)} "
                         f"l={spice_number(length)} ng=1")
        lines.append(".ENDS")
        return lines
