import gdstk
import pytest

from layout import antenna
from support import ROOT, run_module

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>cell</top-cell>
 <categories>
  <category><name>Ant.a</name></category>
  <category><name>Ant.b_Metal1</name></category>
  <category><name>Ant.c</name></category>
 </categories>
 <cells><cell><name>cell</name></cell></cells>
 <items>
{items} </items>
</report-database>
"""
ITEM = "  <item><category>'{rule}'</category><cell>cell</cell><values><value>box: (0,0;1,1)</value></values></item>\n"


def report(tmp_path, rules=(), text=None):
    path = tmp_path / "cell_antenna.lyrdb"
    path.write_text(text if text is not None else REPORT.format(items="".join(ITEM.format(rule=rule) for rule in rules)))
    return path


def test_clean_report_counts_nothing(tmp_path):
    assert antenna.violations(report(tmp_path)) == {"Ant.a": 0, "Ant.b_Metal1": 0, "Ant.c": 0}


@pytest.mark.parametrize("rules, wanted", [(["Ant.a"], {"Ant.a": 1}), (["Ant.c", "Ant.a", "Ant.c"], {"Ant.a": 1, "Ant.c": 2})])
def test_markers_count_by_rule(tmp_path, rules, wanted):
    found = antenna.violations(report(tmp_path, rules))
    assert {rule: count for rule, count in found.items() if count} == wanted


@pytest.mark.parametrize("text, words", [
    (REPORT.format(items=ITEM.format(rule="Ant.z")), "a marker of the unknown rule 'Ant.z'"),
    (REPORT.replace("<category><name>Ant.c</name></category>", "").format(items=""), "no rule Ant.c"),
    ("<report-database><categories>", "not a KLayout report"),
])
def test_garbled_reports_fail(tmp_path, text, words):
    with pytest.raises(antenna.AntennaError, match=words):
        antenna.violations(report(tmp_path, text=text))


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no antenna report"):
        antenna.violations(tmp_path / "none.lyrdb")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no such layout"):
        antenna.check(tmp_path / "none.gds", "none", tmp_path / "run")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="not found"):
        antenna.check(tmp_path / "none.gds", "none", tmp_path / "run", pdk_root=tmp_path / "nokit")


def test_a_long_poly_over_field_is_found(tmp_path):
    # a gate of 0.45 by 0.5 um on 100 um2 of poly over field, a ratio near 450 against Ant.a's 200
    library = gdstk.Library()
    cell = library.new_cell("antenna_case")
    cell.add(gdstk.rectangle((0, 0), (1.5, 0.5), layer=1, datatype=0))
    cell.add(gdstk.rectangle((0.525, -0.5), (0.975, 1.0), layer=5, datatype=0))
    cell.add(gdstk.rectangle((0.0, 1.0), (10.0, 11.0), layer=5, datatype=0))
    gds = tmp_path / "antenna_case.gds"
    library.write_gds(str(gds))
    found = antenna.check(gds, "antenna_case", tmp_path / "run")
    assert found["Ant.a"] >= 1


@pytest.mark.parametrize("cell", ["ugs_drv4", "ugs_tank", "ugs_seq4"])
def test_delivered_cells_have_no_antenna_markers(cell, tmp_path):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    found = antenna.check(gds, cell, tmp_path / "run")
    assert {rule: count for rule, count in found.items() if count} == {}


def test_command_fails_on_a_missing_layout(tmp_path):
    result = run_module("layout.antenna", "nocell", "--gds", str(tmp_path / "{cell}.gds"), "--out", str(tmp_path))
    assert result.returncode == 1
    assert result.stderr.strip() == f"antenna: {tmp_path / 'nocell.gds'}: no such layout"
