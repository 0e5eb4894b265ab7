"""Shared helpers of the project's tests: kit headers and running the rf bench as signoff does."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")


def header(folder, temp=27, vdd=1.2, seed=None, process="tt"):
    """A signoff-like header (models, .option seed, .temp, .param vdd); mismatch libraries with a seed."""
    end = "_mismatch" if seed else ""
    text = "\n".join([f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}", f".lib {MODELS}/cornerRES.lib res_typ{end}",
                      f".lib {MODELS}/cornerCAP.lib cap_typ{end}", f".option seed={seed or 1} method=gear reltol=1e-4",
                      f".temp {temp}", f".param vdd={vdd}"]) + "\n"
    path = Path(folder) / f"header_{process}_{temp}_{vdd}_{seed}.spice"
    path.write_text(text)
    return path


def run_bench(folder, head, temp=27, vdd=1.2, top=CASES / "brivane_pad.spice", netlist=CASES / "pad6db.spice", timeout=60):
    """python3 -m brivane.rfbench from the project root with signoff's variables; returns the CompletedProcess."""
    env = dict(os.environ, SIGNOFF_HEADER=str(head), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER="test", SIGNOFF_PROCESS="tt",
               SIGNOFF_SEED="", BRIVANE_RF_TOP=str(top))
    return subprocess.run([sys.executable, "-m", "brivane.rfbench"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=timeout)


def figures(stdout):
    """{name: float} of the `name = number` lines; a line of that form that is not a number fails."""
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def ngspice_ok(deck, folder, timeout=120):
    """ngspice -b on `deck` in `folder`; fails on a non-zero exit or an error line; returns what it printed."""
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "rror" not in done.stdout, done.stdout
    return done.stdout


def value(log, name):
    """The one `name = number` line of a deck's log, as a float; none or two of them fail."""
    found = re.findall(rf"^{name} = (\S+)$", log, flags=re.M)
    assert len(found) == 1, f"{name}: {found}"
    return float(found[0])


@pytest.fixture
def folder(tmp_path):
    return tmp_path
