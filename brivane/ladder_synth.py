"""Synthesis of Brivane's input ladder (circuits/ladder.spice).

Generates the values L1, C1, L2, C2, Lg of the three-section band-pass Chebyshev T ladder and the
source inductor Ls (circuits/brivane.spice, XLs), after "An Ultrawideband CMOS Low-Noise Amplifier
for 3.1-10.6-GHz Wireless Receivers" (Bevilacqua and Niknejad), section IV and Table I, with what
Table I leaves out: the 50 fF RFIN pad as a shunt element, the VB1 decap (100 pF cmim) in series
with the L2 || C2 tank, Q = 8 inductors (circuits/ind_q8.spice: Rs 1.88 ohm/nH, Rp 689 ohm/nH) and
M1 as the kit simulates it (its gate-drain capacitance, through the cascode, is a shunt at G).

M1 enters as its two-port Y parameters between G and S (X on a 60 ohm stand-in load, bias from
circuits/bias.spice), simulated by ngspice at each corner header given; Ls is then added
analytically. The cost is a smooth minimax (12-norm) of |Gamma| over 3.1-10.6 GHz at every corner
plus the tt ripple over 2.94-11.2 GHz; numpy Nelder-Mead with random restarts, bounded values.

Usage: python3 -m brivane.ladder_synth HEADER_TT [HEADER_CORNER ...]
  each HEADER is a file with the corner's .lib/.temp/.param vdd lines (the first is tt).
Prints the values and |Gamma| per corner. Run from the repository root.
"""
import os
import subprocess
import sys
import tempfile

import numpy as np

CPAD = 50e-15      # RFIN pad and wiring (bench Cpad)
CDEC = 100e-12     # VB1 decap in the ladder (cmim)
RCMIM = 0.055      # cap_cmim series resistance (kit subcircuit)
# bounds: L1 nH, C1 fF, L2 nH, C2 fF, Lg nH, Ls nH
LO = np.array([0.5, 200, 0.5, 100, 0.3, 0.2])
HI = np.array([2.5, 1500, 3.0, 1000, 2.5, 1.0])

DECK = """* M1 two-port Y (G, S) for the ladder synthesis
.include {hdr}
.include {root}/circuits/lna_in.spice
.include {root}/circuits/bias.spice
VDD VDD 0 {{vdd}}
IREF VDD IREF 50u
Xb IREF VB1 VCAS VBP VDD 0 bias
CVB1 VB1 0 1
VGAC G VB1 dc 0 ac {ag}
Xin G S X VCAS 0 lna_in
VSAC S SG dc 0 ac {as_}
RSG SG 0 1.5
CSG SG 0 1
XRL X VDD 0 rsil w=4u l=34u b=0
.control
set num_threads=1
ac lin 141 1e9 15e9
let ig = -i(VGAC)
let is = -i(VSAC)
wrdata {out} real(ig) imag(ig) real(is) imag(is)
.endc
.end
"""


def device_y(header, work):
    """Y(f) of lna_in between G and S at the corner in `header` (2x2 per frequency)."""
    cols = {}
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(work, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\n")
        for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            fh.write(f"osdi {osdi}/{lib}.osdi\n")
    for port, (ag, as_) in (("g", (1, 0)), ("s", (0, 1))):
        out = os.path.join(work, f"y{port}.dat")
        deck = os.path.join(work, f"y{port}.sp")
        with open(deck, "w") as fh:
            fh.write(DECK.format(hdr=os.path.abspath(header), root=os.getcwd(), ag=ag, as_=as_, out=out))
        run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
        if run.returncode != 0 or not os.path.exists(out):
            raise RuntimeError(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        cols[port] = np.loadtxt(out)
    g, s = cols["g"], cols["s"]
    f = g[:, 0]
    y = np.zeros((len(f), 2, 2), complex)
    y[:, 0, 0] = g[:, 1] + 1j * g[:, 3]
    y[:, 1, 0] = g[:, 5] + 1j * g[:, 7]
    y[:, 0, 1] = s[:, 1] + 1j * s[:, 3]
    y[:, 1, 1] = s[:, 5] + 1j * s[:, 7]
    return f, y


def z_ind(f, l):
    """ind_q8: (Rs + jwL) || Rp."""
    zs = 1.88 * l / 1e-9 + 1j * 2 * np.pi * f * l
    rp = 689 * l / 1e-9
    return zs * rp / (zs + rp)


def z_cap(f, c):
    return 1 / (1j * 2 * np.pi * f * c)


def z_gate(f, y, ls):
    """Impedance into G with Ls from S to ground."""
    yl = 1 / z_ind(f, ls)
    return 1 / (y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 1, 1] + yl))


def gamma(f, y, v):
    l1, c1, l2, c2, lg, ls = v
    z = z_gate(f, y, ls) + z_ind(f, lg)
    tank = 1 / (1 / z_ind(f, l2) + 1 / z_cap(f, c2)) + z_cap(f, CDEC) + RCMIM
    z = 1 / (1 / z + 1 / tank)
    z = z + z_ind(f, l1) + z_cap(f, c1)
    z = 1 / (1 / z + 1j * 2 * np.pi * f * CPAD)
    return (z - 50) / (z + 50)


def values(u):
    q = LO + (HI - LO) / (1 + np.exp(-u))
    return q * np.array([1e-9, 1e-15, 1e-9, 1e-15, 1e-9, 1e-9])


def cost(u, corners):
    v = values(u)
    total = 0.0
    for i, (f, y) in enumerate(corners):
        g = np.abs(gamma(f, y, v))
        band = (f >= 3.1e9) & (f <= 10.6e9)
        total += np.mean(g[band] ** 12) ** (1 / 12)
        if i == 0:
            wide = (f >= 2.94e9) & (f <= 11.2e9)
            total += np.mean(g[wide] ** 12) ** (1 / 12)
    return total


def nelder_mead(fun, u, iters):
    n = len(u)
    simp = [u] + [u + 0.5 * np.eye(n)[i] for i in range(n)]
    cs = [fun(s) for s in simp]
    for _ in range(iters):
        order = np.argsort(cs)
        simp = [simp[i] for i in order]
        cs = [cs[i] for i in order]
        best, worst = simp[0], simp[-1]
        c = np.mean(simp[:-1], 0)
        r = c + (c - worst)
        cr = fun(r)
        if cr < cs[0]:
            e = c + 2 * (c - worst)
            ce = fun(e)
            simp[-1], cs[-1] = (e, ce) if ce < cr else (r, cr)
        elif cr < cs[-2]:
            simp[-1], cs[-1] = r, cr
        else:
            k = c + 0.5 * (worst - c)
            ck = fun(k)
            if ck < cs[-1]:
                simp[-1], cs[-1] = k, ck
            else:
                simp = [best] + [best + 0.5 * (s - best) for s in simp[1:]]
                cs = [cs[0]] + [fun(s) for s in simp[1:]]
    return simp[0], cs[0]


def main(headers, restarts=16, seed=2):
    with tempfile.TemporaryDirectory() as work:
        corners = [device_y(h, work) for h in headers]
    fun = lambda u: cost(u, corners)  # noqa: E731
    rng = np.random.default_rng(seed)
    best = None
    for _ in range(restarts):
        u, c = nelder_mead(fun, rng.uniform(-2, 2, 6), 2000)
        if best is None or c < best[1]:
            best = (u, c)
    u, _ = nelder_mead(fun, best[0], 3000)
    v = values(u)
    names = ["L1", "C1", "L2", "C2", "Lg", "Ls"]
    units = [1e-9, 1e-15, 1e-9, 1e-15, 1e-9, 1e-9]
    for n, x, s in zip(names, v, units):
        print(f"{n} = {x / s:.3f} {'nH' if s == 1e-9 else 'fF'}")
    for h, (f, y) in zip(headers, corners):
        g = np.abs(gamma(f, y, v))
        band = (f >= 3.1e9) & (f <= 10.6e9)
        wide = (f >= 2.94e9) & (f <= 11.2e9)
        print(f"{os.path.basename(h)}: s11_max_db = {20 * np.log10(g[band].max()):.2f}"
              f"  gamma_max_2p94_11p2 = {g[wide].max():.3f}")
    return v


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
