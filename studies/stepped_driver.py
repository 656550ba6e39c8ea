import argparse
from pathlib import Path

from cells.netlist import NetlistError, check_keys, fail, half, inverter, load_sizes, nand, nor, number
from cells.ugs_drv4 import LEAST_FINGER, LEVELS, Drv4, stage_size
from tech.kitfiles import KitError, write_atomic

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "studies" / "stepped_driver.toml"
NETLIST = ROOT / "tests" / "cases" / "ugs_drv4_stepped.cdl"
SOURCE = "studies/stepped_driver.py from studies/stepped_driver.toml"
STEP_PARTS = ["down", "up", "pull_up", "pull_down", "level"]


class SteppedDrv4(Drv4):
    """ugs_drv4's switches with drivers of another kind: a grant by select priority, a go gate on the senses of the
    other switches, and gates of switches 2 and 3 that pass through t2 on the way up and down."""

    def delay_size(self):
        table = self.sizes.get("gate", {}).get("delay")
        if table is None:
            raise NetlistError("sizes: missing [gate.delay]")
        check_keys(table, ["n", "p", "l"], "gate.delay")
        n_width, p_width, _ = stage_size({key: table[key] for key in ("n", "p") if key in table}, "gate.delay", False)
        return {"n": n_width, "p": p_width, "l": number(table, "l", "gate.delay")}

    def driver_table(self, switch):
        index = switch["index"]
        where = f"driver.{index}"
        table = self.sizes.get("driver", {}).get(str(index))
        if table is None:
            raise NetlistError(f"sizes: missing [{where}]")
        check_keys(table, ["stages", "sense"] + STEP_PARTS, where)
        present = [part for part in STEP_PARTS if part in table]
        if present and len(present) != len(STEP_PARTS):
            missing = ", ".join(part for part in STEP_PARTS if part not in table)
            raise NetlistError(f"{where}: a driver that steps through t2 also needs {missing}")
        if not isinstance(table.get("sense"), dict):
            raise NetlistError(f"{where}: missing sense = {{n, p, fingers}}")
        stages = table.get("stages")
        if not isinstance(stages, list) or not all(isinstance(stage, dict) for stage in stages):
            raise NetlistError(f"{where}: stages must be a list of {{n, p, fingers}} tables")
        stepped = bool(present)
        if not stepped and not stages:
            raise NetlistError(f"{where}: stages must hold at least one stage")
        # the go net is low to close a switch, so an NMOS gate needs an odd count of inversions and a PMOS gate an
        # even one; a stepped driver's split last stage does not invert
        wanted = 1 if switch["type"] == "nmos" else 0
        if len(stages) % 2 != wanted:
            parity = "an odd" if wanted else "an even"
            raise NetlistError(f"{where}: a {switch['type']} switch needs {parity} number of stages, not {len(stages)}")
        found = {
            "stages": [stage_size(stage, f"{where} stage {count}", True) for count, stage in enumerate(stages, start=1)],
            "sense": stage_size(table["sense"], f"{where} sense", True),
            "stepped": stepped,
        }
        if stepped:
            for part in ("down", "up"):
                found[part] = stage_size(table[part], f"{where} {part}", False)
            for part, key in (("pull_up", "p"), ("pull_down", "n"), ("level", "n")):
                found[part] = device_size(table[part], f"{where} {part}", key)
        return found

    def build_gates(self):
        gates = []

        def add(index, gate):
            gates.append(gate)
            self.driver_gates[index].append(gate)

        select_n, select_p, _ = self.gate_size("select")
        grant_n, grant_p, _ = self.gate_size("grant")
        go_n, go_p, _ = self.gate_size("go")
        relay = self.gate_size("relay", True)
        delay = self.delay_size()
        raise_n, raise_p, _ = self.gate_size("raise")
        share_n, share_p, _ = self.gate_size("share")
        drivers = {switch["index"]: self.driver_table(switch) for switch in self.switches}

        # Each switch is seen off by a sense on its own gate. An NMOS gate's sense trips low and a PMOS gate's
        # sense trips high, and the trip still lies on the conducting side of the off point, so the interlock also
        # rests on the delay of the next go gate and taper.
        for switch in self.switches:
            j = switch["index"]
            sense = drivers[j]["sense"]
            if switch["type"] == "nmos":
                add(j, inverter(f"sense{j}", switch["gate"], f"off{j}", *sense))
            else:
                add(j, inverter(f"sense{j}", switch["gate"], f"seen{j}", *sense))
                add(j, inverter(f"relay{j}", f"seen{j}", f"off{j}", *relay))

        # A select is granted while no lower select is high, so of two selects that rise together only the lower
        # one gets through. The grant also takes the select's own inverse, so that it moves only with its select.
        grants = {0: "s0"}
        for i in range(1, LEVELS + 1):
            add(i, inverter(f"select{i}", f"s{i}", f"sb{i}", select_n, select_p))
            add(i, nor(f"grant{i}", [f"sb{i}"] + [f"s{k}" for k in range(i)], f"grant{i}", grant_n, grant_p))
            grants[i] = f"grant{i}"

        # A granted switch closes once every other switch is seen off.
        for i in drivers:
            others = [f"off{k}" for k in range(LEVELS + 1) if k != i]
            add(i, nand(f"go{i}", others + [grants[i]], f"gob{i}", go_n, go_p))

        # tapered drivers
        for switch in self.switches:
            i = switch["index"]
            driver = drivers[i]
            net = f"gob{i}"
            stages = driver["stages"]
            for stage, (n_width, p_width, fingers) in enumerate(stages, start=1):
                last = stage == len(stages) and not driver["stepped"]
                output = switch["gate"] if last else f"d{i}_{stage}"
                add(i, inverter(f"taper{i}_{stage}", net, output, n_width, p_width, fingers))
                net = output
            if driver["stepped"]:
                for gate in self.stepped_stage(switch, net, driver, delay, (raise_n, raise_p), (share_n, share_p)):
                    add(i, gate)
        return gates

    @staticmethod
    def stepped_stage(switch, early, driver, delay, lift, share):
        """The split last stage of a switch whose gate passes through t2 on the way up and down.

        The pull-down holds while early and late are both low and the pull-up while both are high. In between,
        for the delay of two inverters, both are off and the level switch joins the gate to t2.
        """
        i = switch["index"]
        gate = switch["gate"]
        late = f"late{i}"
        return [
            inverter(f"delay{i}_1", early, f"delayed{i}", delay["n"], delay["p"], length=delay["l"]),
            inverter(f"delay{i}_2", f"delayed{i}", late, delay["n"], delay["p"], length=delay["l"]),
            nor(f"down{i}", [early, late], f"down{i}", driver["down"][0], driver["down"][1]),
            nand(f"up{i}", [early, late], f"up{i}", driver["up"][0], driver["up"][1]),
            inverter(f"raise{i}", f"up{i}", f"raised{i}", *lift),
            nor(f"share{i}", [f"down{i}", f"raised{i}"], f"share{i}", *share),
            half(f"pulldown{i}", "nmos", f"down{i}", gate, "iovss", *driver["pull_down"]),
            half(f"pullup{i}", "pmos", f"up{i}", gate, "iovdd", *driver["pull_up"]),
            half(f"level{i}", "nmos", f"share{i}", gate, "t2", *driver["level"]),
        ]


def device_size(table, where, key):
    check_keys(table, [key, "fingers"], where)
    count = number(table, "fingers", where)
    if count != int(count):
        raise NetlistError(f"{where}: fingers must be a whole number, not {table['fingers']!r}")
    width = number(table, key, where)
    if width < LEAST_FINGER:
        raise NetlistError(f"{where}: a finger narrower than {LEAST_FINGER:g} um cannot be drawn")
    return width, int(count)


def load(path=SIZES):
    return SteppedDrv4(load_sizes(path))


def main():
    parser = argparse.ArgumentParser(description="write the schematic of ugs_drv4 with stepped drivers")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=str(NETLIST))
    arguments = parser.parse_args()
    try:
        write_atomic(arguments.out, load(arguments.sizes).cdl(SOURCE))
    except (NetlistError, KitError) as error:
        fail("stepped_driver", error)


if __name__ == "__main__":
    main()
