import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
VDD = 1.2


@pytest.fixture(scope="module")
def measures(tmp_path_factory, xor2_netlist):
    run = tmp_path_factory.mktemp("xor2")
    shutil.copy(xor2_netlist, run)
    shutil.copy(ROOT / "benches/xor2_truth.sp", run)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    sim = subprocess.run(["ngspice", "-b", "xor2_truth.sp"], cwd=run, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    assert not re.search(r"^\s*error", sim.stdout + sim.stderr, re.I | re.M), sim.stdout + sim.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", sim.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("name, level", [("y00", 0), ("y10", 1), ("y11", 0), ("y01", 1)])
def test_output_settles_to_xor(measures, name, level):
    assert name in measures
    assert abs(measures[name] - level * VDD) < 0.1 * VDD


def test_delay_is_measured_and_plausible(measures):
    """A rising A with B low gives a rising Y through the NOR and the AOI;
    two gate delays with 5 fF load stay between 10 ps and 300 ps."""
    assert 10e-12 < measures["tpd_a_rise"] < 300e-12
