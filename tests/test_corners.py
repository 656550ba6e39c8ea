import pytest

from tech.corners import CornerError, corner, read_config, read_corners


def test_corners_of_the_specification():
    assert read_corners() == {
        "tt": {"mos": "mos_tt", "cap": "cap_typ", "dio": "dio_tt", "temp": 25, "vdd": 1.2, "vddio": 3.3, "cload": 5e-12},
        "ss": {"mos": "mos_ss", "cap": "cap_wcs", "dio": "dio_ss", "temp": 125, "vdd": 1.08, "vddio": 3.0,
               "cload": 5e-12},
    }


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\ncap = "typ"\nparams = {vddio = 3.3, cload = 5e-12}\n'


@pytest.mark.parametrize("old, new, words", [
    ("vddio = 3.3, ", "", "corner tt has no vddio"),
    ("vddio = 3.3", "vddio = 0.0", "corner tt has no vddio"),
    ("temp = 25", 'temp = "warm"', "corner tt has no temp"),
    ("vdd = 1.2\n", "", "corner tt has no vdd"),
    ('cap = "typ"\n', "", "corner tt has no cap"),
    ("[[corner]]", "[[corner]", "not TOML"),
])
def test_garbled_corner_fails(tmp_path, old, new, words):
    path = tmp_path / "limits.toml"
    path.write_text(CORNER.replace(old, new))
    with pytest.raises(CornerError, match=words):
        read_corners(path)


def test_missing_file_and_unknown_corner_fail(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        read_corners(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text(CORNER)
    assert corner("tt", path)["vddio"] == 3.3
    with pytest.raises(CornerError, match="no corner 'ss'"):
        corner("ss", path)


def test_configuration_takes_its_included_files(tmp_path):
    config = read_config()
    assert config["name"] == "ugstair" and config["kind"] == "cells"
    assert {row["name"] for row in config["spec"]} >= {"drv4_settle", "staircase_settle"}


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        read_config(tmp_path / "none.toml")
    path = tmp_path / "config.toml"
    path.write_text('name = "x"\n[[spec]\n')
    with pytest.raises(CornerError, match="not TOML"):
        read_config(path)
