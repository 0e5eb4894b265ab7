"""The ngspice session: one mismatch sample through alterparam/reset, state changes that take
effect, and failures that raise."""

import pytest

from brivane import rfbench
from brivane.ngsession import NgspiceError, Session
from conftest import CASES, figures, header, run_bench


def _probe_session(tmp_path, seed):
    deck = tmp_path / f"probe{seed}.sp"
    deck.write_text(rfbench.build_deck(header(tmp_path, seed=seed), CASES / "pad6db.spice", (CASES / "brivane_pad.spice",)))
    session = Session(tmp_path / f"probe{seed}.log")
    session.load_file(deck)
    return session, rfbench.Bench(session)


def _op(session, *names):
    plot = session.pick(session.run("op"), names[0])
    return [float(session.vector(name, plot, 1)[0].real) for name in names]


def test_code_vdd_and_temperature_take_effect_in_one_session(tmp_path):
    session, bench = _probe_session(tmp_path, seed=None)
    try:
        for code, vdd, temp in ((5, 1.08, 105.0), (10, 1.32, -40.0), (15, 1.2, 27.0), (0, 1.2, 27.0)):
            bench.point(temp, code=code, vdd=vdd)
            d3, d2, d1, d0, en, supply = _op(session, "v(d3)", "v(d2)", "v(d1)", "v(d0)", "v(en)", "i(vdd)")
            bits = [(code >> n) & 1 for n in (3, 2, 1, 0)]
            assert [d3, d2, d1, d0] == pytest.approx([vdd * b / 2 for b in bits], abs=1e-6)
            assert en == pytest.approx(vdd / 2, abs=1e-6)   # EN driven high through 1 kOhm, like a code pin
            # Rtemp: 10 kOhm, tc1 = 0.01/K from 27 C; plus the 50 uA reference, all from VDD
            assert -supply == pytest.approx(vdd / (10e3 * (1 + 0.01 * (temp - 27))) + 50e-6, rel=1e-4)
    finally:
        session.close()


def test_mismatch_sample_holds_across_alterparam_and_reset(tmp_path):
    session, bench = _probe_session(tmp_path, seed=11)
    try:
        bench.point(27.0, code=3, vdd=1.2)
        first = _op(session, "v(iref)")[0]
        bench.point(105.0, code=12, vdd=1.08)
        moved = _op(session, "v(iref)")[0]
        bench.point(27.0, code=3, vdd=1.2)
        again = _op(session, "v(iref)")[0]
    finally:
        session.close()
    assert moved != pytest.approx(first, abs=1e-3)   # the temperature really changed the NMOS
    assert again == first                             # and the sample came back bit for bit


def _vref(tmp_path, seed, name):
    folder = tmp_path / name
    folder.mkdir()
    # A fresh process each: the sample must follow the seed, not the process's history.
    done = run_bench(folder, header(folder, seed=seed))
    assert done.returncode == 0, done.stderr
    return figures(done.stdout), (folder / "rf.log").read_text()


def test_two_sessions_with_one_header_agree_and_another_seed_differs(tmp_path):
    code = ["from brivane.ngsession import Session; from brivane import rfbench; import sys",
            "s = Session(sys.argv[2]); s.load_file(sys.argv[1]); b = rfbench.Bench(s); b.point(27.0, code=3, vdd=1.2)",
            "p = s.pick(s.run('op'), 'v(iref)'); print(repr(float(s.vector('v(iref)', p, 1)[0].real)))"]
    import subprocess
    import sys
    values = []
    for index, seed in enumerate((11, 11, 12)):
        deck = tmp_path / f"d{index}.sp"
        deck.write_text(rfbench.build_deck(header(tmp_path, seed=seed), CASES / "pad6db.spice", (CASES / "brivane_pad.spice",)))
        done = subprocess.run([sys.executable, "-c", "\n".join(code), str(deck), str(tmp_path / f"d{index}.log")],
                              cwd=rfbench.Path(rfbench.__file__).parent.parent, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        values.append(float(done.stdout.strip()))
    assert values[0] == values[1]
    assert abs(values[0] - values[2]) > 1e-6  # the mismatch libraries are in use


def test_failures_raise(tmp_path):
    with Session(tmp_path / "f.log") as session:
        with pytest.raises(NgspiceError, match="no such command"):
            session.command("nosuchcommand")
        session.load_lines(["* f", "V1 a 0 dc 1 ac 1", "R1 a 0 1k", ".end"])
        plot = session.pick(session.run("ac lin 2 1e9 2e9"), "v(a)")
        with pytest.raises(NgspiceError, match="no vector"):
            session.vector("v(nonode)", plot)
        with pytest.raises(NgspiceError, match="points"):
            session.vector("v(a)", plot, 3)
        with pytest.raises(NgspiceError):
            session.load_file(tmp_path / "absent.sp")


def test_singular_matrix_counts_unless_stepping_recovered():
    from brivane.ngsession import errors
    warn = "Warning: singular matrix:  check node n.x1.nsg13_lv_nmos#GP"
    assert errors([warn, "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]) == []
    assert errors([warn, "Note: Starting dynamic gmin stepping"]) == [warn]
    assert errors([warn, "Warning: Dynamic gmin stepping failed"]) == [warn, "Warning: Dynamic gmin stepping failed"]
    assert errors(["Error: no such vector"]) == ["Error: no such vector"]


def test_an_analysis_at_the_wrong_temperature_fails(tmp_path):
    """A reset puts the deck's .temp (27 C here) back: an analysis after it, with no new set_point,
    must fail rather than run at the wrong temperature."""
    session, bench = _probe_session(tmp_path, seed=None)
    try:
        bench.point(105.0, code=3, vdd=1.2)
        session.run("op")                       # at 105 C: passes
        session.command("reset")
        with pytest.raises(NgspiceError, match="not at 105"):
            session.run("op")
    finally:
        session.close()
