import argparse
from pathlib import Path

from cells import shifter
from cells.netlist import NetlistError, check_keys, fail, gate_lines, inverter, load_sizes, nand, nor, number
from tech.kitfiles import KitError, write_atomic

HERE = Path(__file__).resolve().parent
SIZES = HERE / "ugs_seq4.toml"
LEVELS = 4
SELECTS = [f"s{k}" for k in range(LEVELS + 1)]
PORTS = ["c2p"] + SELECTS + ["iovdd", "iovss", "vdd", "vss"]
# The gate cell drawn with 0.3 um fingers failed LVS in ugs_drv4, so no finger below 0.5 um is taken.
LEAST_FINGER = 0.5


class Seq4:
    def __init__(self, sizes):
        check_keys(sizes, ["shift", "logic", "gate", "delay"], "sizes")
        self.shifter = shifter.Shifter(sizes.get("shift"))
        logic = sizes.get("logic")
        if not isinstance(logic, dict):
            raise NetlistError("sizes: missing [logic]")
        check_keys(logic, ["l"], "logic")
        self.length = number(logic, "l", "logic")
        self.sizes = sizes
        self.delay = self.read_delay()
        self.gates = self.build_gates()

    def gate_size(self, name):
        table = self.sizes.get("gate", {}).get(name)
        if not isinstance(table, dict):
            raise NetlistError(f"sizes: missing [gate.{name}]")
        where = f"gate.{name}"
        check_keys(table, ["n", "p"], where)
        widths = number(table, "n", where), number(table, "p", where)
        if min(widths) < LEAST_FINGER:
            raise NetlistError(f"{where}: a finger narrower than {LEAST_FINGER:g} um cannot be drawn")
        return widths

    def read_delay(self):
        table = self.sizes.get("delay")
        if not isinstance(table, dict):
            raise NetlistError("sizes: missing [delay]")
        check_keys(table, ["stages", "n", "p", "l"], "delay")
        stages = number(table, "stages", "delay")
        # the slow stages invert and one fast inverter restores the sense, so their count is odd
        if stages != int(stages) or int(stages) % 2 == 0:
            raise NetlistError(f"delay: stages must be an odd whole number, not {table['stages']!r}")
        widths = number(table, "n", "delay"), number(table, "p", "delay")
        if min(widths) < LEAST_FINGER:
            raise NetlistError(f"delay: a finger narrower than {LEAST_FINGER:g} um cannot be drawn")
        lengths = table.get("l")
        if not isinstance(lengths, list) or len(lengths) != LEVELS:
            raise NetlistError(f"delay: l must be a list of {LEVELS} chain lengths, one a stage")
        for k, length in enumerate(lengths, start=1):
            if isinstance(length, bool) or not isinstance(length, (int, float)) or not length > 0:
                raise NetlistError(f"delay: the length of chain {k} must be a positive number, not {length!r}")
        return {"stages": int(stages), "n": widths[0], "p": widths[1], "l": [float(length) for length in lengths]}

    def build_gates(self):
        inverter_size = self.gate_size("inverter")
        stage_size = self.gate_size("stage")
        nor_size = self.gate_size("nor")
        select_size = self.gate_size("select")
        gates = []

        # shifted input, and its complement from it so that the two never disagree
        gates.append(inverter("up", "shifted_b", "up", *inverter_size))
        gates.append(inverter("down", "up", "down", *inverter_size))

        # Stage i wants to be set when c2p is high and stage i-1 has been set for a step delay, or when
        # stage i+1 has been set for a step delay.
        for i in range(1, LEVELS + 1):
            if i == 1:
                gates.append(nor("want_b1", ["up", "delayed2"], "want_b1", *nor_size))
                gates.append(inverter("want1", "want_b1", "want1", *inverter_size))
            elif i < LEVELS:
                gates.append(nor(f"set{i}", ["down", f"delayed_b{i - 1}"], f"set{i}", *nor_size))
                gates.append(nor(f"want_b{i}", [f"set{i}", f"delayed{i + 1}"], f"want_b{i}", *nor_size))
                gates.append(inverter(f"want{i}", f"want_b{i}", f"want{i}", *inverter_size))
            else:
                gates.append(nor(f"want{i}", ["down", f"delayed_b{i - 1}"], f"want{i}", *nor_size))
                gates.append(inverter(f"want_b{i}", f"want{i}", f"want_b{i}", *inverter_size))

        # The stage's pair of NAND gates moves stage_i first when it sets and stage_b_i first when it
        # clears, so every select is turned off before the next one is turned on.
        for i in range(1, LEVELS + 1):
            gates.append(nand(f"stage{i}", [f"want_b{i}", f"stage_b{i}"], f"stage{i}", *stage_size))
            gates.append(nand(f"stage_b{i}", [f"want{i}", f"stage{i}"], f"stage_b{i}", *stage_size))

        # Step delays. Each chain ends on a slow node, so two fast inverters give the delayed stage and its
        # complement, and no wire between the row pairs slows a chain. Each chain has a length of its own,
        # because the wiring of its stage and of the gates that it sets differs from level to level.
        delay = self.delay
        for i in range(1, LEVELS + 1):
            net = f"stage{i}"
            for k in range(1, delay["stages"] + 1):
                output = f"chain{i}_{k}"
                gates.append(inverter(output, net, output, delay["n"], delay["p"], length=delay["l"][i - 1]))
                net = output
            gates.append(inverter(f"delayed{i}", net, f"delayed{i}", *inverter_size))
            if i < LEVELS:
                gates.append(inverter(f"delayed_b{i}", f"delayed{i}", f"delayed_b{i}", *inverter_size))

        # One-hot selects: s_i needs stage i set and every higher stage clear. The pull-up of a pick grows with
        # its stack, so that every select rises as fast and the step delays stay even.
        pick_n, pick_p = self.gate_size("pick")
        for i in range(LEVELS + 1):
            higher = [f"stage{k}" for k in range(i + 1, LEVELS + 1)]
            inputs = ([f"stage_b{i}"] if i > 0 else []) + higher
            pull_up = pick_p * len(inputs) / 2
            if len(inputs) == 1:
                gates.append(inverter(f"pick{i}", inputs[0], f"pick{i}", pick_n, pull_up))
            else:
                gates.append(nor(f"pick{i}", inputs, f"pick{i}", pick_n, pull_up))
            gates.append(inverter(f"pick_b{i}", f"pick{i}", f"pick_b{i}", *inverter_size))
            gates.append(inverter(f"select{i}", f"pick_b{i}", f"s{i}", *select_size))
        return gates

    def cdl(self):
        lines = ["* generated by cells/ugs_seq4.py from cells/ugs_seq4.toml", ""]
        lines += self.shifter.subcircuit()
        lines += [
            "",
            f".SUBCKT ugs_seq4 {' '.join(PORTS)}",
            "*.PININFO c2p:I " + " ".join(f"{net}:O" for net in SELECTS) + " iovdd:B iovss:B vdd:B vss:B",
            f"Xshift c2p shifted shifted_b iovdd iovss vdd vss {shifter.NAME}",
        ]
        lines += gate_lines(self.gates, self.length)
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"


def load(path=SIZES):
    return Seq4(load_sizes(path))


def main():
    parser = argparse.ArgumentParser(description="write the ugs_seq4 schematic")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=str(HERE / "ugs_seq4.cdl"))
    arguments = parser.parse_args()
    try:
        write_atomic(arguments.out, load(arguments.sizes).cdl())
    except (NetlistError, KitError) as error:
        fail("ugs_seq4", error)


if __name__ == "__main__":
    main()
