import pytest

from studies import kit_drive as study
from support import ROOT

RESULTS = ROOT / "doc" / "studies" / "kit_drive_results.rst"


def test_study_rebuilds_its_committed_results(tmp_path):
    out = tmp_path / "kit_drive_results.rst"
    assert study.main(["--work", str(tmp_path / "work"), "--results", str(out)]) == 0
    assert out.read_text() == RESULTS.read_text()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cell_draws_what_its_clamps_draw_alone(tmp_path, corner):
    cell = study.measure(study.cell_deck(corner), tmp_path / "cell", "cell")
    alone = study.measure(study.clamp_deck(corner), tmp_path / "alone", "alone")
    for name in study.FIGURES:
        assert cell[name] == pytest.approx(alone[name], rel=0.05)


def test_sink_and_source_keep_their_own_sense(tmp_path):
    cell = study.measure(study.cell_deck("tt"), tmp_path, "cell")
    assert cell["sink_ma"] > 1 and cell["source_ma"] > 1


def test_missing_kit_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not installed|not found"):
        study.cell_deck("tt", pdk_root=tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(Exception, match="nokit|corner"):
        study.cell_deck("nokit")


def test_missing_figure_fails(tmp_path):
    deck = "no figures\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"sink_ma = 1\"\n.endc\n.end\n"
    with pytest.raises(study.StudyError, match="source_ma"):
        study.measure(deck, tmp_path, "deck")


def test_garbled_figure_fails(tmp_path):
    deck = "garbled\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"sink_ma = 1\"\necho \"source_ma = nan\"\n.endc\n.end\n"
    with pytest.raises(study.StudyError, match="source_ma"):
        study.measure(deck, tmp_path, "deck")
