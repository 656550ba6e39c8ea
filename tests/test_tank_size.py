import pytest

from studies.tank_size import (Row, StudyError, cap_density, device_check, device_pf, least_slots, main, slot_rows,
                               sweep, tank_plan)
from support import ROOT

RESULTS = ROOT / "doc" / "studies" / "tank_size_results.rst"
TT = (1.5, 0.04)


def test_study_rebuilds_its_committed_results(tmp_path):
    out = tmp_path / "tank_size_results.rst"
    assert main(["--work", str(tmp_path / "work"), "--results", str(out)]) == 0
    assert out.read_text() == RESULTS.read_text()


def test_rows_under_the_bands_by_hand():
    rows, width, most = slot_rows()
    assert width == 80.0 and most == 174800.0
    # iovss: 80 - 2 (1.64 + 0.6) wide; iovdd: 80 - 2 (1.64 + 0.21 + 0.6); 0.6 in from each band edge
    assert [(row.net, round(row.width, 6), round(row.bottom, 6), round(row.top, 6)) for row in rows] == [
        ("iovss", 75.52, 7.6, 31.9), ("iovss", 75.52, 35.1, 59.4), ("iovdd", 75.1, 66.6, 90.9),
        ("iovdd", 75.1, 94.1, 118.4), ("iovss", 75.52, 126.6, 133.4)]


def test_device_capacitance_by_hand():
    row = Row("iovss", 0.0, 20.0, 50.0)
    assert device_pf(row, TT) == pytest.approx((1000 * 1.5 + 140 * 0.04) * 1e-3)


def test_device_capacitance_against_ngspice(tmp_path):
    row = Row("iovss", 7.6, 31.9, 75.52)
    assert device_check(row, "tt", tmp_path) == pytest.approx(device_pf(row, TT), rel=0.01)


ROWS = [Row("iovss", 0.0, 10.0, 100.0), Row("iovdd", 0.0, 5.0, 100.0)]


def test_least_slots_at_and_just_past_a_fit():
    # a slot gives one 1.5 pF and one 0.75 pF device (edge capacitance left out), so 3 levels of 2.25 pF fit in 3 slots
    density = (1.5, 0.0)
    assert least_slots(ROWS, density, 4, 2.25)[0] == 3
    assert least_slots(ROWS, density, 4, 2.2501)[0] == 4


def test_least_slots_whichever_order_the_rows_come_in():
    density = (1.5, 0.0)
    assert least_slots(ROWS, density, 4, 3.0) == least_slots(ROWS[::-1], density, 4, 3.0)


def test_least_slots_gives_up_at_the_count():
    with pytest.raises(StudyError, match="do not fit in 2 slots"):
        least_slots(ROWS, (1.5, 0.0), 4, 3.0, most=2)


def test_binding_corner_has_the_least_density():
    rows, width, most = slot_rows()
    low, high = (1.5, 0.04), (1.65, 0.04)
    for densities in ({"tt": low, "ss": high}, {"ss": high, "tt": low}):
        plan = tank_plan(3, rows, width, most, densities)
        assert plan["binding"] == "tt"
        assert min(plan["levels_pf"]["tt"]) >= 15.0
    plan = tank_plan(3, rows, width, most, {"tt": high, "ss": low})
    assert plan["binding"] == "ss" and min(plan["levels_pf"]["ss"]) >= 15.0


def test_sweep_rows_at_the_hand_point():
    row = sweep(4, [3], 1.0)[0]
    assert row["share"] == pytest.approx(4 / 13)
    assert row["least_step"] == pytest.approx(12 / 13)
    assert row["deviation"] == pytest.approx(3 / 52)
    assert row["extra"] == pytest.approx(3 / 13)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(StudyError, match="kit ihp-sg13g2 not installed"):
        cap_density("tt", tmp_path)


def test_padring_without_plate_bands_fails(tmp_path):
    path = tmp_path / "padring.toml"
    path.write_text('width = 80.0\n[[band]]\nnet = "vdd"\nlayer = "Metal5"\ny = [140.0, 158.0]\n')
    with pytest.raises(StudyError, match="no slot width or no Metal5"):
        slot_rows(padring=path)


@pytest.mark.parametrize("top, fits", [(76.0, True), (76.4, False)])
def test_row_at_the_largest_device(tmp_path, top, fits):
    # 79.48 um of slot leaves a 75 um row, so the band's height decides around 5625 um2
    path = tmp_path / "padring.toml"
    path.write_text(f'width = 79.48\n[[band]]\nnet = "iovss"\nlayer = "Metal5"\ny = [0.0, {top}]\n')
    if fits:
        assert slot_rows(padring=path)[0][0].area == pytest.approx(75.0 * 74.8)
    else:
        with pytest.raises(StudyError, match="above MIM.g"):
            slot_rows(padring=path)
