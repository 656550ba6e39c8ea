import pytest

from studies.spice import SpiceError, bench_lines, corner, figures, model_lines, need, run, spiceinit


def test_figures_are_read_by_name():
    text = "Circuit: deck\nq                   =  -5.9e-14 from=  0.0e+00 to=  1.0e-09\nr = 372.8\nc = 1.5e-14\n"
    assert figures(text) == {"r": 372.8, "c": 1.5e-14}


def test_measures_are_read_with_their_window():
    text = ("q                   =  -5.9e-14 from=  0.0e+00 to=  1.0e-09\npeak = 2.4e+00 at=  5.1e-08\n"
            "r = 372.8\nspan = 1 below= 2\n")
    assert figures(text, measures=True) == {"q": -5.9e-14, "peak": 2.4, "r": 372.8}


@pytest.mark.parametrize("text, words", [("r = failed\n", "r reads 'failed'"), ("r = nan\n", "r reads 'nan'"),
                                         ("r = 1\nr = 2\n", "r printed twice")])
def test_garbled_or_repeated_figure_fails(text, words):
    with pytest.raises(SpiceError, match=words):
        figures(text)


def test_missing_figure_is_named():
    with pytest.raises(SpiceError, match="deck: no figure c, p"):
        need({"r": 1.0}, ["r", "c", "p"])


def test_a_run_returns_its_printed_figures(tmp_path):
    deck = "divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert run(deck, tmp_path, "divider") == {"half": pytest.approx(1.0)}
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_a_failed_run_fails(tmp_path):
    deck = "broken\nV1 a 0 2\nR1 a b 1k\n.control\nop\nquit 3\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="broken: ngspice exited 3"):
        run(deck, tmp_path, "broken")


def test_unknown_corner_and_missing_kit_fail(tmp_path):
    with pytest.raises(SpiceError, match="no corner 'ff'"):
        corner("ff")
    with pytest.raises(SpiceError, match="kit ihp-sg13g2 not installed"):
        model_lines("tt", tmp_path)
    with pytest.raises(SpiceError, match="not found"):
        spiceinit(tmp_path / "nokit")


def test_bench_includes_are_found_from_the_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "period.inc").write_text(".param period=2n\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text(f"* deck\n.include benches/period.inc\n.INCLUDE {tmp_path / 'benches' / 'period.inc'}\n.end\n")
    lines = bench_lines(deck, tmp_path)
    assert lines[1] == f".include {tmp_path / 'benches' / 'period.inc'}"
    assert lines[2] == f".INCLUDE {tmp_path / 'benches' / 'period.inc'}"


def test_bench_include_of_a_missing_file_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include benches/nothing.inc\n.end\n")
    with pytest.raises(SpiceError, match="no file benches/nothing.inc"):
        bench_lines(deck, tmp_path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(SpiceError, match="no such bench"):
        bench_lines(tmp_path / "deck.sp", tmp_path)
