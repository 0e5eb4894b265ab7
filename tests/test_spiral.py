"""Known answers of layout/spiral.py (the current-sheet inductance of the kit's octagonal spiral, the
choice of its geometry, the netlists' values) and of layout/inductors.py run with KLayout on a
stand-in core and pad block; the inputs that must fail."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import spiral  # noqa: E402


def test_current_sheet_hand_figure():
    # n = 2, d_in = 100 um, d_out = 200 um, by hand: d_avg = 150 um, rho = 1/3;
    # mu0 n^2 d_avg c1/2 = 4 pi 1e-7 x 4 x 150e-6 x 0.535 = 4.03381e-10 H;
    # ln(2.29 x 3) + 0.19/9 = 1.927164 + 0.021111 = 1.948275;  L = 0.785896 nH.
    assert spiral.current_sheet_nh(2, 100, 200) == pytest.approx(0.785896, rel=1e-5)


def test_current_sheet_against_the_kits_estimate():
    # The kit's PCell inductor2 carries lEstim = 33.303 pH for its default geometry (w 2 um, s 2.1 um,
    # d 15.48 um, one turn: d_out 19.48 um); the expression reads 35.24 pH, 5.8 % above.
    l_nh = spiral.inductance_nh(2.0, 2.1, 15.48, 1)
    assert l_nh == pytest.approx(0.035243, rel=1e-4)
    assert abs(l_nh / 0.033303 - 1) < 0.10


@pytest.mark.parametrize("n, d_in, d_out", [(1, 103.4, 125.4), (3, 96.6, 129.04), (5, 72.0, 118.88), (2, 60, 90)])
def test_current_sheet_near_modified_wheeler(n, d_in, d_out):
    # The same paper's modified Wheeler expression (octagon K1 = 2.25, K2 = 3.55), written out here:
    # both are quoted within a few per cent of field solvers, so they agree within 5 %.
    rho = (d_out - d_in) / (d_out + d_in)
    wheeler = 2.25 * 4e-7 * math.pi * n * n * (d_out + d_in) / 2 * 1e-6 / (1 + 3.55 * rho) * 1e9
    assert spiral.current_sheet_nh(n, d_in, d_out) == pytest.approx(wheeler, rel=0.05)


def test_current_sheet_scales():
    # n^2 at fixed diameters; a factor of 2 in every length doubles L
    assert spiral.current_sheet_nh(4, 60, 120) == pytest.approx(4 * spiral.current_sheet_nh(2, 60, 120))
    assert spiral.current_sheet_nh(3, 120, 240) == pytest.approx(2 * spiral.current_sheet_nh(3, 60, 120))


@pytest.mark.parametrize("args", [(0, 100, 200), (1.5, 100, 200), (2, 200, 100), (2, 100, 100), (2, -5, 100),
                                  (2, "x", 200), (2, 100, float("nan")), (2, None, 200)])
def test_current_sheet_refuses(args):
    with pytest.raises(ValueError):
        spiral.current_sheet_nh(*args)


def test_pcell_diameters():
    # drawn by the kit's PCell (KLayout, w 2 s 2.1 d 60): TopMetal2 spans 64.00, 72.22 and 80.44 um
    assert spiral.inductor2_diameters(2, 2.1, 60, 1) == pytest.approx((60, 64.0))
    assert spiral.inductor2_diameters(2, 2.1, 60, 2) == pytest.approx((60, 72.22))
    assert spiral.inductor2_diameters(2, 2.1, 60, 3) == pytest.approx((60, 80.44))
    with pytest.raises(ValueError):
        spiral.inductor2_diameters(2, 2.1, 60, 0)


def test_dc_resistance_hand_figure():
    # one turn, w 2 d 60: centre line 8 tan(22.5 deg) x 62 = 205.45 um at 11 mOhm/sq / 2 um = 1.1300 ohm,
    # leads 2 x 30 um on TopMetal2 = 0.3300 ohm
    assert spiral.dc_resistance(2, 2.1, 60, 1) == pytest.approx(1.4600, abs=1e-3)
    # two turns: 8 tan(22.5 deg) x (62 + 70.22) = 438.14 um -> 2.4098 ohm; leads on TopMetal1 0.5400 ohm
    assert spiral.dc_resistance(2, 2.1, 60, 2) == pytest.approx(2.9498, abs=1e-3)


def test_fit_diameter():
    d = spiral.fit_diameter(1.893, 4, 2.1, 3, 40.0)
    assert d == pytest.approx(96.6, abs=0.05)
    assert abs(spiral.inductance_nh(4, 2.1, d, 3) / 1.893 - 1) < 0.005
    assert spiral.fit_diameter(0.05, 4, 2.1, 3, 40.0) is None   # less than the least diameter gives
    with pytest.raises(ValueError):
        spiral.fit_diameter(-1, 4, 2.1, 3, 40.0)


def test_choose_least_outer_diameter_in_any_order():
    dmin = lambda w, s, nr: 20.0 + 10 * nr
    a = spiral.choose(2.5, 4.7, range(2, 21), range(1, 9), 2.1, dmin)
    b = spiral.choose(2.5, 4.7, list(range(20, 1, -1)), list(range(8, 0, -1)), 2.1, dmin)
    assert (a["w"], a["nr"], a["d"]) == (b["w"], b["nr"], b["d"])
    assert abs(a["err"]) < 0.005 and a["r_dc"] <= 4.7
    # every other qualifying geometry is at least as large
    for w in range(2, 21):
        for nr in range(1, 9):
            d = spiral.fit_diameter(2.5, w, 2.1, nr, dmin(w, 2.1, nr))
            if d is not None and spiral.dc_resistance(w, 2.1, d, nr) <= 4.7:
                assert spiral.inductor2_diameters(w, 2.1, d, nr)[1] >= a["d_out"] - 1e-9
    # a looser resistance bound can only give a smaller spiral; an impossible one fails
    assert spiral.choose(2.5, 100, range(2, 21), range(1, 9), 2.1, dmin)["d_out"] <= a["d_out"]
    with pytest.raises(ValueError):
        spiral.choose(2.5, 0.01, range(2, 21), range(1, 9), 2.1, dmin)


def test_netlist_values():
    text = (ROOT / "circuits" / "ladder.spice").read_text() + (ROOT / "circuits" / "brivane.spice").read_text()
    got = spiral.read_inductors(text)
    assert sorted(got) == sorted(["XL1", "XL2", "XLg", "XLs", "XLL", "XLx", "XLf", "XLo"])
    assert all(v > 0.1 and v < 10 for v in got.values())           # nH
    assert spiral.read_inductors("XL1 A B ind_q8 l=0.244n $ note\n") == {"XL1": pytest.approx(0.244)}
    assert spiral.read_cmim("XC1 A B cap_cmim w=32.75u l=32.75u\n") == {"XC1": (pytest.approx(32.75), pytest.approx(32.75), 1)}


@pytest.mark.parametrize("line", ["XL1 A B ind_q8 l=abc", "XL1 A B ind_q8", "XL1 A B ind_q8 l=0.2nn",
                                  "XL1 A B ind_q8 0.2n", "XL1 A B ind_q8 l=-1n"])
def test_netlist_garbled(line):
    with pytest.raises(ValueError):
        spiral.read_inductors(line + "\n")


def test_spice_number():
    assert spiral.spice_number("1.5meg") == 1.5e6
    assert spiral.spice_number("75u") == pytest.approx(75e-6)
    for bad in ("", "1.2.3", "u", "3x"):
        with pytest.raises(ValueError):
            spiral.spice_number(bad)


# ---- layout/inductors.py with KLayout (the kit's PCells) on stand-ins ----------------------------
def box_gds(path, cell, w, h):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, w, h))
    layout.write(str(path))
    return path


def run_script(tmp_path, *extra):
    env = dict(os.environ, TMPDIR=str(tmp_path), KLAYOUT_PATH=os.environ.get("PDK_ROOT", "/opt/pdk")
               + "/ihp-sg13g2/libs.tech/klayout")
    cmd = [os.environ.get("PYTHON_EXE", sys.executable), str(ROOT / "layout" / "inductors.py"),
           "--gds", str(tmp_path / "ind.gds")] + [str(x) for x in extra]
    return subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def table(stdout):
    rows = {}
    for line in stdout.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 6 and " x " in cells[3] and cells[0] != "part":
            fx, fy = (float(v) for v in cells[3].split(" x "))
            rows[cells[0]] = (cells, fx, fy, float(cells[4]))
    return rows


def test_script_on_stand_ins(tmp_path):
    core = box_gds(tmp_path / "core.gds", "core", 100, 200)
    r = run_script(tmp_path, "--core", core, "--pad", tmp_path / "none.gds", "--md", tmp_path / "fp.md")
    assert r.returncode == 0, r.stderr
    rows = table(r.stdout)
    assert rows["core"][1:3] == (100.0, 200.0)
    assert rows["pad block RFIN"][1:3] == (85.8, 78.1) and "not there" in r.stdout
    for name in ("L1", "L2", "Lg", "Ls", "L_L", "L_x", "Lf", "Lo"):
        cells, fx, fy, area = rows[name]
        err = float(re.search(r"\(([-+]\d+\.\d+) %\)", cells[5]).group(1))
        assert abs(err) < 5
        w = float(cells[2].split(" w ")[1].split()[0])
        assert w >= 2.0
        d_out = float(cells[2].split("d_out ")[1])
        assert fx == pytest.approx(d_out + 60, abs=0.1)              # the 30 um ring each side
        assert area == pytest.approx(fx * fy, rel=1e-3)
    total = float(r.stdout.split("total_area_um2 = ")[1].split()[0])
    assert total == pytest.approx(sum(v[3] for v in rows.values() if v[0][0] != "sum"), abs=len(rows))
    assert "(generated)" in (tmp_path / "fp.md").read_text()
    # a drawn pad block replaces the assumed size
    pad = box_gds(tmp_path / "rfpad.gds", "rfpad", 70, 90)
    r = run_script(tmp_path, "--core", core, "--pad", pad)
    assert r.returncode == 0, r.stderr
    assert table(r.stdout)["pad block RFOUT"][1:3] == (70.0, 90.0)


def test_script_fails_without_core(tmp_path):
    r = run_script(tmp_path, "--core", tmp_path / "missing.gds")
    assert r.returncode != 0 and "missing" in r.stderr


def test_script_fails_on_garbled_netlist(tmp_path):
    folder = tmp_path / "circuits"
    folder.mkdir()
    ladder, count = re.subn(r"^(XLg\s.*\bl=)(\d)", r"\g<1>\2x", (ROOT / "circuits" / "ladder.spice").read_text(), flags=re.M)
    assert count == 1                     # Lg's value garbled, e.g. 0.897n -> 0x.897n
    (folder / "ladder.spice").write_text(ladder)
    (folder / "brivane.spice").write_text((ROOT / "circuits" / "brivane.spice").read_text())
    r = run_script(tmp_path, "--circuits", folder, "--core", box_gds(tmp_path / "core.gds", "core", 10, 10))
    assert r.returncode != 0 and "not a SPICE number" in r.stderr
