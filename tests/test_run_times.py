import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from run_times import run_folders  # noqa: E402


def test_fault_folder_with_nested_runs_is_left_out(tmp_path):
    bench = tmp_path / "spec" / "steps" / "tt_sample_1"
    fault = tmp_path / "faults" / "open_unit"
    nested = fault / "run" / "spec" / "levels" / "tt"
    for folder in (bench, fault, nested):
        folder.mkdir(parents=True)
        (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (tmp_path / "spec" / "notes.txt").write_text("no command line here\n")
    assert run_folders(tmp_path) == sorted([bench, nested])
