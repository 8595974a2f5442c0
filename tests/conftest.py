import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


@pytest.fixture(scope="session")
def xor2_netlist():
    """XOR2_X1 as `signoff extract` writes it, extracted once for the whole session."""
    extract = subprocess.run(["signoff", "extract", "signoff/dds11t.toml", "XOR2_X1"], cwd=ROOT,
                             capture_output=True, text=True, timeout=300)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    return ROOT / "build/extracted/XOR2_X1.spice"
