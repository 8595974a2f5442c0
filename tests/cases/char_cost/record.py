import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from char.spice import counted, model_library, spiceinit  # noqa: E402

environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
folder = Path(tempfile.mkdtemp())
shutil.copy(spiceinit(), folder / ".spiceinit")
shutil.copy(HERE.parent / "char_cells/INV_X1.spice", folder)
head = f"""* INV_X1 recorded counts
.include INV_X1.spice
.lib {model_library()} mos_tt
VVDD vdd 0 1.2
VIN a 0 pwl(0 0 0.1n 0 0.2n 1.2 1.2n 1.2 1.3n 0)
XDUT a y vdd 0 INV_X1
CLOAD y 0 {{cload}}
.param cload=10f
.tran 5p 2.5n 0 5p
.control
set num_threads=1
"""


def record(name, body):
    (folder / f"{name}.sp").write_text(head + "\n".join(body) + "\nquit\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                         text=True, check=True)
    (HERE / f"{name}.log").write_text(run.stdout)


# SWEEP WITH RESETS
sweep = []
for load in ("1e-15", "2e-14", "1e-13"):
    sweep += [f"alterparam cload = {load}", "reset", *counted(), "destroy all"]
record("sweep_with_resets", sweep)

# SESSION WITHOUT RESETS
session = []
for load in ("1e-15", "2e-14", "1e-13"):
    session += [f"alter CLOAD {load}", *counted(), "destroy all"]
record("session_without_resets", session)
