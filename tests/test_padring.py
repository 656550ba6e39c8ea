import shutil
from pathlib import Path

import pytest

from support import expect_failure as support_failure, run_module
from tech import read_io_lef

ROOT = Path(__file__).resolve().parents[1]
KIT = read_io_lef.DEFAULT_KIT
CELL = read_io_lef.DEFAULT_CELL
PDK_ROOT = Path(read_io_lef.default_pdk_root())
TABLE = ROOT / "tech" / "padring.toml"
# the kit's LEF gives every coordinate to 1 nm
LEF_STEP = 0.001


@pytest.fixture
def kit_copy(tmp_path):
    root = tmp_path / "pdk"
    target = root / KIT / read_io_lef.LEF_FILE
    target.parent.mkdir(parents=True)
    shutil.copyfile(PDK_ROOT / KIT / read_io_lef.LEF_FILE, target)
    return root


def edit_macro(kit_root, old, new):
    path = kit_root / KIT / read_io_lef.LEF_FILE
    text = path.read_text()
    start = text.index(f"MACRO {CELL}\n")
    end = text.index(f"END {CELL}\n", start)
    macro = text[start:end]
    assert old in macro
    path.write_text(text[:start] + macro.replace(old, new, 1) + text[end:])


# committed table

def expect_failure(out_dir, *args, words=()):
    return support_failure("tech.read_io_lef", "read_io_lef", out_dir / "padring.toml", *args, words=words)


def test_committed_table_matches_kit():
    table = read_io_lef.load(TABLE)
    assert read_io_lef.compare(table, read_io_lef.read_kit(PDK_ROOT, KIT, CELL)) == []


def test_command_reproduces_committed_table(kit_copy, out_dir):
    result = run_module("tech.read_io_lef", "--pdk-root", str(kit_copy), "--kit", KIT, "--cell", CELL,
                        "--out", str(out_dir / "padring.toml"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert (out_dir / "padring.toml").read_text() == TABLE.read_text()
    assert [path.name for path in out_dir.iterdir()] == ["padring.toml"]


def test_committed_table_shape():
    table = read_io_lef.load(TABLE)
    assert table["width"] == 80.0 and table["height"] == 180.0
    assert table["site"] == "sg13g2_ioSite"
    assert {band["net"] for band in table["band"]} == set(read_io_lef.POWER_NETS)
    assert table["band"] == sorted(table["band"], key=read_io_lef.band_key)
    assert {"layer": "Metal2", "rect": [5.0, 0.0, 75.0, 3.0]} in table["pad"]
    assert {"layer": "Metal2", "rect": [38.145, 167.0, 41.855, 180.0]} in table["c2p"]


def test_moved_band_edge_fails(tmp_path):
    copy = tmp_path / "padring.toml"
    text = TABLE.read_text()
    assert text.count("y = [7.0, 32.5]") > 0
    copy.write_text(text.replace("y = [7.0, 32.5]", "y = [7.005, 32.5]", 1))

    differences = read_io_lef.compare(read_io_lef.load(copy), read_io_lef.read_kit(PDK_ROOT, KIT, CELL))
    assert differences == ["band iovss Metal3 y: table [7.005, 32.5], kit [7.0, 32.5]"]


def test_missing_pad_entry_fails(tmp_path):
    copy = tmp_path / "padring.toml"
    text = TABLE.read_text()
    entry = '\n[[pad]]\nlayer = "TopMetal2"\nrect = [5.0, 0.0, 75.0, 3.0]\n'
    assert entry in text
    copy.write_text(text.replace(entry, ""))
    differences = read_io_lef.compare(read_io_lef.load(copy), read_io_lef.read_kit(PDK_ROOT, KIT, CELL))
    assert "pad: table has 5 entries, kit 6" in differences


# kit errors

def test_missing_kit_file_fails(kit_copy, out_dir):
    (kit_copy / KIT / read_io_lef.LEF_FILE).unlink()
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["missing kit file", "sg13g2_io.lef"])


def test_unknown_kit_fails(out_dir):
    expect_failure(out_dir, "--kit", "nokit", words=["kit nokit not installed"])


def test_garbled_rect_fails(kit_copy, out_dir):
    edit_macro(kit_copy, "RECT 38.145 167.000 41.855 180.000 ;", "RECT 38.145 167.000 41.855 ;")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["garbled RECT line", "line "])


def test_missing_macro_fails(out_dir):
    expect_failure(out_dir, "--cell", "sg13g2_IOPadNone", words=["no MACRO sg13g2_IOPadNone"])


def test_missing_pad_pin_fails(kit_copy, out_dir):
    edit_macro(kit_copy, "  PIN pad\n", "  PIN padx\n")
    edit_macro(kit_copy, "  END pad\n", "  END padx\n")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["has no pad pin"])


def test_missing_site_fails(kit_copy, out_dir):
    edit_macro(kit_copy, "    SITE sg13g2_ioSite ;\n", "")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["has no SITE"])


def test_undefined_site_fails(kit_copy, out_dir):
    edit_macro(kit_copy, "    SITE sg13g2_ioSite ;\n", "    SITE sg13g2_otherSite ;\n")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["SITE sg13g2_otherSite", "not defined"])


@pytest.mark.parametrize("left, right", [(1, 0), (-1, 0), (0, 1), (0, -1)],
                         ids=["left edge in", "left edge out", "right edge out", "right edge in"])
def test_power_band_just_off_an_edge_fails(kit_copy, out_dir, left, right):
    x0, x1 = 0.0 + left * LEF_STEP, 80.0 + right * LEF_STEP
    edit_macro(kit_copy, "RECT 0.000 7.000 80.000 32.500 ;", f"RECT {x0:.3f} 7.000 {x1:.3f} 32.500 ;")
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["iovss", "Metal3", "does not span"])


def test_unterminated_macro_fails(kit_copy, out_dir):
    path = kit_copy / KIT / read_io_lef.LEF_FILE
    text = path.read_text()
    path.write_text(text[:text.index(f"END {CELL}\n")])
    expect_failure(out_dir, "--pdk-root", str(kit_copy), words=["has no END"])


def test_failure_keeps_previous_table(kit_copy, out_dir):
    previous = out_dir / "padring.toml"
    previous.write_text(TABLE.read_text())
    edit_macro(kit_copy, "RECT 38.145 167.000 41.855 180.000 ;", "RECT 38.145 167.000 41.855 ;")
    result = run_module("tech.read_io_lef", "--pdk-root", str(kit_copy), "--out", str(previous))
    assert result.returncode == 1
    assert previous.read_text() == TABLE.read_text()
    assert [path.name for path in out_dir.iterdir()] == ["padring.toml"]


# loading

@pytest.mark.parametrize("old, new, words", [
    ("[[band]]", "[[band]", ["garbled pad ring table"]),
    ("width = 80.0\n", "", ["width is not a number"]),
    ('y = [7.0, 32.5]', 'y = [7.0]', ["band 10 needs net and y"]),
])
def test_garbled_table_fails(tmp_path, old, new, words):
    path = tmp_path / "padring.toml"
    path.write_text(TABLE.read_text().replace(old, new, 1))
    with pytest.raises(read_io_lef.KitError) as caught:
        read_io_lef.load(path)
    for word in words:
        assert word in str(caught.value)


def test_table_without_pad_fails(tmp_path):
    path = tmp_path / "padring.toml"
    text = TABLE.read_text()
    path.write_text(text[:text.index("\n[[pad]]")] + "\n")
    with pytest.raises(read_io_lef.KitError) as caught:
        read_io_lef.load(path)
    assert "no [[pad]] entries" in str(caught.value)
