import argparse
import hashlib
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from sendal import TAPS, measure

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
SOURCES = ("sendal_taps_model.sv", "sendal_taps_model_tb.sv")
TOP = "sendal_taps_model_tb"
PARAMS_FILE = "sendal_taps_params.svh"

# On 2^20 + 2048 clocks of the nominal parameters, Verilator took 21 CPU-seconds with its compile
# (17 s of it the first build in a folder) and Icarus 333.
TOOL = "verilator"

POSITIVE = ("RF_A", "RF_B", "CF", "RIN", "I_UNIT", "A0", "GBW_HZ")
NON_NEGATIVE = ("DELAY_S", "NOISE_WHITE", "NOISE_CORNER_HZ")
SIGNED = ("K3", "K5", "KT2", "KT4", "DELTA_S")
SCALARS = POSITIVE + SIGNED + NON_NEGATIVE
WEIGHTS = ("W_N", "W_P")
SEED = "NOISE_SEED"

NOMINAL = {
    "RF_A": 8e3,
    "RF_B": 2e3,
    "CF": 60e-12,
    "RIN": 15e3,
    "I_UNIT": 2.5e-6,
    "A0": 1e4,
    "GBW_HZ": 3e6,
    "K3": 0.0,
    "K5": 0.0,
    "KT2": 0.0,
    "KT4": 0.0,
    "DELTA_S": 0.0,
    "DELAY_S": 0.0,
    "W_N": [1.0] * TAPS,
    "W_P": [1.0] * TAPS,
    "NOISE_WHITE": 40e-9,
    "NOISE_CORNER_HZ": 100.0,
    "NOISE_SEED": 1,
}

NOMINAL_NOTE = ("Nominal design values of the model, written by python3 -m sendal.model.\n"
                "The model bench writes its own file at each corner from its runs.")


class ModelError(RuntimeError):
    pass


# PARAMETERS


def _real(name, value):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    return measure._number(name, value)


def checked_params(params):
    """A copy of params with every value checked and converted, or ValueError."""
    expected = set(SCALARS) | set(WEIGHTS) | {SEED}
    missing = expected - set(params)
    unknown = set(params) - expected
    if missing or unknown:
        raise ValueError(f"parameters missing: {sorted(missing)}, unknown: {sorted(unknown)}")

    checked = {}
    for name in SCALARS:
        checked[name] = _real(name, params[name])
    for name in POSITIVE:
        if checked[name] <= 0.0:
            raise ValueError(f"{name} must be positive, is {checked[name]}")
    for name in NON_NEGATIVE:
        if checked[name] < 0.0:
            raise ValueError(f"{name} must not be negative, is {checked[name]}")
    for name in WEIGHTS:
        values = params[name]
        if np.ndim(values) != 1 or len(values) != TAPS:
            raise ValueError(f"{name} must hold {TAPS} weights")
        checked[name] = [_real(f"{name}[{k + 1}]", value) for k, value in enumerate(values)]

    seed = params[SEED]
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)) or not 0 <= seed < 2 ** 64:
        raise ValueError(f"{SEED} must be an integer from 0 to 2^64 - 1, is {seed!r}")
    checked[SEED] = int(seed)
    return checked


def params_text(params, note="Model parameters written by sendal.model.write_params."):
    values = checked_params(params)
    lines = [f"// {line}" for line in note.splitlines()]
    lines += [f"localparam real {name} = {values[name]!r};" for name in SCALARS]
    lines.append(f"localparam longint unsigned {SEED} = 64'd{values[SEED]};")
    lines.append("// Constants rather than localparams, because Icarus 13 takes no unpacked array parameters")
    for name in WEIGHTS:
        rows = [", ".join(repr(w) for w in values[name][k:k + 4]) for k in range(0, TAPS, 4)]
        lines.append(f"const real {name} [1:{TAPS}] = '{{")
        lines.append(",\n".join(f"    {row}" for row in rows))
        lines.append("};")
    return "\n".join(lines) + "\n"


def write_params(path, params, note="Model parameters written by sendal.model.write_params."):
    """Write the model's include file, every value in full precision."""
    text = params_text(params, note)
    Path(path).write_text(text)
    return text


# CLOSED FORMS


def dc_transfer(params, range_b=0):
    """y per ampere of element current at DC, with finite A0 and Rin: Rf / (1 + (1 + Rf / Rin) / A0)."""
    values = checked_params(params)
    if range_b not in (0, 1):
        raise ValueError("range_b must be 0 or 1")
    rf = values["RF_B"] if range_b else values["RF_A"]
    return rf / (1.0 + (1.0 + rf / values["RIN"]) / values["A0"])


def element_current(params, taps):
    """Differential element current of a static pattern, taps[k - 1] in stage k, no edges."""
    values = checked_params(params)
    b = np.asarray(taps)
    if b.shape != (TAPS,) or not np.all((b == 0) | (b == 1)):
        raise ValueError(f"taps must hold {TAPS} bits of 0 and 1")
    return values["I_UNIT"] * float(np.sum(np.array(values["W_N"]) * b - np.array(values["W_P"]) * (1 - b)))


# COMPILE AND RUN


def _bits(name, values, count=None):
    b = np.asarray(values)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    if count is not None and b.size != count:
        raise ValueError(f"{name} must hold {count} bits, has {b.size}")
    return b.astype(np.uint8)


def _children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def _call(command, folder, what):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"{what} failed ({done.returncode}):\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return done


def _record_cpu(folder, step, seconds):
    with open(folder / "cpu_seconds.log", "a") as log:
        log.write(f"{step} {seconds:.3f}\n")


def cpu_seconds(folder):
    """Total CPU seconds of the compiles and runs recorded in folder and below it."""
    logs = sorted(Path(folder).rglob("cpu_seconds.log"))
    if not logs:
        raise ValueError(f"{folder}: no cpu_seconds.log")
    total = 0.0
    for path in logs:
        for line in path.read_text().splitlines():
            fields = line.split()
            if len(fields) != 2 or fields[0] not in ("compile", "run"):
                raise ValueError(f"{path}: unreadable line {line!r}")
            total += _real("cpu seconds", fields[1])
    return total


def _compile(folder, tool):
    """Compiled model in folder/<tool>, rebuilt only when the sources or the parameters change."""
    if tool not in ("verilator", "icarus"):
        raise ValueError(f"unknown tool {tool!r}")
    for program in ("verilator", "make") if tool == "verilator" else ("iverilog", "vvp"):
        if shutil.which(program) is None:
            raise ModelError(f"{program} is not on the PATH")
    sources = [MODEL / name for name in SOURCES]
    digest = hashlib.sha256()
    for path in sources + [folder / PARAMS_FILE]:
        digest.update(path.read_bytes())
    build = folder / tool
    stamp = build / "source.sha256"
    if tool == "verilator":
        binary = build / f"V{TOP}"
        commands = [["verilator", "--main", "--exe", "--timing", "-j", "1", f"-I{folder}", "--top-module", TOP,
                     "--Mdir", str(build), *map(str, sources)],
                    # Verilator rewrites V*.mk on every run, and its makefile rebuilds the runtime
                    # library whenever that file is newer. The options never change here, so make's
                    # -o keeps the runtime objects and only the model is compiled again.
                    ["make", "-s", "-C", str(build), "-f", f"V{TOP}.mk", "-o", f"V{TOP}.mk", "OPT_FAST=-O2"]]
    else:
        binary = build / "model.vvp"
        commands = [["iverilog", "-g2012", f"-I{folder}", "-o", str(binary), *map(str, sources)]]
    if binary.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        return binary

    build.mkdir(exist_ok=True)
    stamp.unlink(missing_ok=True)
    binary.unlink(missing_ok=True)
    before = _children_cpu()
    try:
        for command in commands:
            _call(command, folder, f"{tool} compile")
    finally:
        _record_cpu(folder, "compile", _children_cpu() - before)
    if not binary.is_file():
        raise ModelError(f"{tool} left no {binary.name}")
    stamp.write_text(digest.hexdigest())
    return binary


def _read_output(path, clocks):
    if not path.is_file():
        raise ModelError(f"{path}: no output")
    text = path.read_text()
    lines = text.splitlines()
    if len(lines) != clocks:
        raise ModelError(f"{path}: {len(lines)} lines for {clocks} clocks")
    # The testbench writes exactly one space per line
    for n, line in enumerate(lines):
        if line.count(" ") != 1:
            raise ModelError(f"{path}:{n + 1}: unreadable line {line!r}")
    try:
        values = np.array(text.split(), dtype=float).reshape(clocks, 2)
    except ValueError:
        raise ModelError(f"{path}: unreadable number") from None
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: non-finite output")
    return values[:, 0], values[:, 1]


def run(folder, params, bits, history, currents=None, range_b=0, bias_en=1, tool=TOOL):
    """Run the model on a stream and return (v_out, v_mean), one value per clock.

    The register starts on the 32 history bits, settled, the newest (history[-1]) in
    stage 1. Entry n of each output is the clock period that starts at the rising edge
    taking bits[n] into stage 1, and currents[n] (amperes, into the summing nodes) is held
    over that period. The compiled model is cached in folder, and the CPU seconds of every
    compile and run are appended to folder/cpu_seconds.log.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bits = _bits("bits", bits)
    history = _bits("history", history, TAPS)
    if currents is None:
        currents = np.zeros(bits.size)
    currents = np.asarray(currents, dtype=float)
    if currents.shape != bits.shape or not np.all(np.isfinite(currents)):
        raise ValueError("currents must be finite, one per bit")
    if range_b not in (0, 1) or bias_en not in (0, 1):
        raise ValueError("range_b and bias_en must be 0 or 1")

    params_path = folder / PARAMS_FILE
    text = params_text(params)
    if not params_path.is_file() or params_path.read_text() != text:
        params_path.write_text(text)
    binary = _compile(folder, tool)

    stimulus = folder / "stimulus.txt"
    output = folder / "output.txt"
    lines = ["".join(str(bit) for bit in history)]
    lines += [f"{bit} {current!r}" for bit, current in zip(bits.tolist(), currents.tolist())]
    stimulus.write_text("\n".join(lines) + "\n")
    output.unlink(missing_ok=True)

    plusargs = [f"+stimulus={stimulus}", f"+output={output}", f"+range_b={range_b}", f"+bias_en={bias_en}"]
    command = [str(binary), *plusargs] if tool == "verilator" else ["vvp", "-n", str(binary), *plusargs]
    before = _children_cpu()
    try:
        done = _call(command, folder, f"{tool} run")
    finally:
        _record_cpu(folder, "run", _children_cpu() - before)
    if re.search(r"^(\[\d+\] )?(%Error|%Fatal|ERROR|FATAL)", done.stdout + done.stderr, re.MULTILINE):
        raise ModelError(f"{tool} run reported an error:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return _read_output(output, bits.size)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sendal.model",
                                     description="Write the model's nominal parameter file.")
    parser.add_argument("--out", type=Path, default=MODEL / PARAMS_FILE, help="include file to write")
    arguments = parser.parse_args(argv)
    write_params(arguments.out, NOMINAL, NOMINAL_NOTE)


if __name__ == "__main__":
    main()
