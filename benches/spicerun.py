# ---------------------------------------------------------------------------
# spicerun.py   ngspice runs for the command benches
# ---------------------------------------------------------------------------

import os
import subprocess
import threading
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FAILURE_WORDS = ("error", "timestep too small", "singular matrix", "aborted", "no such vector")


class BenchError(Exception):
    """A run that failed or a figure that a bench cannot give."""


def bits(code, width=3):
    """Gate levels of a code, most significant bit first, as deck nets."""
    return ["vdd" if code >> bit & 1 else "0" for bit in reversed(range(width))]


class Runner:
    """Writes decks into one run folder and runs each in a single-threaded ngspice.

    Each run's CPU time is taken from its own process, so runs from parallel threads are not
    counted twice.
    """

    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = Path(folder), header, netlist, Path(root)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu = {}
        self.lock = threading.Lock()

    def includes(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.root / 'spice' / 'coil_vco.spice'}",
            f".include {self.root / 'spice' / 'coil_dilfd.spice'}",
            f".include {self.root / 'spice' / 'txclk_top.spice'}",
        ])

    def run(self, name, body, control, stage):
        """Runs one deck and returns its log; any ngspice error is fatal."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name}\n{self.includes()}\n{body}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                        f"option numdgt=12\n{control}\n.endc\n.end\n")
        with open(self.folder / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        self.charge(stage, usage)
        text = (self.folder / f"{name}.log").read_text()
        bad = [line for line in text.splitlines() if any(word in line.lower() for word in FAILURE_WORDS)]
        if os.waitstatus_to_exitcode(status) != 0 or bad:
            raise BenchError(f"ngspice failed on {deck}: {bad[:3] or os.waitstatus_to_exitcode(status)}")
        return text

    def charge(self, stage, usage):
        with self.lock:
            self.cpu[stage] = self.cpu.get(stage, 0.0) + usage.ru_utime + usage.ru_stime
