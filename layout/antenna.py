import argparse
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from tech.kitfiles import KitError, default_pdk_root, kit_file

KIT = "ihp-sg13g2"
RUNNER = "libs.tech/klayout/tech/drc/run_drc.py"
# The rule deck names every antenna rule as a category, so a report without them did not run the deck.
RULES = ("Ant.a", "Ant.b_Metal1", "Ant.c")


class AntennaError(Exception):
    pass


def violations(report):
    """The count of markers by rule in a KLayout report of the kit's antenna deck."""
    try:
        root = ElementTree.parse(report).getroot()
    except FileNotFoundError:
        raise AntennaError(f"{report}: no antenna report") from None
    except ElementTree.ParseError as error:
        raise AntennaError(f"{report}: not a KLayout report ({error})") from None
    names = [element.findtext("name") for element in root.iterfind("categories/category")]
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise AntennaError(f"{report}: no rule {', '.join(missing)}, so the antenna deck did not run")
    found = {name: 0 for name in names}
    for item in root.iterfind("items/item"):
        category = (item.findtext("category") or "").strip("'")
        if category not in found:
            raise AntennaError(f"{report}: a marker of the unknown rule {category!r}")
        found[category] += 1
    return found


def check(gds, cell, folder, pdk_root=None):
    """Run the kit's antenna deck on one cell and return its markers by rule."""
    try:
        runner = kit_file(pdk_root or default_pdk_root(), KIT, RUNNER)
    except KitError as error:
        raise AntennaError(str(error)) from None
    if not Path(gds).is_file():
        raise AntennaError(f"{gds}: no such layout")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(runner), f"--path={Path(gds).resolve()}", f"--topcell={cell}", "--antenna_only",
               f"--run_dir={folder.resolve()}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    reports = sorted(folder.glob(f"*{cell}_antenna.lyrdb"))
    if result.returncode != 0 and not reports:
        raise AntennaError(f"{cell}: the antenna deck exited {result.returncode}, see {folder / 'run.log'}")
    if len(reports) != 1:
        raise AntennaError(f"{cell}: {len(reports)} antenna reports in {folder}, expected one")
    return violations(reports[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's antenna rules on drawn cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--out", default="build/antenna")
    arguments = parser.parse_args(argv)
    failed = False
    for cell in arguments.cells:
        try:
            found = check(arguments.gds.format(cell=cell), cell, Path(arguments.out) / cell)
        except AntennaError as error:
            print(f"antenna: {error}", file=sys.stderr)
            return 1
        markers = {rule: count for rule, count in found.items() if count}
        print(f"{cell}: {sum(markers.values())} antenna markers over {len(found)} rules"
              + (f" ({', '.join(f'{rule} {count}' for rule, count in markers.items())})" if markers else ""))
        failed |= bool(markers)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
