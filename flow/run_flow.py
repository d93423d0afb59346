import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sendal import ctrl  # noqa: E402

PLATFORM = "sky130hd"
CONFIG = ROOT / "flow" / "config.mk"


def corner_liberty(corner):
    """The one Liberty file that config.mk gives the corner."""
    found = re.findall(rf"^export {corner.upper()}_LIB_FILES = \$\(PDK_ROOT\)(\S+)$", CONFIG.read_text(), re.M)
    if len(found) != 1:
        raise RuntimeError(f"{CONFIG}: expected one {corner.upper()}_LIB_FILES line with a single file")
    path = Path(os.environ["PDK_ROOT"] + found[0])
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    return path


def run(command, log, environment, cwd=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command[:3]))} failed ({done.returncode}); see {log}")
    return Path(log).read_text(errors="replace")


def one_thread_drc(flow_home, work):
    """A run-time copy of the platform's DRC deck on one thread, which the stock deck sets to four."""
    deck = Path(flow_home) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text = deck.read_text()
    if text.count("\nthreads(4)\n") != 1:
        raise RuntimeError(f"{deck}: expected one threads(4) line")
    copy = work / deck.name
    copy.write_text(text.replace("\nthreads(4)\n", "\nthreads(1)\n"))
    return copy


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold the stock flow")
    environment = dict(os.environ, SENDAL_ROOT=str(ROOT), NUM_CORES="1")

    # STOCK FLOW
    # Routing, then the platform's KLayout DRC of the final GDS
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    run([*make, "finish"], folder / "finish.log", environment)
    run([*make, "drc", f"KLAYOUT_DRC_FILE={one_thread_drc(flow_home, work)}"], folder / "drc.log", environment)
    results = work / "results" / PLATFORM / ctrl.TOP / "base"
    logs = work / "logs" / PLATFORM / ctrl.TOP / "base"
    reports = work / "reports" / PLATFORM / ctrl.TOP / "base"

    # TIMING, ONE CORNER AT A TIME
    slack = {}
    for corner, kind in (("slow", "setup"), ("fast", "hold")):
        liberty = corner_liberty(corner)
        corner_environment = dict(environment, SENDAL_ODB=str(results / "6_final.odb"),
                                  SENDAL_SPEF=str(results / "6_final.spef"), SENDAL_LIBERTY=str(liberty))
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "report.tcl")],
                   folder / f"sta_{corner}.log", corner_environment)
        slack[kind] = ctrl.read_slack(text, kind)

    # VIOLATIONS
    metrics = {}
    for name in ctrl.FLOW_VIOLATIONS:
        path = logs / name
        if not path.is_file():
            raise RuntimeError(f"{path}: no such file")
        metrics[name] = json.loads(path.read_text())
    counts = ctrl.flow_violations(metrics)
    counts["klayout_drc"] = ctrl.drc_items((reports / "6_drc.lyrdb").read_text())
    for name, count in counts.items():
        if count:
            print(f"violation: {name} {count}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"violations = {sum(counts.values())}")
    print(f"CPU of the flow: {usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
