"""The wake bench end to end on the stand-in with an EN pin (tests/cases/brivane_en.spice: known wake,
sleep and standby), its agreement with the rf bench's trim on the same stand-in, and a non-zero exit
with no figure on every failure."""
import math
import os
import subprocess
import sys

import pytest

from brivane import wakebench
from conftest import CASES, ROOT, figures, header, run_bench

EN_TOP = CASES / "brivane_en.spice"
TAU = 20e-9
WAKE_NS = 1e9 * TAU * math.log(1 / (1 - 10 ** (-1 / 20)))   # 44.37 ns
SLEEP_NS = 1e9 * TAU * math.log(1e-3 / 19e-6)                # 79.27 ns
# After the sleep, the frame's last 5 ns (145 to 150 ns after EN falls): 1 mA exp(-t/tau), averaged, + 1 uA
END_UA = 1 + 1e3 * TAU / 5e-9 * (math.exp(-145e-9 / TAU) - math.exp(-150e-9 / TAU))
RUNS = ("a_held", "b_held", "a_c15")   # the bench's runs (wakebench.RUNS)


def pads_db():
    """The two 50 fF pads' loss at 6 GHz on the stand-in's 50 ohm ports: S21 = g / (1 + (w 25 ohm 50 fF)^2)."""
    x = 2 * math.pi * 6e9 * 50 * 50e-15
    return -20 * math.log10(1 + x * x / 4)


def run(folder, top=EN_TOP, netlist=CASES / "pad6db.spice", extra=None, temp=27, vdd=1.2):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder, temp=temp, vdd=vdd)), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), BRIVANE_RF_TOP=str(top))
    env.update(extra or {})
    return subprocess.run([sys.executable, "-m", "brivane.wakebench"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=300)


def numbers(stdout):
    return figures("\n".join(line for line in stdout.splitlines() if not line.startswith(("trim:", "run ", "note:"))))


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    done = run(tmp_path_factory.mktemp("wake"))
    assert done.returncode == 0, done.stderr
    return done


def test_known_answers_on_the_stand_in(standin):
    got = numbers(standin.stdout)
    assert got["held_code"] == 8                                   # 6 + 0.5 x code dB: 10 dB at code 8
    assert got["s21_ac_held_db"] == pytest.approx(10 + pads_db(), abs=0.002)
    assert got["s21_ac_c15_db"] == pytest.approx(13.5 + pads_db(), abs=0.002)
    for name in RUNS:
        assert got[f"wake_{name}_ns"] == pytest.approx(WAKE_NS, abs=0.4)      # the window's 0.33 ns
        assert got[f"sleep_{name}_ns"] == pytest.approx(SLEEP_NS, abs=0.1)
        assert got[f"i_standby_{name}_ua"] == pytest.approx(1.0, abs=0.01)      # 1.2 V / 1.2 MOhm
        assert got[f"i_standby_end_{name}_ua"] == pytest.approx(END_UA, abs=0.01)
        code_db = 10 if name.endswith("held") else 13.5
        assert got[f"gain_{name}_db"] == pytest.approx(code_db + pads_db(), abs=0.1)
    assert got["wake_ns"] == max(got[f"wake_{name}_ns"] for name in RUNS)
    assert got["sleep_ns"] == max(got[f"sleep_{name}_ns"] for name in RUNS)
    assert got["i_standby_ua"] == pytest.approx(END_UA, abs=0.01)   # the end readings are the larger here
    assert "stand-in top level for tests" in standin.stdout


def test_the_rf_bench_trims_the_stand_in_alike(tmp_path, standin):
    """The wake fixture's AC reading with EN held high against the rf bench's S21 at 6 GHz (ports, ideal
    IREF): the same held code and S21 at it."""
    done = run_bench(tmp_path, header(tmp_path), top=EN_TOP)
    assert done.returncode == 0, done.stderr
    rf, wake = figures(done.stdout), numbers(standin.stdout)
    assert rf["code"] == wake["held_code"] == 8
    assert rf["s21_6g_db"] == pytest.approx(wake["s21_ac_held_db"], abs=0.002)


def test_a_finer_step_gives_the_same_figures(tmp_path, standin):
    done = run(tmp_path, extra={"BRIVANE_WAKE_TRF": str(1 / (16 * 6e9))})
    assert done.returncode == 0, done.stderr
    assert "BRIVANE_WAKE_TRF" in done.stdout
    fine, base = numbers(done.stdout), numbers(standin.stdout)
    assert fine["wake_ns"] == pytest.approx(base["wake_ns"], abs=0.35)
    assert fine["sleep_ns"] == pytest.approx(base["sleep_ns"], abs=0.05)


def _variant(tmp_path, old, new):
    text = EN_TOP.read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, says", [
    # EN's RC 10 times slower (tau 200 ns): the gain has not settled by the end of the 150 ns awake period
    ("Cb    B VSS 1p", "Cb    B VSS 10p", "not settled|did not wake"),
])
def test_a_run_that_never_settles_fails_loudly(tmp_path, old, new, says):
    done = run(tmp_path, top=_variant(tmp_path, old, new))
    assert done.returncode != 0 and "wake bench failed" in done.stderr
    assert any(word in done.stderr for word in says.split("|")), done.stderr
    assert not [line for line in done.stdout.splitlines() if " = " in line]


def test_a_current_that_never_falls_reads_a_failing_lower_bound(tmp_path):
    """The bias current follows EN with tau 200 ns of its own (still 0.47 mA at the frame's end): the
    bench prints sleep_ns as the frame's 145 ns (a lower bound, over the row's 100 ns) with a note, and
    the standby current at the frame's end as measured (hundreds of uA), so that the rows fail."""
    top = _variant(tmp_path, "Bbias VDD VSS I = 1m*V(B,VSS)",
                   "Bbias VDD VSS I = 1m*V(BS,VSS)\nRbs   BD BS 200k\nCbs   BS VSS 1p")
    done = run(tmp_path, top=top)
    assert done.returncode == 0, done.stderr
    assert "its sleep figure is a lower bound" in done.stdout
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["sleep_ns"]) == pytest.approx(145.0, abs=0.01)
    assert float(figures["i_standby_ua"]) > 100.0


def test_failing_simulation_exits_nonzero(tmp_path):
    done = run(tmp_path, top=CASES / "brivane_broken.spice")
    assert done.returncode != 0 and "wake bench failed" in done.stderr
    assert not [line for line in done.stdout.splitlines() if " = " in line]


def test_missing_netlist_exits_nonzero(tmp_path):
    done = run(tmp_path, netlist=tmp_path / "absent.spice")
    assert done.returncode != 0 and "wake bench failed" in done.stderr


def test_deck_text_takes_the_deck_apart(tmp_path):
    text, tran = wakebench.deck_text(tmp_path / "h.spice", tmp_path / "n.spice", ("top.spice",), 1e-9, 0.3)
    assert tran == "tran 1p $&t_stop 0 $&t_rf"
    assert ".control" not in text and "wrdata" not in text and text.rstrip().endswith(".end")
    assert ".include top.spice" in text and ".include circuits/brivane.spice" not in text
    assert ".param lbond=1e-09 rbond=0.3" in text and ".param lbond=0 rbond=0" not in text
    broken = tmp_path / "deck.sp"
    broken.write_text((ROOT / "benches/wake.sp").read_text().replace("tran 1p", "* tran 1p"))
    with pytest.raises(wakebench.BenchError):
        wakebench.deck_text(tmp_path / "h.spice", tmp_path / "n.spice", ("top.spice",), deck=broken)
