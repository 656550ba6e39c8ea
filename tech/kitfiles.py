import json
import math
import os
import tempfile
from pathlib import Path


class KitError(Exception):
    pass


def default_pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def kit_file(pdk_root, kit, relative):
    root = Path(pdk_root)
    if not root.is_dir():
        raise KitError(f"PDK root {root} not found")
    if not (root / kit).is_dir():
        raise KitError(f"kit {kit} not installed under {root}")
    path = root / kit / relative
    if not path.is_file():
        raise KitError(f"missing kit file {path}")
    return path


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def current_umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_atomic(path, text):
    path = Path(path)
    if not path.parent.is_dir():
        raise KitError(f"output folder {path.parent} not found")
    binary = isinstance(text, bytes)
    handle = tempfile.NamedTemporaryFile("wb" if binary else "w", encoding=None if binary else "utf-8",
                                         dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(text)
        os.chmod(handle.name, 0o666 & ~current_umask())
        os.replace(handle.name, path)
    except BaseException as error:
        os.unlink(handle.name)
        if isinstance(error, OSError):
            raise KitError(f"cannot write {path}: {error}") from None
        raise
