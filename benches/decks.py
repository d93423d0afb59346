"""Runs the decks that a command testbench writes, one ngspice process after another."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from sendal import TAPS, spicedata  # noqa: E402

# Ten digits as signoff's own runs print them; ngspice's default of six would round the
# static levels to 1 uV.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n"


def header(folder=None, seed=None):
    """The corner's models and the cells, as signoff hands them to a command testbench.

    With a seed, a copy of the corner's header in folder switches mismatch on and draws it
    from that seed. ngspice keeps the first seed option that it reads, so the copy replaces
    signoff's own rather than adding one after it.
    """
    models = os.environ["SIGNOFF_HEADER"]
    if seed is not None:
        text = Path(models).read_text()
        text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=\S+$", ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?mi)^(\.option.*\bseed=)\S+", rf"\g<1>{int(seed)}", text)
        if switched != 1:
            raise ValueError(f"{models} sets MC_MM_SWITCH {switched} times, not once")
        if not seeded:
            text += f".option seed={int(seed)}\n"
        models = Path(folder) / f"header_seed_{int(seed)}.spice"
        models.write_text(text)
    return f".include {models}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def range_b(default=None):
    """The row's range from signoff, 0 for range A and 1 for range B; default only where a
    bench may run without the range set."""
    value = os.environ.get("SIGNOFF_RANGE_B", default)
    if value is None:
        raise KeyError("SIGNOFF_RANGE_B is not set")
    return int(round(float(value)))


def supplies(range_b):
    """The core's supplies and pins, as the deck benches of the core write them."""
    return f"""{header()}.param range_b={range_b}

* SUPPLIES AND PINS
vdd vdd 0 {{vdd}}
vref vref_src 0 {{vref}}
ven en 0 {{vdd}}
vrange range 0 {{vdd*range_b}}
"""


# STARTING GUESS
# From ngspice's own starting guess, Newton's method on the core fails and every operating
# point goes through dynamic gmin stepping, 1,000 to 1,350 iterations at 4 to 7 ms each with
# the extracted array. From nodesets on the amplifier's nets it converges in about 12, at
# every level of the array. The guess solves the amplifier alone, with the array replaced by
# its Thevenin equivalent at mid-scale: on each side 16 elements of 480 kOhm to VREF and 16
# to ground, 30 kOhm each way. Internal chains of the resistor dividers, the kit's device
# nodes and every net that a source drives are left to Newton.
GUESS_OHMS = "30k"
AMPLIFIER_NETS = ("sump", "sumn", "outp", "outn", "vbp", "vbpc", "vbn", "vbnc", "ibias")
AMPLIFIER_BLOCKS = ("xota.", "xfeedback.", "xbias.")


def guess_deck(range_b):
    return f"""starting guess: amplifier with the array's Thevenin equivalent at mid-scale
{supplies(range_b)}
.include {ROOT / 'benches' / 'amplifier.inc'}
rguess_sump_high sump vref {GUESS_OHMS}
rguess_sump_low sump 0 {GUESS_OHMS}
rguess_sumn_high sumn vref {GUESS_OHMS}
rguess_sumn_low sumn 0 {GUESS_OHMS}

.control
op
print all
.endc
.end
"""


def nodesets(folder, range_b, prefix=""):
    """.nodeset lines for the amplifier's nets, from the guess solved in folder.

    prefix is the instance path of the top level (xdut.) in the whole-chain decks, where
    outp, outn and ibias are the deck's own nets.
    """
    folder = Path(folder)
    run(folder, {"guess": guess_deck(range_b)})
    text = (folder / "guess.log").read_text(errors="replace")
    found = []
    for name, value in re.findall(r"(?m)^([a-z][\w.]*) = (\S+)$", text):
        block_net = name.startswith(AMPLIFIER_BLOCKS) and name.count(".") == 1
        if not (name in AMPLIFIER_NETS or block_net) or re.search(r"_\d\d$", name):
            continue
        path = name if name in ("outp", "outn", "ibias") else prefix + name
        found.append(f"v({path})={float(value):.6g}")
    if len(found) < 40:
        raise RuntimeError(f"the starting guess printed {len(found)} amplifier nets; see {folder / 'guess.log'}")
    # The guess must sit in the working state, both outputs near VREF/2, or its nodesets
    # would lead every later solve into a false one.
    outputs = [float(value) for name, value in re.findall(r"(?m)^(outp|outn) = (\S+)$", text)]
    vref = float(os.environ["SIGNOFF_VREF"])
    if len(outputs) != 2 or max(abs(value - vref / 2) for value in outputs) > 0.1:
        raise RuntimeError(f"the starting guess has outputs {outputs}, not near VREF/2; see {folder / 'guess.log'}")
    return "".join(".nodeset " + " ".join(found[i:i + 6]) + "\n" for i in range(0, len(found), 6))


def sweep_deck(title, range_b, nodesets, step, mismatch=False):
    """The analog core through the thermometer levels 0, step, ... TAPS as one dc sweep of
    the level source, writing the differential output to levels.txt."""
    return f"""{title}
{supplies(range_b)}{".param MC_MM_SWITCH=1" if mismatch else ""}
.include {ROOT / 'benches' / 'core.inc'}
.include {ROOT / 'tests' / 'cases' / 'taps_swept.inc'}
{nodesets}
* KLU takes the extracted array's operating points about a third faster than Sparse.
.option klu

.control
save v(outp) v(outn)
dc vlevel 0 {TAPS} {step}
let level = v(outp) - v(outn)
wrdata levels.txt level
.endc
.end
"""


def sweep_levels(folder, step):
    """The values that a sweep wrote to levels.txt in folder, one a level, checked against
    the levels 0, step, ... TAPS."""
    ones, outputs = spicedata.read_table(Path(folder) / "levels.txt", 2)
    if not np.array_equal(ones, np.arange(0, TAPS + 1, step)):
        raise ValueError(f"expected the levels 0 to {TAPS} in steps of {step}, found {ones}")
    return outputs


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
