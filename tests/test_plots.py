"""brivane.plots on synthetic s2p bench files (written by the bench's own writer, brivane.s2pbench.outputs):
the seven PNGs, small; a missing folder or file, a garbled JSON or Touchstone file and files that
disagree must fail (exit status 2), never a plot drawn from what could not be read."""

import json

import numpy as np
import pytest

from brivane import plots, s2pbench
from brivane.plots import PlotError

VDD_TEMP = {"tt": (1.2, 27.0), "ss_hot": (1.08, 105.0), "ss_drop": (1.08, 105.0), "ss_cold": (1.08, -40.0),
            "ff_cold": (1.32, -40.0)}
MODELS = {"tt": ["mos_tt", "res_typ", "cap_typ"], "ss_hot": ["mos_ss", "res_bcs", "cap_wcs"],
          "ss_drop": ["mos_ss", "res_wcs", "cap_wcs"], "ss_cold": ["mos_ss", "res_wcs", "cap_wcs"],
          "ff_cold": ["mos_ff", "res_wcs", "cap_bcs"]}


def synthetic(corner, shift):
    """A band-pass two-port with 120 ps of delay and a trim law, shifted by `shift` dB for the corner."""
    freq = np.linspace(0.1e9, 30e9, 300)
    shape = 1 / (1 + 1j * (freq / 6e9 - 6e9 / freq))
    s21 = 10 ** ((10 + shift) / 20) * shape * np.exp(-2j * np.pi * freq * 120e-12)
    s = {"S11": 0.2 * shape.conj() - 0.1, "S21": s21, "S12": 0.01 * s21, "S22": 0.4 * np.ones(300, complex)}
    band = (freq >= 3.1e9 - 1) & (freq <= 10.6e9 + 1)
    table = list(2 + shift + 10 * (1 - np.exp(-np.arange(16) / 5)))
    held = int(np.argmin(np.abs(np.array(table) - 10)))
    pin = [-40, -26, -23, -20, -17, -14]
    pout = [p + 10 + shift - (0.0 if p < -20 else 0.5 * (p + 20) ** 0.5 * 1.5) for p in pin]
    out = {"freq": freq, "s": s,
           "figures": {"held_code": held, "s21_6g_db": 10.0 + shift},
           "trim": {"vdd": 1.2, "temp": 27.0, "freq_hz": 6e9, "target_db": 10.0, "window_db": 0.5, "held_code": held,
                    "searched": [0, 15, held], "codes": list(range(16)), "s21_db": table},
           "noise": {"freq_hz": list(np.linspace(3.1e9, 10.6e9, 76)), "nf_db": list(np.linspace(3, 5, 76) - shift / 4)},
           "group_delay": {"freq_hz": list(freq[band]), "tau_s": [120e-12] * int(band.sum())},
           "compression": {"code": held, "freq_hz": 6e9, "pin_dbm": pin, "pout_dbm": pout, "gain_ss_db": 10 + shift,
                           "ip1db_dbm": -18.5, "lower_bound": False}}
    vdd, temp = VDD_TEMP[corner]
    return s2pbench.outputs(out, corner, vdd, temp, s2pbench.SOURCE_EXTRACTED, MODELS[corner], {"SIGNOFF_PROCESS": "x"})


@pytest.fixture
def s2p_folder(tmp_path):
    folder = tmp_path / "s2p"
    folder.mkdir()
    for k, corner in enumerate(plots.CORNERS):
        text, data = synthetic(corner, shift=[0, -2, -1, -1, 1][k])
        (folder / f"brivane_{corner}.s2p").write_text(text)
        (folder / f"brivane_{corner}.json").write_text(data)
    return folder


def doc_folder(tmp_path):
    doc = tmp_path / "doc"
    doc.mkdir(exist_ok=True)
    return doc


def test_all_plots_written_and_small(tmp_path, s2p_folder):
    doc = doc_folder(tmp_path)
    assert plots.main([str(s2p_folder), str(doc)]) == 0
    for name in plots.OUTPUTS:
        data = (doc / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n", name
        assert len(data) < 150_000, name


def test_same_models_share_a_trim_curve(s2p_folder):
    groups = plots.trim_groups(plots.load(s2p_folder))
    labels = [label for label, _, _ in groups]
    assert len(groups) == 4 and any(label.startswith("ss_drop, ss_cold ") for label in labels)


def test_missing_folder_fails(tmp_path):
    doc = doc_folder(tmp_path)
    with pytest.raises(PlotError, match="make s2p"):
        plots.load(tmp_path / "absent")
    assert plots.main([str(tmp_path / "absent"), str(doc)]) == 2
    assert not list(doc.iterdir())


@pytest.mark.parametrize("name", ["brivane_ss_cold.json", "brivane_ff_cold.s2p"])
def test_missing_file_fails(tmp_path, s2p_folder, name):
    (s2p_folder / name).unlink()
    doc = doc_folder(tmp_path)
    assert plots.main([str(s2p_folder), str(doc)]) == 2
    assert not list(doc.iterdir())


def _edit(folder, corner, change):
    path = folder / f"brivane_{corner}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


GARBLED_JSON = {
    "truncated": None,
    "nan_in_nf": lambda d: d["noise"]["nf_db"].__setitem__(3, float("nan")),
    "text_in_nf": lambda d: d["noise"]["nf_db"].__setitem__(3, "4.1"),
    "short_nf": lambda d: d["noise"]["nf_db"].pop(),
    "trim_15_codes": lambda d: (d["trim"]["codes"].pop(), d["trim"]["s21_db"].pop()),
    "no_compression": lambda d: d.pop("compression"),
    "pin_falling": lambda d: d["compression"]["pin_dbm"].reverse(),
    "schematic_source": lambda d: d.__setitem__("source", s2pbench.SOURCE_SCHEMATIC),
    "other_corner": lambda d: d.__setitem__("corner", "tt"),
    "other_held_code": lambda d: d.__setitem__("held_code", (d["held_code"] + 1) % 16),
    "bound_as_text": lambda d: d["compression"].__setitem__("lower_bound", "no"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_JSON))
def test_garbled_json_fails(tmp_path, s2p_folder, case):
    if case == "truncated":
        path = s2p_folder / "brivane_ss_hot.json"
        path.write_text(path.read_text()[:500])
    else:
        _edit(s2p_folder, "ss_hot", GARBLED_JSON[case])
    with pytest.raises(PlotError):
        plots.load(s2p_folder)
    doc = doc_folder(tmp_path)
    assert plots.main([str(s2p_folder), str(doc)]) == 2
    assert not list(doc.iterdir())


@pytest.mark.parametrize("case", ["cut", "word", "no_option"])
def test_garbled_touchstone_fails(tmp_path, s2p_folder, case):
    path = s2p_folder / "brivane_tt.s2p"
    lines = path.read_text().splitlines()
    if case == "cut":
        lines[-1] = " ".join(lines[-1].split()[:5])
    elif case == "word":
        lines[-3] = lines[-3].replace(" ", " x ", 1)
    else:
        lines = [line for line in lines if not line.startswith("#")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError):
        plots.load(s2p_folder)
    assert plots.main([str(s2p_folder), str(doc_folder(tmp_path))]) == 2
