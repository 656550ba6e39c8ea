import re
import shutil
from pathlib import Path

import pytest

from support import expect_failure as support_failure, run_module
from tech import read_rules

ROOT = Path(__file__).resolve().parents[1]
KIT = read_rules.DEFAULT_KIT
PDK_ROOT = Path(read_rules.default_pdk_root())
TABLE = ROOT / "tech" / "rules.toml"
KIT_FILES = [read_rules.JSON_FILE, read_rules.MAP_FILE, read_rules.LYP_FILE]


@pytest.fixture
def kit_copy(tmp_path):
    root = tmp_path / "pdk"
    for relative in KIT_FILES:
        target = root / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(PDK_ROOT / KIT / relative, target)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# committed table

def expect_failure(out_dir, *args, words=()):
    return support_failure("tech.read_rules", "read_rules", out_dir / "rules.toml", *args, words=words)


def test_committed_table_matches_kit():
    table = read_rules.load(TABLE)
    assert read_rules.compare(table, read_rules.read_kit(PDK_ROOT, KIT)) == []


def test_command_reproduces_committed_table(kit_copy, out_dir):
    result = run_module("tech.read_rules", "--pdk-root", str(kit_copy), "--kit", KIT, "--out", str(out_dir / "rules.toml"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert (out_dir / "rules.toml").read_text() == TABLE.read_text()
    assert [path.name for path in out_dir.iterdir()] == ["rules.toml"]


def test_spacing_under_kit_value_fails(tmp_path):
    kit_value = read_rules.read_kit(PDK_ROOT, KIT)["rules"]["Cnt_b"]["value"]
    narrow = round(kit_value - 0.005, 6)
    copy = tmp_path / "rules.toml"
    text, count = re.subn(r"^Cnt_b = \{value = [^,]+,", f"Cnt_b = {{value = {narrow!r},",
                          TABLE.read_text(), flags=re.MULTILINE)
    assert count == 1
    copy.write_text(text)

    differences = read_rules.compare(read_rules.load(copy), read_rules.read_kit(PDK_ROOT, KIT))
    assert len(differences) == 1
    assert "Cnt_b value" in differences[0]
    assert repr(narrow) in differences[0]


def test_wrong_gds_number_fails(tmp_path):
    copy = tmp_path / "rules.toml"
    copy.write_text(TABLE.read_text())
    edit(copy, '"Metal2.pin" = {gds = [10, 2]', '"Metal2.pin" = {gds = [10, 3]')
    differences = read_rules.compare(read_rules.load(copy), read_rules.read_kit(PDK_ROOT, KIT))
    assert differences == ["layers Metal2.pin gds: table [10, 3], kit [10, 2]"]


# kit errors

@pytest.mark.parametrize("relative", KIT_FILES)
def test_missing_kit_file_fails(kit_copy, out_dir, relative):
    (kit_copy / KIT / relative).unlink()
    expect_failure(out_dir, "--pdk-root", str(kit_copy),
                   words=["missing kit file", Path(relative).name])


def test_unknown_kit_fails(out_dir):
    expect_failure(out_dir, "--kit", "nokit", words=["kit nokit not installed"])


def test_missing_pdk_root_fails(tmp_path, out_dir):
    expect_failure(out_dir, "--pdk-root", str(tmp_path / "nothing"), words=["PDK root", "not found"])


def test_garbled_json_fails(kit_copy, out_dir):
    edit(kit_copy / KIT / read_rules.JSON_FILE, '"Cnt_a": 0.16,', '"Cnt_a": 0.16,,')
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["garbled JSON", "line"])


def test_missing_rule_fails(kit_copy, out_dir):
    edit(kit_copy / KIT / read_rules.JSON_FILE, '"Cnt_b1_nr": 4,', "")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["rule Cnt_b1_nr not found"])


def test_missing_layer_fails(kit_copy, out_dir):
    edit(kit_copy / KIT / read_rules.LYP_FILE, "<name>EXTBlock.drawing</name>", "<name>EXTBlock.other</name>")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["layer EXTBlock.drawing not found"])


def test_map_lyp_mismatch_fails(kit_copy, out_dir):
    edit(kit_copy / KIT / read_rules.LYP_FILE,
         "<name>Metal2.pin</name>\n    <source>10/2</source>",
         "<name>Metal2.pin</name>\n    <source>10/3</source>")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["Metal2.pin", "10/2", "10/3"])


def test_unparsable_map_line_fails(kit_copy, out_dir):
    path = kit_copy / KIT / read_rules.MAP_FILE
    path.write_text(path.read_text() + "\nMetal9           NET                          nine               0\n")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["cannot parse", "Metal9"])


def test_failure_keeps_previous_table(kit_copy, out_dir):
    previous = out_dir / "rules.toml"
    previous.write_text(TABLE.read_text())
    (kit_copy / KIT / read_rules.MAP_FILE).unlink()
    result = run_module("tech.read_rules", "--pdk-root", str(kit_copy), "--out", str(previous))
    assert result.returncode == 1
    assert previous.read_text() == TABLE.read_text()
    assert [path.name for path in out_dir.iterdir()] == ["rules.toml"]


# loading

def test_rule_source_names():
    assert read_rules.rule_source("Cnt_a") == "Cnt.a"
    assert read_rules.rule_source("Cnt_b1_nr") == "Cnt.b1_nr"
    assert read_rules.rule_source("NW_f1_digibnd") == "NW.f1_digibnd"
    assert read_rules.rule_source("grid") == "grid"


def test_lookup_helpers():
    tech = read_rules.load(TABLE)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("Activ.drawing") == (1, 0)
    assert tech.rule("Cnt_a") == 0.16
    assert tech.rule("Cnt_b1_nr") == 4


@pytest.mark.parametrize("kind, name", [("layer", "Metal9.drawing"), ("rule", "Cnt_z")])
def test_lookup_names_missing_entry(kind, name):
    tech = read_rules.load(TABLE)
    with pytest.raises(KeyError) as caught:
        getattr(tech, kind)(name)
    assert name in str(caught.value)
    assert kind in str(caught.value)


@pytest.mark.parametrize("text, words", [
    ("kit = \"ihp-sg13g2\"\n[layers\n", ["garbled rules table"]),
    ("kit = \"ihp-sg13g2\"\n[layers]\n", ["no [rules] table"]),
    ("kit = \"ihp-sg13g2\"\n[layers]\n\"Activ.drawing\" = {gds = [1], source = \"x\"}\n[rules]\n",
     ["Activ.drawing", "gds"]),
    ("kit = \"ihp-sg13g2\"\n[layers]\n[rules]\nCnt_a = {value = \"wide\", source = \"Cnt.a\"}\n",
     ["Cnt_a", "numeric"]),
])
def test_garbled_table_fails(tmp_path, text, words):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    with pytest.raises(read_rules.KitError) as caught:
        read_rules.load(path)
    for word in words:
        assert word in str(caught.value)
