import argparse
import math
from pathlib import Path

from cells.netlist import (BODY, MODELS, NetlistError, check_keys, fail, gate_lines, inverter, load_sizes, nand,
                           number, spice_number)
from tech.kitfiles import KitError, write_atomic

HERE = Path(__file__).resolve().parent
SIZES = HERE / "ugs_drv4.toml"
PORTS = ["pad", "s0", "s1", "s2", "s3", "s4", "t1", "t2", "t3", "iovdd", "iovss", "vdd", "vss"]
LEVELS = 4
DIODE = {"w": 1.26, "l": 27.78}
# The gate cell drawn with 0.3 um fingers failed LVS, so no finger below the narrowest that passed is taken.
LEAST_FINGER = 0.5
STEP_KEYS = ["period_ns", "slow_ratio", "tolerance"]
# whether a corner takes the slow step period
CORNER_RATIOS = {"tt": False, "ss": True}


class Drv4:
    def __init__(self, sizes):
        self.sizes = sizes
        check_keys(sizes, ["switch", "driver", "logic", "gate", "step"], "sizes")
        self.step = read_step(sizes)
        self.switches = self.read_switches()
        self.length = number(sizes.get("logic", {}), "l", "logic")
        self.driver_gates = {switch["index"]: [] for switch in self.switches}
        self.gates = self.build_gates()

    def read_switches(self):
        table = self.sizes.get("switch")
        if not isinstance(table, dict):
            raise NetlistError("sizes: missing [switch.N] tables")
        switches = []
        for index in range(LEVELS + 1):
            where = f"switch.{index}"
            entry = table.get(str(index))
            if entry is None:
                raise NetlistError(f"sizes: missing [{where}]")
            check_keys(entry, ["type", "source", "w", "l", "finger"], where)
            kind = entry.get("type")
            if kind not in MODELS:
                raise NetlistError(f"{where}: type must be nmos or pmos, not {kind!r}")
            switches.append({
                "index": index,
                "type": kind,
                "source": entry.get("source") or fail_missing(where, "source"),
                "gate": gate_net(index, kind),
                "w": number(entry, "w", where),
                "l": number(entry, "l", where),
                "finger": number(entry, "finger", where),
            })
        extra = sorted(set(table) - {str(k) for k in range(LEVELS + 1)})
        if extra:
            raise NetlistError(f"sizes: unknown switch {', '.join(extra)}")
        return switches

    def gate_size(self, name, fingers=False):
        table = self.sizes.get("gate", {}).get(name)
        if table is None:
            raise NetlistError(f"sizes: missing [gate.{name}]")
        return stage_size(table, f"gate.{name}", fingers)

    def driver_stages(self, switch):
        index = switch["index"]
        where = f"driver.{index}"
        table = self.sizes.get("driver", {}).get(str(index))
        if table is None:
            raise NetlistError(f"sizes: missing [{where}]")
        check_keys(table, ["stages", "sense"], where)
        if not isinstance(table.get("sense"), dict):
            raise NetlistError(f"{where}: missing sense = {{n, p, fingers}}")
        stages = table.get("stages")
        if not isinstance(stages, list) or not stages or not all(isinstance(stage, dict) for stage in stages):
            raise NetlistError(f"{where}: stages must be a list of {{n, p, fingers}} tables")
        # the go net is low to close a switch, so an NMOS gate needs an odd count of stages and a PMOS gate an even one
        wanted = 1 if switch["type"] == "nmos" else 0
        if len(stages) % 2 != wanted:
            parity = "an odd" if wanted else "an even"
            raise NetlistError(f"{where}: a {switch['type']} switch needs {parity} number of stages, not {len(stages)}")
        sizes = [stage_size(stage, f"{where} stage {count}", True) for count, stage in enumerate(stages, start=1)]
        return sizes, stage_size(table["sense"], f"{where} sense", True)

    def build_gates(self):
        gates = []

        def add(index, gate):
            gates.append(gate)
            self.driver_gates[index].append(gate)

        arbiter_n, arbiter_p, _ = self.gate_size("arbiter")
        intent_n, intent_p, _ = self.gate_size("intent")
        go_n, go_p, _ = self.gate_size("go")
        relay = self.gate_size("relay", True)
        drivers = {switch["index"]: self.driver_stages(switch) for switch in self.switches}

        # A switch's gate is seen off through an inverter on that gate. The inverters trip near the middle of
        # the rail, which for most switches lies on the conducting side of the off point, so the interlock
        # also rests on the delay of the next go gate and taper; the dead-time rows measure that margin.
        for switch in self.switches:
            j = switch["index"]
            sense = drivers[j][1]
            if switch["type"] == "nmos":
                add(j, inverter(f"sense{j}", switch["gate"], f"off{j}", *sense))
            else:
                add(j, inverter(f"sense{j}", switch["gate"], f"seen{j}", *sense))
                add(j, inverter(f"relay{j}", f"seen{j}", f"off{j}", *relay))

        # The arbiters form one latch: a select is granted only while no other is, so two selects that
        # rise together leave one grant. The intent inverter trips low so that a grant still being
        # decided reaches no driver. The go gate also takes the select itself, so that a falling select
        # opens its switch without waiting for the latch. Each kind of gate is kept together, which
        # keeps the tracks of the nets that every driver reads short.
        others = {i: [k for k in range(LEVELS + 1) if k != i] for i in drivers}
        for i in drivers:
            add(i, nand(f"go{i}", [f"s{i}", f"want{i}"] + [f"off{k}" for k in others[i]], f"gob{i}", go_n, go_p))
        for i in drivers:
            add(i, inverter(f"intent{i}", f"enb{i}", f"want{i}", intent_n, intent_p))

        # tapered drivers
        for switch in self.switches:
            i = switch["index"]
            net = f"gob{i}"
            stages = drivers[i][0]
            for stage, (n_width, p_width, fingers) in enumerate(stages, start=1):
                output = switch["gate"] if stage == len(stages) else f"d{i}_{stage}"
                add(i, inverter(f"taper{i}_{stage}", net, output, n_width, p_width, fingers))
                net = output

        for i in drivers:
            add(i, nand(f"arbiter{i}", [f"s{i}"] + [f"enb{k}" for k in others[i]], f"enb{i}", arbiter_n, arbiter_p))
        return gates

    def cdl(self, source="cells/ugs_drv4.py from cells/ugs_drv4.toml"):
        lines = [
            f"* generated by {source}",
            f".SUBCKT ugs_drv4 {' '.join(PORTS)}",
            "*.PININFO pad:B s0:I s1:I s2:I s3:I s4:I t1:B t2:B t3:B iovdd:B iovss:B vdd:B vss:B",
        ]

        # switches
        for switch in self.switches:
            lines.append(f"MSW{switch['index']} pad {switch['gate']} {switch['source']} {BODY[switch['type']]} "
                         f"{MODELS[switch['type']]} m=1 w={spice_number(switch['w'])} l={spice_number(switch['l'])} ng=1")

        # pad protection
        for k in range(2):
            lines.append(f"DN{k} iovss pad dantenna m=1 w={spice_number(DIODE['w'])} l={spice_number(DIODE['l'])}")
        for k in range(2):
            lines.append(f"DP{k} pad iovdd dpantenna m=1 w={spice_number(DIODE['w'])} l={spice_number(DIODE['l'])}")

        # drivers
        lines += gate_lines(self.gates, self.length)
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"


def stage_size(table, where, fingers):
    check_keys(table, ["n", "p", "fingers"] if fingers else ["n", "p"], where)
    count = number(table, "fingers", where) if fingers else 1
    if fingers and count != int(count):
        raise NetlistError(f"{where}: fingers must be a whole number, not {table['fingers']!r}")
    widths = number(table, "n", where), number(table, "p", where)
    if min(widths) < LEAST_FINGER:
        raise NetlistError(f"{where}: a finger narrower than {LEAST_FINGER:g} um cannot be drawn")
    return *widths, int(count)


def gate_net(index, kind):
    return f"g{index}" if kind == "nmos" else f"gb{index}"


def fail_missing(where, key):
    raise NetlistError(f"{where}: missing parameter {key}")


def read_step(sizes):
    """The sequencer's step period at tt in seconds, the ratio of the ss period to it, and the share by which
    the sequencer's step delay may miss the period."""
    table = sizes.get("step")
    if not isinstance(table, dict):
        raise NetlistError("sizes: missing [step]")
    check_keys(table, STEP_KEYS, "step")
    values = {key: number(table, key, "step") for key in STEP_KEYS}
    for key, value in values.items():
        if not math.isfinite(value):
            raise NetlistError(f"step: {key} must be finite, not {value!r}")
    if values["slow_ratio"] < 1:
        raise NetlistError(f"step: slow_ratio must be 1 or more, not {values['slow_ratio']!r}")
    if values["tolerance"] >= 1:
        raise NetlistError(f"step: tolerance must be below 1, not {values['tolerance']!r}")
    return {"period": values["period_ns"] * 1e-9, "slow_ratio": values["slow_ratio"], "tolerance": values["tolerance"]}


def step_period(step, corner):
    """The step period in seconds at the typical or the slow corner."""
    if corner not in CORNER_RATIOS:
        raise NetlistError(f"no step period at corner {corner!r}, only at {', '.join(CORNER_RATIOS)}")
    return step["period"] * (step["slow_ratio"] if CORNER_RATIOS[corner] else 1.0)


def shortest_step(step, corner):
    return step_period(step, corner) * (1 - step["tolerance"])


def load(path=SIZES):
    return Drv4(load_sizes(path))


def main():
    parser = argparse.ArgumentParser(description="write the ugs_drv4 schematic")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=str(HERE / "ugs_drv4.cdl"))
    arguments = parser.parse_args()
    try:
        write_atomic(arguments.out, load(arguments.sizes).cdl())
    except (NetlistError, KitError) as error:
        fail("ugs_drv4", error)


if __name__ == "__main__":
    main()
