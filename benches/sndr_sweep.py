import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import decks
import model as bench

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import CLOCK_HZ, TAPS, measure, model, modulator  # noqa: E402

LEVELS_DBFS = range(-80, 1, 5)
CSV = decks.ROOT / "doc" / "sndr_amplitude.csv"

_SCALAR = re.compile(r"localparam real ([A-Z_0-9]+) = (\S+);")
_SEED = re.compile(r"localparam longint unsigned ([A-Z_0-9]+) = 64'd([0-9]+);")
_ARRAY = re.compile(rf"const real ([A-Z_0-9]+) \[1:{TAPS}\] = '\{{")


# PARAMETER FILE

def read_params(path):
    """The parameters of a file that sendal.model.write_params wrote, or ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    lines = text.splitlines()
    params = {}
    note = []
    n = 0
    while n < len(lines) and lines[n].startswith("// "):
        note.append(lines[n][3:])
        n += 1

    def number(token):
        try:
            return float(token)
        except ValueError:
            raise ValueError(f"{path}:{n + 1}: {token!r} is not a number") from None

    def store(name, value):
        if name in params:
            raise ValueError(f"{path}:{n + 1}: {name} given twice")
        params[name] = value

    while n < len(lines):
        line = lines[n]
        scalar = _SCALAR.fullmatch(line)
        seed = _SEED.fullmatch(line)
        array = _ARRAY.fullmatch(line)
        if scalar:
            store(scalar[1], number(scalar[2]))
        elif seed:
            store(seed[1], int(seed[2]))
        elif array:
            start = n
            values = []
            n += 1
            while n < len(lines) and lines[n] != "};":
                values += [number(token) for token in lines[n].strip().rstrip(",").split(", ")]
                n += 1
            if n == len(lines):
                raise ValueError(f"{path}:{start + 1}: {array[1]} is not closed")
            store(array[1], values)
        elif not line.startswith("// "):
            raise ValueError(f"{path}:{n + 1}: unreadable line {line!r}")
        n += 1

    # Writing the values back must give the file byte for byte, so a value that float()
    # read loosely, a missing name or a stray line cannot pass.
    try:
        again = model.params_text(params, "\n".join(note))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if again != text:
        raise ValueError(f"{path}: not in the form that sendal.model.write_params writes")
    return params


# STREAM AND SNDR

def tone_stream(dbfs):
    """The model bench's tone stream at another amplitude, with its seed, bin and record."""
    n = np.arange(bench.SETTLE + TAPS + bench.RECORD)
    x = 10 ** (dbfs / 20) * np.sin(2 * np.pi * bench.TONE_BIN * n / bench.RECORD)
    bits = modulator.modulate(x, bench.STREAM_SEED)
    return bits[TAPS:], bits[:TAPS]


def sweep(folder, params):
    figures = []
    for dbfs in LEVELS_DBFS:
        bits, history = tone_stream(dbfs)
        _, mean = model.run(folder, params, bits, history)
        sndr, lower = measure.sndr_band(mean[-bench.RECORD:], CLOCK_HZ, bench.TONE_HZ, bench.BAND_HZ)
        print(f"sndr_db at {dbfs} dBFS = {sndr:.5g}", flush=True)
        figures.append((dbfs, sndr))
    print(f"band_low_hz = {lower:.5g}")
    return figures


def project_path(folder, root=decks.ROOT):
    """folder as a path from the project's root, or ValueError if it lies outside."""
    folder = Path(folder).resolve()
    root = Path(root).resolve()
    if not folder.is_relative_to(root):
        raise ValueError(f"{folder} is outside the project at {root}")
    return folder.relative_to(root).as_posix()


def commit(root=decks.ROOT):
    """The short commit of the project's checkout, or RuntimeError if git cannot name it."""
    root = Path(root).resolve()
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--show-toplevel", "--short", "HEAD"],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("git is not installed, so the commit of the run cannot be named") from None
    lines = result.stdout.split()
    if result.returncode or len(lines) != 2:
        raise RuntimeError(f"git cannot name the commit of {root}: {result.stderr.strip() or 'no answer'}")

    # A project copied into another repository's tree would otherwise be given that
    # repository's commit.
    top, name = lines
    if Path(top).resolve() != root:
        raise RuntimeError(f"{root} is not the top of a git checkout (git names {top})")
    if not re.fullmatch(r"[0-9a-f]{4,40}", name):
        raise RuntimeError(f"git names the commit of {root} as {name!r}")
    return name


def write_csv(path, run_folder, corner, figures, root=decks.ROOT):
    source = project_path(run_folder, root)
    head = commit(root)
    lines = [f"# Generated by benches/sndr_sweep.py from the model bench's parameters in {source}, "
             f"corner {corner}",
             f"# Project commit {head}",
             f"# Tone amplitude at the modulator's input. The modulator clips its stored error above "
             f"{modulator.STABLE_INPUT} ({20 * np.log10(modulator.STABLE_INPUT):.1f} dBFS), "
             f"so the points above that show its own limit",
             "dbfs,sndr_db"]
    lines += [f"{dbfs},{sndr:.3f}" for dbfs, sndr in figures]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 benches/sndr_sweep.py",
        description="SNDR of the real-number model against tone amplitude, with one corner's parameters.")
    parser.add_argument("run_folder", type=Path, help="model bench run folder holding sendal_taps_params.svh")
    parser.add_argument("--work", type=Path,
                        help="folder for the model's build and runs (default RUN_FOLDER/sndr_sweep)")
    parser.add_argument("--csv", type=Path, default=CSV, help="table to write")
    arguments = parser.parse_args(argv)

    run_folder = arguments.run_folder.resolve()
    corner = run_folder.name

    # The table names the run folder and the commit, so both are asked for before the
    # sweep's minutes rather than after them.
    try:
        project_path(run_folder)
        commit()
    except (ValueError, RuntimeError) as error:
        sys.exit(f"sndr_sweep: {error}")

    params = read_params(run_folder / model.PARAMS_FILE)
    work = arguments.work or run_folder / "sndr_sweep"

    # The model's compile and runs are child processes and the modulator runs here, so
    # both clocks are read.
    own = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = sweep(work, params)
    own = time.process_time() - own
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = after.ru_utime + after.ru_stime - children.ru_utime - children.ru_stime

    write_csv(arguments.csv, run_folder, corner, figures)
    print(f"python_cpu_s = {own:.4g}")
    print(f"model_cpu_s = {children:.4g}")
    print(f"cpu_s = {own + children:.4g}")


if __name__ == "__main__":
    sys.exit(main())
