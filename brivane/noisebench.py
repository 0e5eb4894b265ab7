"""Noise contributors of Brivane by block, from one .noise run (design review R10).

Run as `python3 -m brivane.noisebench` by `signoff sim` (command bench, like rf) at a corner: the
code that the rf bench holds (the same trim search at 1.2 V, 27 C first: design review V6), then at
the corner's VDD and temperature the rf bench's noise fixture (EMF with a noiseless 50 ohm whose
290 K noise is added in the measurement, RFOUT into a noiseless 50 ohm), .noise from 6 to 10.6 GHz
with ngspice's per-device output noise. Each device's output noise power is put in one group and
printed as its share of all the devices' noise, which is F - 1 in proportion:
    nshare_<group>_6g_pct, nshare_<group>_10g6_pct, and nf_6g_db, nf_10g6_db.
Groups (GROUPS): m1, m2; the output stage split as design review Y5 asks: m3 (M3), dac (the trim DAC,
its switches and reference), rf_lf (the RF feedback: Rf, C_f and Lf), rb_xmu (the DC feedback R_B and
the bias source XMU); load (R_L and L_L), interstage (L_x), input (ladder and Ls), bias, and other
(whatever matches none: the code pins' resistors, and the 55 mOhm series resistance of the kit's cmim in
C_c1 and C_c2). The groups read the schematic's instance paths: run with --schematic (the extracted
core's devices are renumbered, and would all read as other).
The ten largest single devices are listed as text. A failed run exits non-zero (status 2).
"""

import os
import sys
from pathlib import Path

import numpy as np

from brivane import measure, trim
from brivane.measure import MeasureError
from brivane.ngsession import NgspiceError, Session
from brivane.rfbench import R_OFF, R_ON, TARGET_DB, Bench, BenchError, TOPS, _environment, build_deck
from brivane.trim import TrimError

GROUPS = (  # (group, substrings of the device path); first match wins
    ("m1", (".xin.xm1.",)),
    ("m2", (".xin.xm2.",)),
    ("m3", (".xout.xm3.",)),
    ("dac", (".xdac.",)),
    ("rf_lf", (".xout.xrf.", ".xout.xcf.", ".xlf.")),
    ("rb_xmu", (".xout.xrb.", ".xout.xmu.")),
    ("load", (".xload.", ".xll.")),
    ("interstage", (".xlx.",)),
    ("input", (".xlad.", ".xls.")),
    ("bias", (".xbias.",)),
)
COMPONENT_ENDINGS = ("_igig", "_idid", "_rgate", "_flicker", "_ididedge", "_rwell", "_rjund", "_rjuns", "_rbulk",
                     "_rdrain", "_rsource", "_ibd", "_ibs", "_igd", "_igs", "_thermal", "_shot", "_1overf")
POINTS = 47  # 6.0 to 10.6 GHz in 0.1 GHz steps
SWEEP = f"noise v(rfout) vns lin {POINTS} 6e9 10.6e9 1"


def device_totals(names):
    """The per-device total output noise vectors among a noise plot's names (components left out)."""
    out = []
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if " " in device or device.endswith(COMPONENT_ENDINGS):
            continue
        out.append(device)
    if not out:
        raise MeasureError("no per-device noise vectors in the noise plot")
    return out


def group_of(device):
    path = "." + device.lower()
    for group, keys in GROUPS:
        if any(key in path for key in keys):
            return group
    return "other"


def shares(powers):
    """{group: share in %} of the summed device noise powers. powers: {device: power array}; each
    array's points are shared out separately. Negative or non-finite powers fail."""
    if not powers:
        raise MeasureError("no device noise powers")
    total = None
    grouped = {}
    for device, power in powers.items():
        power = np.asarray(power, float)
        if not np.all(np.isfinite(power)) or np.any(power < 0):
            raise MeasureError(f"{device}: noise power not finite or negative")
        total = power if total is None else total + power
        group = group_of(device)
        grouped[group] = grouped.get(group, 0) + power
    if np.any(total <= 0):
        raise MeasureError("summed device noise is zero")
    return {group: 100 * value / total for group, value in grouped.items()}


def main():
    try:
        header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
        for path in (header, netlist, *map(Path, TOPS)):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "noise.sp"
        deck.write_text(build_deck(header, netlist))
        with Session(folder / "noise.log") as session:
            session.load_file(deck)
            bench = Bench(session)
            code = trim.search(lambda c: bench.s21_6g(c), TARGET_DB, 4).code
            bench.point(temp, code=code, vdd=vdd, r_sp=R_OFF, r_nz=R_ON)
            made = session.run(SWEEP)
            plot = session.pick(made, "onoise_spectrum")
            freq = session.vector("frequency", plot, POINTS).real
            inoise = session.vector("inoise_spectrum", plot, POINTS).real
            powers = {device: session.vector(f"onoise_{device}", plot, POINTS).real ** 2
                      for device in device_totals(session.vectors(plot))}
        nf = measure.nf_db(inoise, source_in_inoise=False)
        share = shares(powers)
    except (NgspiceError, MeasureError, TrimError, BenchError, OSError, ValueError) as error:
        print(f"noise bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    ends = (0, POINTS - 1)
    total = sum(powers.values())
    print(f"held_code = {code}")
    print(f"noise contributors at the held code {code}, {vdd:g} V, {temp:g} C (share of the devices' output noise, 6 / 10.6 GHz):")
    for device in sorted(powers, key=lambda d: -powers[d][0])[:10]:
        print(f"  {device}: {100 * powers[device][0] / total[0]:.1f} % / {100 * powers[device][-1] / total[-1]:.1f} %")
    print(f"nf_6g_db = {nf[ends[0]]:.4f}")
    print(f"nf_10g6_db = {nf[ends[1]]:.4f}")
    for group, _ in GROUPS + (("other", ()),):
        values = share.get(group, np.zeros(POINTS))
        print(f"nshare_{group}_6g_pct = {values[0]:.3f}")
        print(f"nshare_{group}_10g6_pct = {values[-1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
