import shutil
from pathlib import Path

import pytest

from tech.kitfiles import default_pdk_root
from tech.mim import MimError, cap_density, device_pf, product

KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


def kit_copy(tmp_path):
    models = tmp_path / KIT_MODELS
    models.mkdir(parents=True)
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(Path(default_pdk_root()) / KIT_MODELS / name, models / name)
    return models


def test_density_of_the_kit_corners():
    assert cap_density("tt") == pytest.approx((1.5, 0.04))
    assert cap_density("ss") == pytest.approx((1.65, 0.04))


def test_device_by_hand():
    # 20 by 50 um: 1000 um2 of area and 140 um of edge
    assert device_pf(50.0, 20.0, (1.5, 0.04)) == pytest.approx(1.5056)
    assert device_pf(20.0, 50.0, (1.5, 0.04)) == pytest.approx(1.5056)


def test_product_of_factors():
    assert product("1.5E-15*1.1") == pytest.approx(1.65e-15)


def test_garbled_product_fails():
    with pytest.raises(MimError, match="cannot read"):
        product("1.5E-15*x")


@pytest.mark.parametrize("name, old, new, words", [
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = one", "cap_carea"),
    ("capacitors_mod.lib", "CJSW=", "CJSX=", "CJSW"),
    ("cornerCAP.lib", ".LIB cap_typ\n", ".LIB cap_other\n", "no section cap_typ"),
])
def test_garbled_kit_file_fails(tmp_path, name, old, new, words):
    path = kit_copy(tmp_path) / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MimError, match=words):
        cap_density("tt", tmp_path)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(MimError, match="not installed"):
        cap_density("tt", tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(MimError, match="no corner 'nokit'"):
        cap_density("nokit")
