"""CPU time of a 2 us whole-chain transient at typical, reltol 1e-4, with the idle stream."""

import os
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

from transfer import chain

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sendal import ctrl  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = ["sendal_taps_ff", "sendal_taps_shift", "sendal_taps_array", "sendal_taps_ota",
         "sendal_taps_feedback", "sendal_taps_bias", "sendal_taps_ctrl", "sendal_taps"]


def deck():
    includes = "\n".join(f".include {ROOT / 'circuits' / cell}.spice" for cell in CELLS)
    return f"""whole chain, 2 us at tt
.lib {KIT} tt
.option reltol=1e-4 klu
.param vdd=1.8 vref=1.2 ibias=10u range_b=0 period={{1/24.576e6}}
.include {ctrl.kit_spice()}
{includes}
.include {ROOT / 'tests' / 'cases' / 'idle.spice'}
{chain('idle')}
{ctrl.preset_switches("xdut.xctrl", 0)}
.control
save v(outp) v(outn)
tran 1n 2u
.endc
.end
"""


def main():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "chain.sp"
        path.write_text(deck())
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or "Error" in done.stdout:
            sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
