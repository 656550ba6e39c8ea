import re

from tech.corners import CornerError, corner
from tech.kitfiles import KitError, default_pdk_root, kit_file, read_text


class MimError(Exception):
    pass


def cap_density(corner_name, pdk_root=None):
    """Area and edge capacitance of cap_cmim at a corner, in fF/um2 and fF/um, read from the kit's model files."""
    try:
        cap = corner(corner_name)["cap"]
    except CornerError as error:
        raise MimError(str(error)) from None
    root = pdk_root or default_pdk_root()
    try:
        sections = read_text(kit_file(root, "ihp-sg13g2", "libs.tech/ngspice/models/cornerCAP.lib"))
        models = read_text(kit_file(root, "ihp-sg13g2", "libs.tech/ngspice/models/capacitors_mod.lib"))
    except KitError as error:
        raise MimError(str(error)) from None
    section = re.search(rf"(?ims)^\.lib\s+{cap}\s*$(.*?)^\.endl", sections)
    if not section:
        raise MimError(f"cornerCAP.lib: no section {cap}")
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)\s*$", section[1])
    edge = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\(.*\bCJSW\s*=\s*([0-9.eE+-]+)", models)
    if not area or not edge:
        raise MimError("cannot read cap_carea or CJSW of cmim_core from the kit's capacitor models")
    # the model divides l and w by 1e-6, so CJ is per um2 and CJSW per um
    return product(area[1]) * 1e15, float(edge[1]) * 1e15


def product(text):
    value = 1.0
    for factor in text.split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise MimError(f"cannot read {text!r} as a number") from None
    return value


def device_pf(width, length, density):
    """Capacitance of one cap_cmim of width by length um at an (area, edge) density, in pF."""
    area, edge = density
    return (width * length * area + 2 * (width + length) * edge) * 1e-3
