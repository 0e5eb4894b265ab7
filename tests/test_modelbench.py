"""The model bench's failures: a run that cannot give the model must exit non-zero and print no figure.
(Its known answers are those of brivane.modelfit, tests/test_modelfit.py; the bench itself runs in CI
on the extracted core at every corner.)"""

import os
import subprocess
import sys

from conftest import CASES, ROOT, header


def run(folder, cwd=ROOT, top=CASES / "brivane_pad.spice", netlist=CASES / "pad6db.spice"):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder)), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", BRIVANE_RF_TOP=str(top), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "brivane.modelbench"], cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=300)


def test_a_pad_gives_no_model(tmp_path):
    """The 6 dB pad stand-in neither compresses nor has a band edge: the bench fails."""
    done = run(tmp_path)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "model bench failed" in done.stderr
    assert " = " not in done.stdout.replace("stand-in top level", "")


def test_missing_compiled_model_fails(tmp_path):
    """Run from a folder with no build/model/brivane.osdi: the bench names it and fails."""
    done = run(tmp_path, cwd=tmp_path)
    assert done.returncode == 2
    assert "brivane.osdi is missing" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, netlist=tmp_path / "nothing.spice")
    assert done.returncode == 2 and "is missing" in done.stderr
