"""brivane/summary.py (the typical corner's table of `make`): a known merged table from the runs in
tests/cases/summary/ (tt: the four benches of one `make tt` run; wake: a further bench written for
this test, with a missed row and standby and wake figures), and every missing, failed or garbled
run, which must fail with no table."""
import shutil
import subprocess
import sys

import pytest

from brivane import summary
from brivane.summary import SummaryError
from conftest import CASES, ROOT

BENCHES = ["rf", "p1db", "tran", "model", "wake"]
SOURCE = "extracted core, kit's cell form, in the schematic top level"


@pytest.fixture
def runs(tmp_path):
    """A copy of the known runs (the four benches of tt and the wake bench) in one folder."""
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "summary" / "tt", folder)
    shutil.copytree(CASES / "summary" / "wake", folder, dirs_exist_ok=True)
    return folder


def test_known_table(runs):
    rows, figures = summary.collect(runs, BENCHES, "tt", ["core"])
    text = summary.render(rows, figures, "tt", SOURCE, BENCHES)
    assert text == (CASES / "summary" / "expected.txt").read_text()
    byname = {r["row"]: r for r in rows}
    assert [r["row"] for r in rows][:3] == ["s11", "s21", "nf"] and len(rows) == 16
    assert byname["s21"]["value"] == pytest.approx(8.29228) and byname["s21"]["met"]
    assert byname["s11"]["value"] == pytest.approx(-10.2685)             # the sign kept
    assert byname["power"]["value"] == pytest.approx(14.3693) and byname["power"]["unit"] == "mW"
    assert byname["nf_stretch"]["stretch"] and not byname["nf"]["stretch"]
    assert not byname["standby"]["met"] and byname["wake"]["met"]
    assert figures == [("held trim code (rf bench)", 5.0, ""), ("supply power at mid-code (tran bench)", 14.369, "mW"),
                       ("i_standby_ua (wake bench)", 7.2512, "uA"), ("wake_ns (wake bench)", 120.48, "ns"),
                       ("sleep_ns (wake bench)", -35.5, "ns")]


def test_only_the_benches_named(runs):
    rows, figures = summary.collect(runs, ["tran"], "tt", ["core"])
    assert [r["row"] for r in rows] == ["power", "function_tt", "function", "startup", "ring"]
    assert figures == [("supply power at mid-code (tran bench)", 14.369, "mW")]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("damage, message", [
    (lambda f: shutil.rmtree(f / "p1db"), "run folder"),
    (lambda f: (f / "tran.status").unlink(), "did not run"),
    (lambda f: (f / "tran.status").write_text("1\n"), "tran failed"),
    (lambda f: (f / "tran.status").write_text(""), "not an exit code"),
    (lambda f: (f / "rf.log").unlink(), "missing"),
    (lambda f: (f / "rf" / "spec" / "table.md").unlink(), "table.md is missing"),
    (lambda f: (f / "rf" / "spec" / "values.csv").unlink(), "values.csv is missing"),
    (lambda f: edit(f / "rf" / "spec" / "table.md", "| Row | Limit", "| Line | Limit"), "not signoff's table"),
    (lambda f: edit(f / "rf" / "spec" / "table.md", "| -10.268 | dB | tt", "| -10.268 | tt"), "cells expected"),
    (lambda f: edit(f / "rf" / "spec" / "values.csv", "s21,tt,8.29228", "s21,tt,8.2x"), "not a number"),
    (lambda f: edit(f / "rf" / "spec" / "values.csv", "s21,tt,8.29228", "s21,tt,nan"), "finite"),
    (lambda f: edit(f / "rf" / "spec" / "values.csv", "s21,tt,8.29228,dB,schematic\n", ""), "rows"),
    (lambda f: edit(f / "rf" / "spec" / "values.csv", "row,where", "name,where"), "header"),
    (lambda f: edit(f / "rf" / "spec" / "values.csv", "s21,tt,8.29228", "s21,tt,16.58456"), "8.2923"),   # x 2
    (lambda f: edit(f / "rf" / "spec" / "values.csv", "s11,tt,-10.2685", "s11,tt,10.2685"), "-10.268"),  # sign
    (lambda f: edit(f / "rf" / "spec" / "values.csv", "s21,tt,8.29228,dB", "s21,tt,8.29228,dBm"), "unit"),
    (lambda f: edit(f / "rf" / "spec" / "values.csv", "s21,tt,", "s21,ss_hot,"), "corner"),
    (lambda f: edit(f / "tran" / "spec" / "table.md", "| met on the schematic |", "| waived |"), "neither met"),
    (lambda f: edit(f / "rf.log", "code=5, ", ""), "no figure code"),
    (lambda f: edit(f / "rf.log", "code=5,", "code=five,"), "not a number"),
    (lambda f: edit(f / "tran.log", "tran tt: ", "tran ss_hot: "), "line 'tran tt: ...'"),
    (lambda f: edit(f / "model.log", "Schematic of ind_q8, ladder;", "Schematic of core, ind_q8, ladder;"),
     "from its schematic"),
    (lambda f: edit(f / "model.log", "Schematic of ind_q8, ladder;", "Runs"), "Schematic of"),
])
def test_missing_failed_or_garbled_run_fails(runs, damage, message):
    damage(runs)
    with pytest.raises(SummaryError, match=message):
        summary.collect(runs, BENCHES, "tt", ["core"])


def test_a_bench_named_with_no_run_fails(runs):
    with pytest.raises(SummaryError, match="noise.status is missing"):
        summary.collect(runs, BENCHES + ["noise"], "tt", ["core"])


def test_missing_folder_and_no_bench_fail(tmp_path):
    with pytest.raises(SummaryError, match="missing"):
        summary.collect(tmp_path / "none", ["rf"])
    with pytest.raises(SummaryError, match="no bench"):
        summary.collect(tmp_path, [])


def test_command_prints_no_table_and_exits_1_on_a_failed_bench(runs):
    command = [sys.executable, "-m", "brivane.summary", "--extracted", "core", str(runs)] + BENCHES
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "| s21 " in done.stdout
    (runs / "p1db.status").write_text("1\n")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and "p1db failed (exit 1)" in done.stderr
