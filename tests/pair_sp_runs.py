# Runs of the pair_sp bench for the Python tests

import os
import re
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]


def run(command):
    # Run a command from the project's root and fail with its output
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"{' '.join(map(str, command))} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def write_header(path, writer):
    # Write the tt models at 27 C, as signoff's header gives them
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    lines = [f"* tt, written by {writer}"] + [f".lib {models / library} {section}" for library, section in sections]
    path.write_text("\n".join(lines + [".option seed=1", ".temp 27"]) + "\n")
    return path


def figures(header, netlist, folder):
    # Run the pair_sp bench and read its figures
    output = run(["tclsh", "tests/run_pair_sp.tcl", str(header), str(netlist), str(folder)])
    values = {}
    for line in output.splitlines():
        match = re.match(r"figure (\S+) (\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("pair_s11_db", "pair_gain_db", "pair_cin_ff", "sdd11_2.4e9"):
        assert name in values, output
    return values
