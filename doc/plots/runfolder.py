# ---------------------------------------------------------------------------
# runfolder.py   Benches' results read from a sign-off run
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DPI = 90

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
EXTRACTED = re.compile(r"^\* (\w+), extracted\b")


class RunFolderError(Exception):
    pass


# ---------------------------------------------------------------- files
def bench_folder(run, bench, corner):
    """The folder that signoff left for one bench at one corner (or corner_sample_N)."""
    run = Path(run)
    if not (run / "spec").is_dir():
        raise RunFolderError(f"{run} is not a sign-off run folder: it has no spec folder")
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise RunFolderError(f"{folder} is missing: the run holds no {bench} bench at {corner}")
    return folder


def need(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RunFolderError(f"{path} is missing or empty")
    return path


# ---------------------------------------------------------------- contents
def figures(path, names):
    """The named figures that a bench printed as "name = value" lines in its log."""
    found = {}
    for line in need(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunFolderError(f"{path}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunFolderError(f"{path} holds no {', '.join(missing)}")
    return found


def netlist(folder):
    """Which cells of a bench ran on their extracted layout, as signoff's cells.spice records it."""
    extracted = [match.group(1) for line in need(Path(folder) / "cells.spice").read_text().splitlines()
                 if (match := EXTRACTED.match(line))]
    if not extracted:
        return "schematic"
    return "schematic, " + " and ".join(extracted) + " extracted"


# ---------------------------------------------------------------- command line
def main(plot, usage, count, errors=()):
    """Runs a plot on RUN and its further arguments, and ends with the message of whatever
    the run folder lacks."""
    values = sys.argv[1:]
    if len(values) != count:
        sys.exit(f"usage: {usage}")
    try:
        plot(*values)
    except (RunFolderError, *errors) as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
    print(f"wrote {values[-1]}")
