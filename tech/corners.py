import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ugstair.limits.toml"
CONFIG = ROOT / "signoff" / "ugstair.toml"


class CornerError(Exception):
    pass


def read_corners(path=LIMITS):
    """The specification's corners by name: model sections, temperature, VDD, VDDIO and the stated load."""
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML ({error})") from None
    corners = {}
    for entry in entries:
        name = entry.get("name")
        params = entry.get("params", {})
        values = {"temp": entry.get("temp"), "vdd": entry.get("vdd"), "vddio": params.get("vddio"),
                  "cload": params.get("cload")}
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or (key != "temp" and value <= 0):
                raise CornerError(f"{path}: corner {name} has no {key}")
        for key in ("process", "cap"):
            if not isinstance(entry.get(key), str):
                raise CornerError(f"{path}: corner {name} has no {key}")
        # the kit's diode corners are tt, ss and ff only
        diode = entry["process"] if entry["process"] in ("ss", "ff") else "tt"
        corners[name] = {"mos": f"mos_{entry['process']}", "cap": f"cap_{entry['cap']}", "dio": f"dio_{diode}", **values}
    return corners


def corner(name, path=LIMITS):
    corners = read_corners(path)
    if name not in corners:
        raise CornerError(f"{path}: no corner {name!r}")
    return corners[name]


def read_config(path=CONFIG):
    """A sign-off configuration with its included files added in."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML ({error})") from None
    included = config.pop("include", [])
    for other in [included] if isinstance(included, str) else included:
        for key, value in read_config(ROOT / other).items():
            config[key] = config.get(key, []) + value if isinstance(value, list) else config.get(key, value)
    return config
