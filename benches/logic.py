import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from sendal import ctrl  # noqa: E402

BENCHES = ROOT / "benches" / "logic"
SELF_CHECK = BENCHES / "sendal_taps_ctrl_tb.sv"
RESET = BENCHES / "sendal_taps_ctrl_reset_tb.sv"
MODEL = ROOT / "model"
OUTPUT_BITS = 3 * 3        # D1, BIAS_EN and RANGE_B in each copy of the reset test


def gate_models():
    folder = ctrl.kit_cells("verilog")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


def simulate(folder, name, sources, options=()):
    """Compiles and runs one Icarus testbench and returns what it printed."""
    program = folder / f"{name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(program), *options, *map(str, sources)],
                                 capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not program.is_file():
        raise RuntimeError(f"iverilog failed on {name}; see {folder / name}.compile.log")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed on {name} ({run.returncode}); see {folder / name}.log")
    if "$finish called" not in run.stdout + run.stderr:
        raise RuntimeError(f"{name} stopped before the end of its testbench; see {folder / name}.log")
    return run.stdout


def self_check(folder, name, design, model_dir, options=()):
    """Failures of the self-checking testbench, with their names."""
    model = model_dir / "sendal_taps_model.sv"
    if not model.is_file():
        raise RuntimeError(f"{model}: no such file")
    text = simulate(folder, name, [*design, model, SELF_CHECK], [*options, "-I", str(model_dir)])
    count = ctrl.read_figures(text, ["failures"])["failures"]
    names = re.findall(r"(?m)^failed: (\S+)", text)
    if len(names) != count:
        raise RuntimeError(f"{name} printed failures = {count} but {len(names)} failure names")
    return count, names


def reset_test(folder, name, design, options=()):
    """Unknown output bits after EN falls, from a start where every output is unknown."""
    text = simulate(folder, name, [*design, RESET], options)
    figures = ctrl.read_figures(text, ["unknown_before_reset", "unknown_outputs"])
    if figures["unknown_before_reset"] != OUTPUT_BITS:
        raise RuntimeError(f"{name} did not start from unknown outputs: {figures['unknown_before_reset']} "
                           f"of {OUTPUT_BITS} bits were unknown before EN fell")
    return figures["unknown_outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking testbench and reset test of sendal_taps_ctrl.")
    parser.add_argument("--model-dir", type=Path, default=MODEL,
                        help="folder of sendal_taps_model.sv and sendal_taps_params.svh")
    parser.add_argument("--rtl", type=Path, default=ctrl.RTL)
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)

    # GATE NETLIST
    gates, module = ctrl.synthesise(folder / "synth", arguments.rtl)
    cells = ctrl.cell_count(module)
    failed = []
    if cells > ctrl.CELL_LIMIT:
        failed.append("cell_count")

    # SELF-CHECKING TESTBENCH
    for view, design, options in (("rtl", [arguments.rtl], []), ("gates", [gates], gate_models())):
        _, names = self_check(folder, f"self_check_{view}", design, arguments.model_dir, options)
        failed += [f"{view}/{name}" for name in names]

    # RESET TEST
    unknown = 0
    for view, design, options in (("rtl", [arguments.rtl], []), ("gates", [gates], gate_models())):
        unknown += reset_test(folder, f"reset_{view}", design, options)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in failed:
        print(f"failed: {name}")
    print(f"cells = {cells}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"CPU of Yosys and Icarus: {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
