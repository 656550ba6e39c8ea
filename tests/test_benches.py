import re
from pathlib import Path

import pytest

from support import load_config

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ugstair.toml"
OWN_DECKS = {
    "level": "benches/level.sp",
    "interlock": "benches/interlock.sp",
    "deadtime_drv4": "benches/deadtime_drv4.sp",
    "drive_drv4": "benches/drive_drv4.sp",
    "staircase_drv4": "benches/staircase_drv4.sp",
    "energy_drv4": "benches/energy_drv4.sp",
    "rail_drv4": "benches/rail_drv4.sp",
    "tank": "benches/tank.sp",
    "seg_drv4": "benches/seg_drv4.sp",
    "seg_tank": "benches/seg_tank.sp",
    "order": "benches/order.sp",
    "reversal": "benches/reversal.sp",
    "powerup_seq": "benches/powerup_seq.sp",
    "codes": "benches/codes.sp",
}
# the abutment rows hold the kit's pads, whose netlist stalls ngspice in transient, so their benches are DC only
DC_DECKS = {"seg_drv4", "seg_tank"}
MAX_STEP = 200e-12
# The sequencer has no pad and so no pad diode to stall on. Its decks time select edges to a few ps, which
# takes a finer step.
SEQUENCER_DECKS = {"order", "reversal", "powerup_seq", "codes"}
SEQUENCER_MAX_STEP = 50e-12
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def deck_lines(path):
    lines, inside_control = [], False
    for line in path.read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside_control = True
        elif word.startswith(".endc"):
            inside_control = False
        elif word.startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif not inside_control and word and not word.startswith("*"):
            lines.append(line.strip())
    return lines


def parameters(lines):
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[len(".param"):]):
                found[name.lower()] = value
    return found


def resolve(word, known):
    inner = word.strip("{}'")
    return resolve(known[inner.lower()], known) if inner.lower() in known else spice_number(inner)


def configured_decks():
    return {entry["name"]: entry["deck"] for entry in load_config(CONFIG).get("bench", []) if "deck" in entry}


def decks():
    return OWN_DECKS | configured_decks()


def bound_figures():
    config = load_config(CONFIG)
    benches = {entry["name"] for entry in config.get("bench", []) if "deck" in entry}
    for row in config.get("spec", []):
        bench, _, name = row["figure"].partition(".")
        if bench in benches and not row.get("stretch"):
            yield bench, name


def test_config_runs_every_own_deck():
    assert configured_decks() == OWN_DECKS
    assert ("level", "max_error") in set(bound_figures())


@pytest.mark.parametrize("bench", sorted(decks()))
def test_deck_exists_with_title(bench):
    path = ROOT / decks()[bench]
    assert path.is_file(), f"{bench}: no deck {path}"
    title = path.read_text().splitlines()[0].strip()
    assert title and not title.startswith("."), f"{bench}: the first line must be a title"


@pytest.mark.parametrize("bench, name", sorted(set(bound_figures())))
def test_bound_figure_is_measured(bench, name):
    lines = deck_lines(ROOT / decks()[bench])
    measured = {line.split()[2].lower() for line in lines if re.match(r"(?i)\.meas\w*\s+(tran|dc)\s+\w+", line)}
    assert name.lower() in measured, f"{bench}: no .meas for {name}"


@pytest.mark.parametrize("bench", sorted(DC_DECKS))
def test_dc_deck_has_no_transient(bench):
    lines = [line.lower() for line in deck_lines(ROOT / decks()[bench])]
    assert any(line.startswith(".dc") for line in lines), f"{bench}: no .dc"
    assert not any(line.startswith(".tran") for line in lines), f"{bench}: a .tran in a DC deck"


def max_steps(bench):
    lines = deck_lines(ROOT / decks()[bench])
    transients = [line.split() for line in lines if line.lower().startswith(".tran")]
    assert transients, f"{bench}: no .tran"
    known = parameters(lines)
    for words in transients:
        assert len(words) >= 5, f"{bench}: '{' '.join(words)}' has no maximum step"
        yield resolve(words[4], known)


@pytest.mark.parametrize("bench", sorted(set(decks()) - DC_DECKS - SEQUENCER_DECKS))
def test_deck_uses_the_study_max_step(bench):
    for step in max_steps(bench):
        assert step == pytest.approx(MAX_STEP), f"{bench}: maximum step is not {MAX_STEP:g} s"


@pytest.mark.parametrize("bench", sorted(SEQUENCER_DECKS))
def test_sequencer_deck_resolves_select_edges(bench):
    for step in max_steps(bench):
        assert 0 < step <= SEQUENCER_MAX_STEP, f"{bench}: maximum step {step:g} s is longer than {SEQUENCER_MAX_STEP:g} s"


@pytest.mark.parametrize("word, value", [("500p", 500e-12), ("0.5n", 0.5e-9), ("1e-9", 1e-9), ("2meg", 2e6), ("5ps", 5e-12)])
def test_spice_number(word, value):
    assert spice_number(word) == pytest.approx(value)


def test_spice_number_rejects_garbage():
    with pytest.raises(ValueError):
        spice_number("{max_step*2}")
