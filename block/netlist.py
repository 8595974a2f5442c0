import json
import os
import subprocess
import tempfile
from pathlib import Path


class NetlistError(Exception):
    pass


def yosys_json(netlist, liberty, top, command):
    """Run command on the netlist, read with our Liberty alone, and parse the JSON it writes to {out}.

    A cell that the Liberty lacks stops hierarchy -check, so a netlist with any other cell fails here.
    """
    for path in (netlist, liberty):
        if not Path(path).is_file():
            raise NetlistError(f"missing file: {path}")
    with tempfile.TemporaryDirectory(prefix="netlist_") as work:
        out = Path(work) / "out.json"
        script = (f"read_liberty -lib {liberty}; read_verilog {netlist}; hierarchy -check -top {top}; "
                  + command.format(out=out))
        try:
            run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120,
                                 env={**os.environ, "TMPDIR": "/tmp"})
        except (OSError, subprocess.TimeoutExpired) as error:
            raise NetlistError(f"yosys did not run: {error}")
        if run.returncode != 0:
            lines = (run.stdout + run.stderr).strip().splitlines()
            raise NetlistError(f"yosys failed on {netlist}: {lines[-1] if lines else 'no output'}")
        try:
            return json.loads(out.read_text())
        except (OSError, ValueError) as error:
            raise NetlistError(f"yosys wrote no JSON for {netlist}: {error}")
