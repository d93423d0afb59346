"""Runs the decks that a command testbench writes, each as its own ngspice process."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def header():
    """The corner's models and the cells, as signoff hands them to a command testbench."""
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def run(folder, decks):
    """Runs every deck of {name: text} at once in folder and waits for all of them."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    jobs = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    failed = []
    for name, (job, log) in jobs.items():
        job.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if job.returncode != 0 or "Error" in text or "error:" in text:
            failed.append(name)
    if failed:
        raise RuntimeError(f"ngspice failed on {', '.join(failed)}; see the logs in {folder}")
