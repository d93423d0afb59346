"""Runs the decks that a command testbench writes, one ngspice process after another."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Ten digits as signoff's own runs print them; ngspice's default of six would round the
# printed static levels of inl to 1 uV.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n"


def header():
    """The corner's models and the cells, as signoff hands them to a command testbench."""
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def run(folder, decks):
    """Runs every deck of {name: text} in folder, one at a time, and stops at the first failure.

    Each deck's CPU time and peak resident memory go to usage.txt in the same folder.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        with open(folder / f"{name}.log", "w") as log:
            job = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(job.pid, 0)
            job.returncode = os.waitstatus_to_exitcode(status)
        with open(folder / "usage.txt", "a") as record:
            record.write(f"{name} cpu_s={usage.ru_utime + usage.ru_stime:.1f} peak_mb={usage.ru_maxrss / 1024:.0f}\n")
        text = (folder / f"{name}.log").read_text(errors="replace")
        if job.returncode != 0 or "Error" in text or "error:" in text:
            raise RuntimeError(f"ngspice failed on {name}; see {folder / name}.log")
