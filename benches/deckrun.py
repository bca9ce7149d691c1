# ---------------------------------------------------------------------------
# deckrun.py   Bench decks that load their circuits one at a time
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import FAILURE_WORDS, BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
COMMON = "common"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s+measure\s+(\w+)", re.IGNORECASE)


# ---------------------------------------------------------------- deck
def read_deck(text):
    """Splits a deck into its includes, its circuit sections and its control block.

    Every circuit is a .lib section, and the section named common goes into
    each of the others. Outside the sections and the control block only
    comments, .include lines and .end may stand, so that no element is lost.
    """
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    includes, sections, control = [], {}, None
    section, block = None, None
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if block is not None:
            block.append(line)
            if keyword == ".endc":
                control, block = block, None
            continue
        if section is not None:
            if keyword == ".endl":
                if len(words) > 1 and words[1].lower() != section:
                    raise BenchError(f"line {number}: .endl {words[1]} closes section {section}")
                section = None
            elif keyword in (".lib", ".control", ".end"):
                raise BenchError(f"line {number}: {keyword} inside section {section}")
            else:
                sections[section].append(line)
            continue
        if not words or line.lstrip().startswith("*"):
            continue
        if keyword == ".lib" and len(words) == 2:
            section = words[1].lower()
            if section in sections:
                raise BenchError(f"line {number}: section {section} given twice")
            sections[section] = []
        elif keyword == ".control":
            if control is not None:
                raise BenchError(f"line {number}: a second control block")
            block = [line]
        elif keyword in (".include", ".inc") and len(words) == 2:
            includes.append(words[1].strip("\"'"))
        elif keyword == ".end":
            break
        else:
            raise BenchError(f"line {number}: '{line.strip()}' stands outside every section")
    if section is not None:
        raise BenchError(f"section {section} is never closed")
    if block is not None:
        raise BenchError("the control block is never closed")
    if control is None:
        raise BenchError("the deck has no control block")
    if not set(sections) - {COMMON}:
        raise BenchError("the deck has no circuit section")
    return includes, sections, control


def circuit_text(name, includes, sections, header, netlist, root=ROOT):
    """One circuit as a netlist of its own, with the corner's header and cells."""
    if name not in sections or name == COMMON:
        raise BenchError(f"no circuit section {name}")
    paths = [header, netlist] + [str(Path(root) / path) for path in includes]
    body = sections.get(COMMON, []) + sections[name]
    return "\n".join([f"* {name}"] + [f".include {path}" for path in paths] + body + [".end", ""])


# ---------------------------------------------------------------- log
def check_log(log, may_fail):
    """Figures of a run, or the reason why the run is void.

    A failed measure voids the run unless the bench lists it in may_fail,
    because ngspice leaves the old value in place.
    """
    failed = set()
    for line in log.splitlines():
        for pattern in (FAILED_MEASURE, MEASURE_ERROR):
            match = pattern.match(line)
            if match:
                failed.add(match.group(1).lower())
    unexpected = sorted(failed - {name.lower() for name in may_fail})
    if unexpected:
        raise BenchError(f"measures failed: {', '.join(unexpected)}")

    bad = [line for line in log.splitlines()
           if any(word in line.lower() for word in FAILURE_WORDS)
           and not MEASURE_ERROR.match(line)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[:3]}")

    figures = []
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if not math.isfinite(value):
                raise BenchError(f"figure {match.group(1)} is {match.group(2)}")
            figures.append((match.group(1), match.group(2)))
    return figures


# ---------------------------------------------------------------- run
def run(deck, may_fail, folder, header, netlist):
    """Writes each circuit and the control script, runs ngspice once and returns its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    includes, sections, control = read_deck(Path(deck).read_text())
    for name in sections:
        if name != COMMON:
            (folder / f"{name}.cir").write_text(circuit_text(name, includes, sections, header, netlist))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "control.sp").write_text("*ng_script\n" + "\n".join(control) + "\n")

    log_path = folder / "run.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log_path.open("w") as log_file:
        result = subprocess.run(["ngspice", "-b", "control.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")
    return check_log(log_path.read_text(), may_fail), cpu


def main():
    parser = argparse.ArgumentParser(description="Runs a deck whose circuits are .lib sections.")
    parser.add_argument("deck")
    parser.add_argument("--may-fail", default="", help="measures that a search expects to miss, comma separated")
    arguments = parser.parse_args()
    may_fail = [name for name in arguments.may_fail.split(",") if name]
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        figures, cpu = run(arguments.deck, may_fail, folder, header, netlist)
    except (BenchError, KeyError, OSError) as error:
        print(f"{arguments.deck}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"cpu_ngspice_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
