"""Synthesis of Brivane's input ladder (circuits/ladder.spice), centred for noise.

Generates the values L1, C1, L2, C2, Lg of the three-section band-pass Chebyshev T ladder after "An
Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers" (Bevilacqua and
Niknejad), section IV and Table I, with what Table I leaves out: the 50 fF RFIN pad as a shunt
element (or, with --pad, the drawn pad block's own admittance from its extracted netlist, simulated at
each corner), the VB1 decap (CDEC, --cdec) in series with the L2 || C2 tank and Q = 8 inductors
(circuits/ind_q8.spice: Rs 1.88 ohm/nH, Rp 689 ohm/nH).

The amplifier behind the ladder is simulated whole, not as M1 alone: circuits/brivane.spice with its
ladder taken out (Ls at the value given, core, L_L, L_x, Lf) as a two-port
from M1's gate G to RFOUT, at code 8, at each corner of signoff/brivane.limits.toml (or those named).
ngspice's `sp ... 1` gives its S11 at G (so its input impedance, with the Miller load of M1's Cgd
through the cascode and the real back end) and its noise parameters (NFmin, SOpt, Rn). The ladder
is then a passive lossy two-port at the corner's temperature in front of it, so that

    F = 1 + (T/T0)(1/Ga - 1) + (F_amp(Ys) - 1)/Ga,   F_amp = Fmin + (Rn/Gs)|Ys - Yopt|^2

with Ga the ladder's available gain from 50 ohm and Ys the admittance it presents at G. The cost is
the band-mean NF in dB (3.1-10.6 GHz, the rf bench's 76 points) at the hot corners (.temp >= 100 C;
weight 0.1 elsewhere) plus a penalty where the maximum of |Gamma| over 3.1-10.6 GHz
at any corner passes GAMMA_MAX (-10.5 dB, a margin on the -10 dB design target), or the tt ripple over
2.94-11.2 GHz passes 0.25 (design review R8). numpy Nelder-Mead with random restarts, bounded values.
A ladder centred on |Gamma| alone sits nearer the power match and gives 0.3 to 0.4 dB of NF away.

Usage (from the repository root):  python3 -m brivane.ladder_synth --ls 0.45 [--extracted | --both | --core FILE] [CORNER ...]
--core build/extracted/core.spice centres the ladder and Ls on the extracted core itself (after
`make layout` and `signoff extract signoff/core.toml core`): design review W4.
--extracted adds the drawn M1 and M2's wiring capacitance (EXTRACTED_M1M2) to the synthesis's copy
of lna_in, so that the ladder and Ls are centred on the drawn input devices (architecture,
"Extraction"); --both centres on the schematic and the drawn devices together (corners "+drawn").
Prints the values, then per corner the predicted S11 maximum and band-mean NF (schematic). Ls is an
input, not a variable: the two-port's noise parameters are simulated with it in place.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

CPAD = 50e-15      # RFIN pad and wiring (bench Cpad)
# The kit's 2 kV ESD pair at RFIN (sg13g2_esd.lib, circuits/brivane.spice), in the pad element as two
# series R-C branches: diodevdd_2kv (cj0 0.8716 fF, m 0.3294, vj 0.6621 V, rs 289.6 ohm, area 35),
# reverse-biased by VDD since RFIN sits at 0 V DC; diodevss_2kv (cj0 0.942 fF, m 0.3012, vj 0.6684 V,
# rs 200 ohm, area 35) at zero bias. ngspice scales cj0 by the area and divides rs by it.
ESD_AREA = 35.0
ESD = ((0.8716e-15, 0.3294, 0.6621, 289.6, True), (0.942e-15, 0.3012, 0.6684, 200.0, False))
CDEC = 8.45e-12    # VB1 decap in the ladder (one 75 um cmim, circuits/ladder.spice XCD); --cdec sets it
RCMIM = 0.055      # cap_cmim series resistance (kit subcircuit)
GAMMA_MAX = 10 ** (-10.5 / 20)
RIPPLE_TT = 0.25
T0 = 290.0
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}   # cap_cmim area capacitance (cornerCAP.lib)
# bounds: L1 nH, C1 fF, L2 nH, C2 fF, Lg nH
LO = np.array([0.1, 200, 0.5, 100, 0.2])
HI = np.array([2.5, 3000, 3.0, 1500, 2.5])
UNITS = np.array([1e-9, 1e-15, 1e-9, 1e-15, 1e-9])
NAMES = ("L1", "C1", "L2", "C2", "Lg")
F_LO, F_HI, F_POINTS = 2.9e9, 11.3e9, 85          # 0.1 GHz steps: 3.1 and 10.6 GHz are points
MODELS = "/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Wiring capacitance of the drawn M1 and M2 (Magic, capacitance only, per node pair, fF), from the
# first extraction of lna_in alone (layout/core.py --cell lna_in, 18 rfnmos cells of 18 um and 14 of
# 10 um, tt). With --extracted they are added to lna_in's copy in the synthesis (its Cw* estimates
# removed), so that the ladder and Ls are centred on the drawn input devices. The extracted
# finger-by-finger devices carry less intrinsic gate capacitance than the rfmode=1 instances: the
# extraction reads Cgg 564 fF against 473 fF (+19 %), where these wires alone add 144 fF, so a
# G-S term of -53 fF stands for the difference (the intrinsic Cgs returns through S).
EXTRACTED_M1M2 = (("G", "S", 57 - 53), ("G", "VSS", 69), ("G", "D1", 18), ("S", "D1", 118), ("S", "VSS", 9),
                  ("X", "D1", 50), ("X", "VCAS", 29), ("X", "VSS", 5))

FIXTURE = """
* ---- two-port fixture: M1's gate G (port 1, DC-blocked, biased from VB1) to RFOUT (port 2) ----
.param code=8
Xamp G RFOUT IREF VDD 0 amp
Vdd VDD 0 {{vdd}}
Iref VDD IREF 50u
Vp1 P1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 P1 G 1
Vp2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
{cpad_out}.control
set num_threads=1
sp lin {n} {flo} {fhi} 1
wrdata {out} S_1_1 NFmin SOpt Rn S_2_1 S_1_2 S_2_2
.endc
.end
"""


def corners(names=None, limits="signoff/brivane.limits.toml"):
    """[(name, header text, temperature)] from the limits file's corners."""
    with open(limits, "rb") as fh:
        table = tomllib.load(fh)
    root = os.environ.get("PDK_ROOT", "/opt/pdk") + MODELS
    out = []
    for c in table["corner"]:
        if names and c["name"] not in names:
            continue
        proc = c["process"]
        libs = [("cornerMOSlv", f"mos_{proc}"), ("cornerMOShv", f"mos_{proc}"),
                ("cornerRES", f"res_{c.get('res', 'typ')}"), ("cornerCAP", f"cap_{c.get('cap', 'typ')}"),
                ("cornerHBT", f"hbt_{c.get('hbt', 'typ')}"), ("cornerDIO", f"dio_{proc}")]
        text = "".join(f".lib {root}/{lib}.lib {sect}\n" for lib, sect in libs)
        text += f".include {root}/sg13g2_bondpad.lib\n.include {root}/sg13g2_esd.lib\n"
        text += ".option method=gear reltol=1e-4\n"
        text += f".temp {c['temp']}\n.param vdd={c['vdd']}\n"
        out.append((c["name"], text, float(c["temp"]), CAP_CORNER[c.get("cap", "typ")]))
    if names and len(out) != len(names):
        raise SystemExit(f"unknown corner among {names}")
    return out


def amp_subckt(ls_nh, top="circuits/brivane.spice"):
    """circuits/brivane.spice without its ladder, as subcircuit `amp` (G RFOUT IREF VDD VSS), Ls set."""
    text = open(top).read()
    body = re.search(r"^\.subckt brivane .*?^\.ends", text, re.S | re.M)
    if not body:
        raise RuntimeError(f"{top}: no brivane subcircuit")
    lines = body.group(0).splitlines()[1:-1]
    kept, seen = [], {"lad": False, "ls": False}
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        words = line.split("$")[0].split()
        if len(words) == 5 and words[4].startswith("diodev") and words[2] == "RFIN":
            continue        # the ESD pair at RFIN: in the ladder's pad element (pad_admittance)
        if len(words) == 5 and words[4].lower() == "rfpad" and words[1] == "RFIN":
            continue        # the drawn RFIN pad block: the ladder's pad element (--pad)
        if word == "xlad":
            seen["lad"] = True
            # the ladder's VB1 decap stays, as the DC feed of the gate
            kept += ["Lfeed VB1 G 1", "Cdec VB1 VSS 1"]
            continue
        if word == "xls":
            seen["ls"] = True
            line = re.sub(r"\bl=\S+", f"l={ls_nh}n", line.split("$")[0])
        kept.append(line)
    if not all(seen.values()):
        raise RuntimeError(f"{top}: Xlad or XLs not found")
    # code pins at code 8 (D3 = MSB high), as in the rf and noise benches
    pins = ["Rd3 D3 VDD 1k", "Rd2 D2 VSS 1k", "Rd1 D1 VSS 1k", "Rd0 D0 VSS 1k"]
    if re.search(r"^\.subckt brivane .*\bEN\b", text, re.M):
        pins.append("Ren EN VDD 1k")      # the macro on (pin EN high)
    return "\n".join([".subckt amp G RFOUT IREF VDD VSS"] + pins + [k.replace("RFIN", "NC_RFIN") for k in kept]
                     + [".ends amp"])


def circuits_copy(work, extracted):
    """The circuits folder copied into work; with extracted, lna_in carries the drawn wiring C."""
    folder = os.path.join(work, "circuits")
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir("circuits"):
        if name.endswith(".spice"):
            text = open(os.path.join("circuits", name)).read()
            if extracted and name == "lna_in.spice":
                lines = [ln for ln in text.splitlines() if not ln.split() or not ln.split()[0].lower().startswith("cw")]
                text = "\n".join(lines)
                adds = "".join(f"Cx{i} {a} {b} {c}f\n" for i, (a, b, c) in enumerate(extracted))
                text = text.replace(".ends lna_in", adds + ".ends lna_in")
            with open(os.path.join(folder, name), "w") as fh:
                fh.write(text)
    return folder


def run_deck(deck, path, out, cwd):
    """Write `deck` to `path`, run ngspice on it in `cwd` and load the data file `out` it writes; an
    exit status, an Error line, a failed gmin or source stepping or no data file raises."""
    with open(path, "w") as fh:
        fh.write(deck)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=cwd)
    if run.returncode != 0 or not os.path.exists(out) or re.search(
            r"^\s*Error|gmin stepping failed|source stepping failed", run.stdout + run.stderr, re.M):
        raise RuntimeError(f"ngspice failed on {path}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return np.loadtxt(out)


def pad_block_admittance(header, pad, work):
    """(f, Y) of the drawn pad block (subcircuit rfpad PAD VDD VSS in the netlist `pad`) at one corner:
    PAD driven by a 1 V AC source, VDD at the corner's supply, over the synthesis's frequencies."""
    out = os.path.join(work, "pad.dat")
    if os.path.exists(out):
        os.remove(out)
    deck = "* the pad block's admittance at PAD\n" + header + f".include {os.path.abspath(pad)}\n"
    deck += ("Vp PAD 0 dc 0 ac 1\nXpad PAD VDD 0 rfpad\nVdd VDD 0 {vdd}\n.control\nset num_threads=1\n"
             f"ac lin {F_POINTS} {F_LO} {F_HI}\nlet y = -i(Vp)\nwrdata {out} y\n.endc\n.end\n")
    d = run_deck(deck, os.path.join(work, "pad.sp"), out, work)
    if d.ndim != 2 or d.shape[0] != F_POINTS:
        raise RuntimeError(f"{out}: not {F_POINTS} points")
    y = d[:, 1] + 1j * d[:, 2]
    if not np.all(np.isfinite(y)) or np.any(y.imag <= 0):
        raise RuntimeError(f"{out}: the pad's admittance is not capacitive: {y[:3]}")
    return d[:, 0], y


def amp_noise(header, ls_nh, work, extracted=(), core=None, top="circuits/brivane.spice", pad=None):
    """(f, S11 at G, NFmin dB, SOpt, Rn ohm) of the amplifier behind the ladder at one corner; core
    names a netlist of the core to use in place of circuits/core.spice (the extracted one); pad the
    pad block's netlist, when the top level draws its RF pins with it."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/osdi"
    with open(os.path.join(work, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\n")
        fh.write("".join(f"osdi {pdk}/{lib}.osdi\n" for lib in OSDI))
    out = os.path.join(work, "amp.dat")
    if os.path.exists(out):
        os.remove(out)
    folder = circuits_copy(work, extracted)
    deck = "* amplifier behind the ladder: two-port noise parameters\n" + header
    deck += f".include {folder}/ind_q8.spice\n.include {os.path.abspath(core) if core else folder + '/core.spice'}\n"
    if pad:
        deck += f".include {os.path.abspath(pad)}\n"
    elif re.search(r"^X\S*\s.*\brfpad\b", open(top).read(), re.M | re.I):
        raise RuntimeError(f"{top} draws its RF pins with the pad block: give its netlist (--pad)")
    cpad_out = "" if pad else "Cpad_out RFOUT 0 50f\n"      # the estimate where the top has no pad block
    deck += amp_subckt(ls_nh, top) + FIXTURE.format(n=F_POINTS, flo=F_LO, fhi=F_HI, out=out, cpad_out=cpad_out)
    d = run_deck(deck, os.path.join(work, "amp.sp"), out, folder)
    if d.shape[0] != F_POINTS:
        raise RuntimeError(f"{out}: {d.shape[0]} points, expected {F_POINTS}")
    # wrdata columns: f, re/im S11, f, NFmin (re, im), f, SOpt (re, im), f, Rn (re, im), then f and
    # re/im of S21, S12, S22
    f = d[:, 0]
    s11 = d[:, 1] + 1j * d[:, 2]
    nfmin = d[:, 4]
    sopt = d[:, 7] + 1j * d[:, 8]
    rn = d[:, 10]
    s21, s12, s22 = (d[:, k] + 1j * d[:, k + 1] for k in (13, 16, 19))
    return f, s11, nfmin, sopt, rn, s21, s12, s22


def z_ind(f, l):
    """ind_q8: (Rs + jwL) || Rp."""
    zs = 1.88 * l / 1e-9 + 1j * 2 * np.pi * f * l
    rp = 689 * l / 1e-9
    return zs * rp / (zs + rp)


def z_cap(f, c):
    return 1 / (1j * 2 * np.pi * f * c)


def pad_admittance(f, vdd=None):
    """Admittance of the RFIN pad element. vdd None: CPAD alone; a number: CPAD and the ESD pair at
    that supply (the pad estimated); an array over f: the drawn pad block's own admittance (--pad,
    pad_block_admittance), returned as it is."""
    if isinstance(vdd, np.ndarray):
        if vdd.shape != np.shape(f):
            raise ValueError(f"pad admittance has {vdd.shape} points for {np.shape(f)} frequencies")
        return vdd
    y = 1j * 2 * np.pi * f * CPAD
    if vdd is not None:
        for cj0, m, vj, rs, to_vdd in ESD:
            c = ESD_AREA * cj0 / (1 + (vdd if to_vdd else 0.0) / vj) ** m
            y = y + 1 / (rs / ESD_AREA + z_cap(f, c))
    return y


def abcd_ladder(f, v, cap=1.0, vdd=None):
    """ABCD of the ladder from RFIN (pad included; the ESD pair too with vdd) to G, per frequency
    (n, 2, 2); cap scales the cmims."""
    l1, c1, l2, c2, lg = v
    c1, c2 = c1 * cap, c2 * cap
    one, zero = np.ones_like(f, complex), np.zeros_like(f, complex)

    def series(z):
        return np.moveaxis(np.array([[one, z], [zero, one]]), -1, 0)

    def shunt(y):
        return np.moveaxis(np.array([[one, zero], [y, one]]), -1, 0)

    tank = 1 / (1 / z_ind(f, l2) + 1 / z_cap(f, c2)) + z_cap(f, CDEC * cap) + RCMIM
    m = shunt(pad_admittance(f, vdd))
    for step in (series(z_ind(f, l1) + z_cap(f, c1)), shunt(1 / tank), series(z_ind(f, lg))):
        m = m @ step
    return m


def response(f, amp, v, temp, cap=1.0, rs=50.0, vdd=None):
    """(|Gamma| at RFIN, NF in dB) of the ladder in front of the amplifier at one corner.

    ngspice's `sp` noise takes its source at the circuit's temperature (a 6.02 dB pad reads 6.00 dB
    at 27 and at 105 C), so Fmin - 1 and Rn are scaled by T/290 K to the IEEE reference.
    """
    s11, nfmin, sopt, rn = amp[:4]
    tk = temp + 273.15
    zin = 50 * (1 + s11) / (1 - s11)
    m = abcd_ladder(f, v, cap, vdd)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    z1 = (a * zin + b) / (c * zin + d)
    gamma = (z1 - rs) / (z1 + rs)
    zout = (d * rs + b) / (a + c * rs)
    ga = rs * np.abs(1 / (a + c * rs)) ** 2 / zout.real
    ys = 1 / zout
    yopt = (1 - sopt) / (1 + sopt) / 50
    famp = 1 + (10 ** (nfmin / 10) - 1) * tk / T0 + rn * tk / T0 / ys.real * np.abs(ys - yopt) ** 2
    f_tot = 1 + tk / T0 * (1 / ga - 1) + (famp - 1) / ga
    return np.abs(gamma), 10 * np.log10(f_tot)


def gain_db(f, amp, v, cap=1.0, vdd=None, rs=50.0):
    """Transducer gain in dB from a 50 ohm source through the ladder and the amplifier into 50 ohm:
    the ladder's available gain Ga times the amplifier's transducer gain from the ladder's output
    impedance Zs, |S21|^2 (1 - |Gs|^2) / |1 - S11 Gs|^2 (its port 2 is the 50 ohm load)."""
    s11, s21 = amp[0], amp[4]
    m = abcd_ladder(f, v, cap, vdd)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    zout = (d * rs + b) / (a + c * rs)
    ga = rs * np.abs(1 / (a + c * rs)) ** 2 / zout.real
    gs = (zout - 50) / (zout + 50)
    gt = np.abs(s21) ** 2 * (1 - np.abs(gs) ** 2) / np.abs(1 - s11 * gs) ** 2
    return 10 * np.log10(ga * gt)


def droop_db(f, g):
    """The gain's least value over 3.1-10.6 GHz less its value at 6 GHz (the trim sets 6 GHz)."""
    band = (f >= 3.1e9 - 1) & (f <= 10.6e9 + 1)
    return g[band].min() - np.interp(6e9, f, g)


def gate_rc(f, s11):
    """(R, L, Ct) of the gate as a series R-L-C, fitted over 3.1-10.6 GHz to the impedance that the
    amplifier presents at G (R the band mean of Re Zin; w Im Zin = w^2 L - 1/Ct by least squares)."""
    band = (f >= 3.1e9 - 1) & (f <= 10.6e9 + 1)
    z = 50 * (1 + s11[band]) / (1 - s11[band])
    w = 2 * np.pi * f[band]
    slope, icept = np.polyfit(w ** 2, w * z.imag, 1)
    if icept >= 0:
        raise RuntimeError("the gate's reactance is not capacitive at the band bottom: no series Ct")
    return float(np.mean(z.real)), float(slope), float(-1 / icept)


BF_TAU = (1 / 3.1e9 - 1 / 10.6e9) / (2 * np.pi)     # the band's integral of dw / w^2: 36.3 ps


def bode_fano_gamma(r, ct):
    """Bode-Fano: a lossless match to a series R-C load reaches at best a flat |Gamma| of
    exp(-pi R Ct / tau) over 3.1-10.6 GHz, tau the integral of dw / w^2 over the band."""
    return float(np.exp(-np.pi * r * ct / BF_TAU))


def values(u):
    return (LO + (HI - LO) / (1 + np.exp(-u))) * UNITS


def smooth_max(x):
    return np.mean(x ** 12) ** (1 / 12)


DROOP_MIN = None      # dB: the least allowed droop_db at the hot corners (--droop-min), or None
DROOP_WEIGHT = 0.0    # NF dB per dB of droop at the hot corners (--droop-weight)
RIPPLE_RULE = True    # the plan's tt rule |Gamma| <= 0.25 over 2.94-11.2 GHz (--no-ripple: a guide only)


def cost(u, data):
    v = values(u)
    total = 0.0
    for name, temp, cap, f, amp, vdd in data:
        g, nf = response(f, amp, v, temp, cap, vdd=vdd)
        band = (f >= 3.1e9 - 1) & (f <= 10.6e9 + 1)
        total += (1.0 if temp >= 100 else 0.1) * np.mean(nf[band])
        total += 400 * max(0.0, g[band].max() - GAMMA_MAX)
        if temp >= 100 and (DROOP_MIN is not None or DROOP_WEIGHT):
            droop = droop_db(f, gain_db(f, amp, v, cap, vdd))
            total -= DROOP_WEIGHT * droop
            if DROOP_MIN is not None:
                total += 40 * max(0.0, DROOP_MIN - droop)
        if RIPPLE_RULE and name.split("+")[0] == "tt":
            wide = (f >= 2.94e9) & (f <= 11.2e9)
            total += 400 * max(0.0, g[wide].max() - RIPPLE_TT)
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


def report(data, v):
    for n, x, s in zip(NAMES, v, UNITS):
        print(f"{n} = {x / s:.3f} {'nH' if s == 1e-9 else 'fF'}")
    for name, temp, cap, f, amp, vdd in data:
        g, nf = response(f, amp, v, temp, cap, vdd=vdd)
        band = (f >= 3.1e9 - 1) & (f <= 10.6e9 + 1)
        wide = (f >= 2.94e9) & (f <= 11.2e9)
        nfmin = np.mean(amp[1][band])
        gain = gain_db(f, amp, v, cap, vdd)
        r, _, ct = gate_rc(f, amp[0])
        print(f"{name}: s11_max_db = {20 * np.log10(g[band].max()):.2f}  gamma_max_2p94_11p2 = {g[wide].max():.3f}"
              f"  nf_mean_db = {np.mean(nf[band]):.3f}  (amplifier NFmin at G, mean {nfmin:.3f} dB)"
              f"  droop_db = {droop_db(f, gain):.2f} (code 8)  gate R = {r:.1f} ohm, Ct = {ct * 1e15:.0f} fF,"
              f" Bode-Fano |Gamma| >= {bode_fano_gamma(r, ct):.3f} ({20 * np.log10(bode_fano_gamma(r, ct)):.2f} dB)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ls", type=float, required=True, help="Ls in nH (circuits/brivane.spice, XLs)")
    ap.add_argument("--restarts", type=int, default=12)
    ap.add_argument("--seed", type=int, default=2)
    ap.add_argument("--start", type=str, default="", help="L1,C1,L2,C2,Lg (nH, fF) to start from")
    ap.add_argument("--s11-max", type=float, default=-10.5, help="S11 limit of the synthesis, dB (every corner)")
    ap.add_argument("--eval", action="store_true", help="only report the --start values")
    ap.add_argument("--extracted", action="store_true", help="add the drawn M1/M2 wiring C (EXTRACTED_M1M2)")
    ap.add_argument("--both", action="store_true", help="centre on the schematic and the drawn M1/M2 together")
    ap.add_argument("--core", type=str, default="", help="the core's netlist to centre on (build/extracted/core_cells.spice)")
    ap.add_argument("--droop-min", type=float, default=None, help="least gain droop over the band against 6 GHz at the hot corners, dB")
    ap.add_argument("--droop-weight", type=float, default=0.0, help="NF dB traded per dB of droop at the hot corners")
    ap.add_argument("--no-ripple", action="store_true", help="the tt ripple rule as a guide, not a bound")
    ap.add_argument("--top", type=str, default="circuits/brivane.spice", help="the top level whose amplifier is used")
    ap.add_argument("--pad", type=str, default="", help="the drawn pad block's netlist (build/extracted/rfpad_cells.spice)")
    ap.add_argument("--cdec", type=float, default=None, help="the VB1 decap in pF (default: CDEC)")
    ap.add_argument("corner", nargs="*")
    args = ap.parse_args(argv)
    global GAMMA_MAX, DROOP_MIN, DROOP_WEIGHT, RIPPLE_RULE, CDEC
    if args.cdec is not None:
        CDEC = args.cdec * 1e-12
    GAMMA_MAX = 10 ** (args.s11_max / 20)
    DROOP_MIN, DROOP_WEIGHT, RIPPLE_RULE = args.droop_min, args.droop_weight, not args.no_ripple
    data = []
    with tempfile.TemporaryDirectory() as work:
        forms = [((), ""), (EXTRACTED_M1M2, "+drawn")] if args.both else \
            [(EXTRACTED_M1M2, "+drawn")] if args.extracted else [((), "")]
        for parasitics, tag in forms:
            for name, header, temp, cap in corners(args.corner or None):
                f, *amp = amp_noise(header, args.ls, work, parasitics, args.core or None, args.top,
                                    args.pad or None)
                vdd = float(re.search(r"\.param vdd=(\S+)", header).group(1))
                if args.pad:
                    fp, vdd = pad_block_admittance(header, args.pad, work)
                    if not np.allclose(fp, f):
                        raise RuntimeError("the pad's and the amplifier's frequencies differ")
                data.append((name + tag, temp, cap, f, amp, vdd))
    if data[0][0].split("+")[0] != "tt":
        raise SystemExit("the first corner must be tt (its ripple is constrained)")
    fun = lambda u: cost(u, data)  # noqa: E731
    rng = np.random.default_rng(args.seed)
    starts = [rng.uniform(-2, 2, 5) for _ in range(args.restarts)]
    if args.start:
        q = np.array([float(x) for x in args.start.split(",")])
        p = np.clip((q - LO) / (HI - LO), 1e-6, 1 - 1e-6)
        starts.insert(0, np.log(p / (1 - p)))
    if args.eval:
        v = (LO + (HI - LO) * p) * UNITS
        print(f"ladder as given, Ls = {args.ls} nH{', drawn M1/M2 wiring' if args.extracted else ''}")
        report(data, v)
        return v
    best = None
    for u0 in starts:
        u, c = nelder_mead(fun, u0, 1500)
        if best is None or c < best[1]:
            best = (u, c)
    u, c = nelder_mead(fun, best[0], 3000)
    v = values(u)
    print(f"ladder synthesis, Ls = {args.ls} nH{', drawn M1/M2 wiring' if args.extracted else ''}, cost {c:.4f}")
    report(data, v)
    return v


if __name__ == "__main__":
    sys.exit(0 if main() is not None else 1)
