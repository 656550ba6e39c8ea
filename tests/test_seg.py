import os
from pathlib import Path

import gdstk
import pytest

from support import expect_failure as support_failure, run_module

KIT_GDS = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seg")
    gds = folder / "ugs_drv4.gds"
    assert run_module("layout.ugs_drv4", "--out", str(gds)).returncode == 0
    return gds


@pytest.fixture(scope="module")
def segment(built, tmp_path_factory):
    out = tmp_path_factory.mktemp("segment") / "seg.gds"
    result = run_module("layout.seg", "ugs_drv4", "--gds", str(built), "--kit-gds", KIT_GDS, "--out", str(out))
    assert result.returncode == 0, result.stderr
    return gdstk.read_gds(str(out))


def expect_failure(out_dir, *args, words=()):
    return support_failure("layout.seg", "seg", out_dir / "seg.gds", *args, words=words)


def test_order_and_orientation(segment):
    top = segment.top_level()
    assert [cell.name for cell in top] == ["seg_ugs_drv4"]
    placed = [(reference.cell.name, round(reference.origin[0], 3), reference.x_reflection)
              for reference in top[0].references]
    assert placed == [
        ("sg13g2_IOPadOut4mA", 0.0, False), ("sg13g2_Filler200", 80.0, False), ("ugs_drv4", 81.0, False),
        ("sg13g2_Filler200", 161.0, False), ("sg13g2_IOPadOut4mA", 162.0, False), ("ugs_drv4", 322.0, True),
        ("sg13g2_IOPadOut4mA", 322.0, False), ("ugs_drv4", 402.0, False), ("ugs_drv4", 562.0, True),
    ]


def test_mirrored_cell_keeps_its_slot(segment):
    mirrored = [reference for reference in segment.top_level()[0].references if reference.x_reflection]
    assert [tuple(round(v, 3) for v in (box[0][0], box[1][0])) for box in (r.bounding_box() for r in mirrored)] == \
        [(242.0, 322.0), (482.0, 562.0)]


def test_missing_own_layout_fails(tmp_path, out_dir):
    expect_failure(out_dir, "ugs_drv4", "--gds", str(tmp_path / "absent.gds"), "--kit-gds", KIT_GDS,
                   words=["absent.gds"])


def test_unknown_cell_fails(built, out_dir):
    expect_failure(out_dir, "ugs_nocell", "--gds", str(built), "--kit-gds", KIT_GDS, words=["ugs_nocell"])


def test_cell_name_in_both_layouts_fails(built, tmp_path, out_dir):
    library = gdstk.read_gds(str(built))
    clash = gdstk.Cell("sg13g2_Filler200")
    clash.add(gdstk.rectangle((0.0, 0.0), (1.0, 1.0)))
    library.add(clash)
    gds = tmp_path / "clash.gds"
    library.write_gds(str(gds))
    expect_failure(out_dir, "ugs_drv4", "--gds", str(gds), "--kit-gds", KIT_GDS,
                   words=["cell names in both layouts: sg13g2_Filler200"])
