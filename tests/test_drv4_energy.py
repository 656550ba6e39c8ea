import re

import pytest

import studies.drv4_energy as study
from studies.drv4_energy import (DEFAULT_NETLISTS, RAILS, Gate, StudyError, coupled, deck, extracted_deck,
                                 initial_lines, main, meters, netlist_paths, parts, rail_meters, rail_sources,
                                 read_cell, read_extracted, readout, results, rises, run_case, subckt, switch_meters,
                                 switch_source, wiring_rows)
from studies.spice import run
from support import ROOT, run_module

RESULTS = ROOT / "doc" / "studies" / "drv4_energy_results.rst"
HEADER = ".SUBCKT ugs_drv4 pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss"
BODY = """\
MSW0 pad g0 iovss iovss sg13_hv_nmos m=1 w=20u l=0.6u ng=1
MSW4 pad gb4 iovdd iovdd sg13_hv_pmos m=1 w=64u l=0.6u ng=1
DN0 iovss pad dantenna m=1 w=1.26u l=27.78u
Msense0_0 iovss g0 off0 iovss sg13_hv_nmos m=1 w=4u l=0.45u ng=1
Msense0_1 iovdd g0 off0 iovdd sg13_hv_pmos m=1 w=1u l=0.45u ng=1
Mbusy0_0 busy0 s0 busy0_n1 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mbusy0_1 busy0_n1 off0 iovss iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mtaper0_1_0 g0 s0 iovss iovss sg13_hv_nmos m=1 w=16u l=0.45u ng=1
Mtaper0_1_1 g0 s0 iovdd iovdd sg13_hv_pmos m=1 w=24u l=0.45u ng=1
Mtaper4_1_0 gb4 s4 iovss iovss sg13_hv_nmos m=1 w=16u l=0.45u ng=1
Mtaper4_1_1 gb4 s4 iovdd iovdd sg13_hv_pmos
+ m=1 w=24u l=0.45u ng=1
"""


def hand(tmp_path, body=BODY, header=HEADER, end=".ENDS\n"):
    path = tmp_path / "hand.cdl"
    path.write_text(f"* hand netlist\n{header}\n{body}{end}")
    return path


def words_of(lines, name):
    found = [line.split() for line in lines if line.split()[0] == name]
    assert len(found) == 1, name
    return found[0]


# rewrite

def test_every_driver_transistor_moves_to_its_gate_rails(tmp_path):
    cell = read_cell(hand(tmp_path))
    lines = subckt(cell, "metered", True)
    drivers = [line.split() for line in lines if line.startswith(("XMsense", "XMbusy", "XMtaper"))]
    assert len(drivers) == 8
    for words in drivers:
        assert words[1] not in RAILS and words[3] not in RAILS
        assert words[4] in RAILS
    assert words_of(lines, "XMsense0_0")[1:5] == ["iovss_sense0", "g0", "off0", "iovss"]
    assert words_of(lines, "XMsense0_1")[1:5] == ["iovdd_sense0", "g0", "off0", "iovdd"]
    assert words_of(lines, "XMbusy0_1")[1:5] == ["busy0_n1", "off0", "iovss_busy0", "iovss"]
    assert words_of(lines, "XMtaper4_1_1") == ["XMtaper4_1_1", "gb4", "s4", "iovdd_taper4_1", "iovdd",
                                                 "sg13_hv_pmos", "m=1", "w=24u", "l=0.45u", "ng=1"]


def test_switches_get_series_sources_and_diodes_stay(tmp_path):
    cell = read_cell(hand(tmp_path))
    lines = subckt(cell, "metered", True)
    assert words_of(lines, "XMSW0")[1:5] == ["pad", "switch0_gate", "iovss", "iovss"]
    assert words_of(lines, "XMSW4")[1:5] == ["pad", "switch4_gate", "iovdd", "iovdd"]
    assert words_of(lines, "Vswitch0") == ["Vswitch0", "g0", "switch0_gate", "0"]
    assert words_of(lines, "Vswitch4") == ["Vswitch4", "gb4", "switch4_gate", "0"]
    assert words_of(lines, "XDN0")[1:4] == ["iovss", "pad", "dantenna"]
    assert cell.owners == {0: "taper stages", 4: "taper stages"}


def test_gate_rails_and_meters(tmp_path):
    cell = read_cell(hand(tmp_path))
    lines = subckt(cell, "metered", True)
    assert words_of(lines, "Vdd_sense0") == ["Vdd_sense0", "iovdd", "iovdd_sense0", "0"]
    assert words_of(lines, "Vss_sense0") == ["Vss_sense0", "iovss_sense0", "iovss", "0"]
    # busy0 has no pull-up here, so it has no iovdd source and no crowbar
    assert not any(line.startswith(("Vdd_busy0", "Bcb_busy0", "Bdd_busy0")) for line in lines)
    assert words_of(lines, "Vss_busy0") == ["Vss_busy0", "iovss_busy0", "iovss", "0"]
    figures = {meter.figure for meter in meters(cell)}
    assert figures == {"dd_sense0", "cb_sense0", "dd_taper0_1", "cb_taper0_1", "dd_taper4_1", "cb_taper4_1",
                       "sw0", "drawn0", "sw4", "drawn4"}


def test_plain_subckt_is_the_netlist_as_written(tmp_path):
    cell = read_cell(hand(tmp_path))
    lines = subckt(cell, "plain", False)
    assert words_of(lines, "XMsense0_0")[1:5] == ["iovss", "g0", "off0", "iovss"]
    assert not any(line.startswith("V") for line in lines)


def test_deck_has_a_title_and_the_tested_maximum_step(tmp_path):
    text = deck(read_cell(hand(tmp_path)), "tt")
    assert text.splitlines()[0].startswith("ugs_drv4 driver charge by gate")
    transient = [line.split() for line in text.splitlines() if line.startswith(".tran")]
    # three cycles of eight steps at the committed step period
    stop = 24 * study.step_seconds("tt")
    assert transient == [[".tran", "10p", f"{stop:.6g}", "0", "200p"]]
    assert stop == pytest.approx(72e-9)


@pytest.mark.parametrize("old, new, words", [
    ("Mbusy0_0 ", "Mbuffer0_0 ", "unknown driver gate prefix 'buffer' of Mbuffer0_0"),
    ("Mtaper0_1_0 ", "Mtapered0_1_0 ", "unknown driver gate prefix 'tapered'"),
    ("Msense0_1 ", "Msense0 ", "Msense0 is neither MSW<n> nor M<gate>_<n>"),
    ("Mtaper0_1_0 g0 s0 iovss iovss sg13_hv_nmos m=1 w=16u l=0.45u ng=1", "Mtaper0_1_0 g0 s0",
     "transistor Mtaper0_1_0 needs four nodes and a model"),
    ("DN0 iovss pad dantenna", "RN0 iovss pad 1k", "unknown device RN0"),
    ("MSW4 pad gb4", "MSW0 pad gb4", "switch 0 appears twice"),
    ("Mbusy0_1 busy0_n1 off0", "Mbusy0_1 gb4 off0", "switch 4 gate gb4 is driven by interlock, taper stages"),
])
def test_garbled_netlists_fail(tmp_path, old, new, words):
    assert old in BODY
    with pytest.raises(StudyError, match=words):
        read_cell(hand(tmp_path, BODY.replace(old, new)))


def test_switch_gate_without_a_driver_fails(tmp_path):
    body = "".join(line + "\n" for line in BODY.splitlines() if not line.startswith(("Mtaper0", "Msense0")))
    with pytest.raises(StudyError, match="switch 0 gate g0 is driven by no driver gate"):
        read_cell(hand(tmp_path, body))


def test_other_ports_fail(tmp_path):
    with pytest.raises(StudyError, match="are not those of ugs_drv4"):
        read_cell(hand(tmp_path, header=HEADER.replace(" vss", "")))


def test_unclosed_subcircuit_fails(tmp_path):
    with pytest.raises(StudyError, match="no complete .SUBCKT"):
        read_cell(hand(tmp_path, end=""))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no such netlist"):
        read_cell(tmp_path / "none.cdl")


def test_a_net_the_rewrite_needs_fails(tmp_path):
    cell = read_cell(hand(tmp_path, BODY.replace("busy0_n1", "iovdd_taper0_1")))
    with pytest.raises(StudyError, match="net iovdd_taper0_1 is already in the netlist"):
        subckt(cell, "metered", True)


def test_missing_netlist_fails_from_the_command_line(tmp_path):
    out = tmp_path / "results.rst"
    result = run_module("studies.drv4_energy", "--netlist", str(tmp_path / "none.cdl"), "--work", str(tmp_path),
                        "--results", str(out))
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [f"drv4_energy: {tmp_path / 'none.cdl'}: no such netlist"]
    assert not out.exists()


def test_command_writes_what_the_study_gives(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(study, "results", lambda netlists, work: ("table\n", []))
    out = tmp_path / "results.rst"
    assert main(["--work", str(tmp_path), "--results", str(out)]) == 0
    assert out.read_text() == "table\n" and capsys.readouterr().out == "table\n"


def test_default_netlists_are_read_from_the_repository():
    assert [label for label, _ in netlist_paths(None)] == list(DEFAULT_NETLISTS)
    assert all(path.is_file() for _, path in netlist_paths(None))


# parts

def test_parts_by_hand(tmp_path):
    cell = read_cell(hand(tmp_path))
    figures = {"q_total": 10.0, "e_total": 33.0, "dd_sense0": 1.0, "cb_sense0": 0.2, "dd_taper0_1": 3.0,
               "cb_taper0_1": 0.5, "dd_taper4_1": 2.0, "cb_taper4_1": 0.1, "sw0": 0.8, "drawn0": 0.7, "sw4": 0.6,
               "drawn4": 0.6}
    found = parts(cell, figures)
    assert found == pytest.approx({"switch gates": 1.4, "taper stages": 3.0, "interlock": 0.8,
                                   "crowbar, taper stages": 0.6, "crowbar, interlock": 0.2, "rest": 4.0,
                                   "total": 10.0})
    assert list(found)[-1] == "total"
    assert coupled(cell, figures) == pytest.approx(0.1)


# meters in ngspice against hand figures

def synthetic(tmp_path, lines, found, start, stop, cycles):
    text = "\n".join(["synthetic charge meters", "Viovdd iovdd 0 3.3", "Viovss iovss 0 0", *lines,
                      *(line for meter in found for line in meter.lines()), *initial_lines(found, ""),
                      f".tran 1p {stop:g} 0 10p", ".control", "run", *readout(found, "", start, stop, cycles),
                      ".endc", ".end"]) + "\n"
    return run(text, tmp_path, "synthetic")


def trapezoid(name, high, low, value):
    # 0.1 ns edges and 1 ns flat from 1 ns, so 1.1 ns times the value
    return f"{name} {high} {low} PWL(0 0 1n 0 1.1n {value} 2.1n {value} 2.2n 0)"


@pytest.mark.parametrize("supply, sink, crowbar", [(2e-3, 1e-3, 1.1), (1e-3, 2e-3, 1.1), (2e-3, -1e-3, 0.0),
                                                   (-1e-3, 2e-3, 0.0)])
def test_crowbar_is_the_lesser_rail_current(tmp_path, supply, sink, crowbar):
    gate = Gate("inv", "taper stages", set(RAILS))
    lines = rail_sources(gate) + [trapezoid("Isupply", "iovdd_inv", "0", supply),
                                  trapezoid("Isink", "0", "iovss_inv", sink)]
    found = synthetic(tmp_path, lines, rail_meters(gate), 0.5e-9, 3e-9, 1)
    assert found["cb_inv"] == pytest.approx(crowbar, abs=1e-6)
    assert found["dd_inv"] == pytest.approx(supply * 1.1e-9 * 1e12, abs=1e-6)


@pytest.mark.parametrize("into_gate, pull_up, switch, drawn", [(2e-3, 1e-3, 2.2, 1.1), (1e-3, 2e-3, 1.1, 1.1),
                                                               (-1e-3, 2e-3, 0.0, 0.0)])
def test_drawn_part_of_switch_gate_charge(tmp_path, into_gate, pull_up, switch, drawn):
    gate = Gate("last", "taper stages", {"iovdd"})
    lines = rail_sources(gate) + ["Vheld g 0 0", switch_source(0, "g"),
                                  trapezoid("Igate", "switch0_gate", "0", into_gate),
                                  trapezoid("Ipull", "iovdd_last", "0", pull_up)]
    found = synthetic(tmp_path, lines, switch_meters(0, [gate]), 0.5e-9, 3e-9, 1)
    assert found["sw0"] == pytest.approx(switch, abs=1e-6)
    assert found["drawn0"] == pytest.approx(drawn, abs=1e-6)


@pytest.mark.parametrize("start, stop, cycles, charge", [(4e-9, 12e-9, 2, 0.33), (4.2e-9, 5e-9, 1, 0.33),
                                                         (5.2e-9, 6.5e-9, 1, 0.0)])
def test_switch_gate_charge_is_c_times_v_a_cycle(tmp_path, start, stop, cycles, charge):
    # 100 fF charged to 3.3 V at 4.5 ns in each 4 ns cycle and discharged at 5.6 ns; only the charge counts
    lines = ["Vdrive g 0 PULSE(0 3.3 0.5n 100p 100p 1n 4n)", switch_source(0, "g"), "Cgate switch0_gate 0 100f"]
    found = synthetic(tmp_path, lines, switch_meters(0, []), start, stop, cycles)
    assert found["sw0"] == pytest.approx(charge, rel=1e-3, abs=1e-6)
    assert found["drawn0"] == pytest.approx(0.0, abs=1e-9)


# extracted cell

EXTRACTED = """\
* a small extracted netlist written for the test
.subckt ugs_drv4 pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss
X0 enb0 s0 iovdd iovdd sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X1 off0 g0 iovss iovss sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=1u l=0.45u pre_layout=0
Cw0 enb0 off0 2e-15
Cw1 enb0 iovss 3e-15
Cw2 g0 vss 1.5e-15
.ends
"""


def extracted(tmp_path, text=EXTRACTED):
    path = tmp_path / "ugs_drv4.spice"
    path.write_text(text)
    return path


def test_wiring_counts_a_coupling_on_both_nets(tmp_path):
    cell = read_extracted(extracted(tmp_path))
    assert cell.wiring["enb0"] == pytest.approx(5e-15)
    assert cell.wiring["off0"] == pytest.approx(2e-15) and cell.wiring["g0"] == pytest.approx(1.5e-15)
    assert cell.internal() == ["enb0", "g0", "off0"]


def test_bare_deck_drops_the_wiring_and_the_wired_one_keeps_it(tmp_path):
    cell = read_extracted(extracted(tmp_path))
    bare = extracted_deck(cell, "tt", False)
    wired = extracted_deck(cell, "tt", True)
    assert "Cw0" not in bare and "wrdata" not in bare and "X0 enb0 s0" in bare
    assert "Cw0 enb0 off0 2e-15" in wired
    assert [line for line in wired.splitlines() if line.startswith("wrdata")] == [
        "wrdata waves v(xdut.enb0) v(xdut.g0) v(xdut.off0)"]


@pytest.mark.parametrize("old, new, words", [
    ("Cw0 enb0 off0 2e-15", "Cw0 enb0 off0 2ff", "capacitor Cw0 has the value '2ff'"),
    ("Cw0 enb0 off0 2e-15", "Cw0 enb0 2e-15", "capacitor Cw0 needs two nodes and a value"),
    ("Cw0 enb0 off0 2e-15", "R0 enb0 off0 20", "R0 is neither a device instance nor a capacitor"),
    (".ends\n", "", "no complete .SUBCKT"),
    (" vdd vss\n", " vdd\n", "are not those of ugs_drv4"),
])
def test_garbled_extracted_netlists_fail(tmp_path, old, new, words):
    with pytest.raises(StudyError, match=re.escape(words)):
        read_extracted(extracted(tmp_path, EXTRACTED.replace(old, new)))


def test_rises_count_only_the_window(tmp_path):
    # a net that rises 1 V, falls 1 V and rises 0.5 V inside the window, and rises 2 V before it
    waves = tmp_path / "waves"
    points = [(0.0, 0.0), (1e-9, 2.0), (2e-9, 2.0), (3e-9, 3.0), (4e-9, 2.0), (5e-9, 2.5), (6e-9, 0.0)]
    waves.write_text("".join(f"{time:g} {value:g} {time:g} {value / 2:g}\n" for time, value in points))
    found = rises(waves, ["a", "b"], 2e-9, 5e-9)
    assert found == {"a": pytest.approx(1.5), "b": pytest.approx(0.75)}


def test_rises_of_garbled_waves_fail(tmp_path):
    waves = tmp_path / "waves"
    waves.write_text("0 0 0\n")
    with pytest.raises(StudyError, match="expected 4 columns"):
        rises(waves, ["a", "b"], 0, 1)
    waves.write_text("0 0\n1e-9 x\n")
    with pytest.raises(StudyError, match="could not convert"):
        rises(waves, ["a"], 0, 1)
    waves.write_text("0 0\n1e-9 1\n")
    with pytest.raises(StudyError, match="no time point between"):
        rises(waves, ["a"], 2e-9, 3e-9)
    with pytest.raises(StudyError, match="no waveforms"):
        rises(tmp_path / "none", ["a"], 0, 1)


@pytest.mark.parametrize("order", [0, 1])
def test_kinds_of_wiring_rank_by_charge(order):
    charges = {"g0": 0.3, "g1": 0.2, "enb0": 0.4}
    wiring = {"g0": 60e-15, "g1": 50e-15, "enb0": 30e-15}
    if order:
        charges = dict(reversed(charges.items()))
    rows = wiring_rows(charges, wiring)
    assert rows == [["g", "2", "110", "0.500", "55.6 %"], ["enb", "1", "30", "0.400", "44.4 %"]]


# the study on the netlists

@pytest.fixture(scope="module")
def study_run(tmp_path_factory):
    return results(netlist_paths(None), tmp_path_factory.mktemp("drv4_energy"))


def test_study_rebuilds_its_committed_results(study_run):
    text, _ = study_run
    assert text == RESULTS.read_text()


def test_parts_add_up_to_the_total(study_run):
    _, outcomes = study_run
    for _, cell, _, figures in outcomes:
        found = parts(cell, figures)
        assert sum(value for name, value in found.items() if name != "total") == pytest.approx(found["total"])
        assert found["total"] == pytest.approx(figures["q_total"])


def test_published_rows_add_up(study_run):
    text, _ = study_run
    parts_text = text[:re.search(r"(?m)^\.\. table:: .* extracted at ", text).start()]
    rows = [line.split() for line in parts_text.splitlines() if line.startswith("   ") and line.split()[-1] == "%"]
    ends = [k for k, row in enumerate(rows) if row[0] == "total"]
    tables = [rows[start + 1:end + 1] for start, end in zip([-1] + ends, ends)]
    assert len(tables) == 2 * len(DEFAULT_NETLISTS) and ends[-1] == len(rows) - 1
    for table in tables:
        assert table[-1][0] == "total"
        charges = [float(row[-3]) for row in table]
        assert sum(charges[:-1]) == pytest.approx(charges[-1], abs=0.004)
        assert sum(float(row[-2]) for row in table[:-1]) == pytest.approx(100.0, abs=0.4)


def test_first_cell_parts_are_positive(study_run):
    _, outcomes = study_run
    for label, cell, _, figures in outcomes:
        if label == DEFAULT_NETLISTS[0]:
            assert all(value > 0 for value in parts(cell, figures).values())


def test_energy_agrees_with_a_run_without_the_rewrite(study_run, tmp_path):
    _, outcomes = study_run
    first = next(figures for label, _, corner_name, figures in outcomes
                 if label == DEFAULT_NETLISTS[0] and corner_name == "tt")
    plain = run_case(read_cell(ROOT / DEFAULT_NETLISTS[0]), "tt", tmp_path, metered=False)
    assert first["e_total"] == pytest.approx(plain["e_total"], rel=0.02)
    assert first["e_total"] == pytest.approx(3.3 * first["q_total"], rel=1e-3)


def test_wiring_by_difference_agrees_with_the_nets(study_run):
    text, _ = study_run
    pairs = re.findall(r"The wiring adds ([\d.]+) pC a cycle between the two extracted runs, and the nets' wiring "
                       r"capacitance times their rises over the measured cycles gives ([\d.]+) pC", text.replace("\n", " "))
    assert len(pairs) == 4
    for difference, counted in pairs:
        assert float(counted) == pytest.approx(float(difference), rel=0.2)
