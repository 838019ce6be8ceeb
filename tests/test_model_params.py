import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_params  # noqa: E402
from figures import MeasureError  # noqa: E402


def write_data(path, names, rows):
    lines = [" ".join(["frequency", *names])] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_composed_blocks_multiply(tmp_path):
    # stage 1 of 1 kohm at -90 degrees, a post gain of 3 and a buffer of 0.8
    freq = np.logspace(6, 10, 20)
    rows = [[f, 0.0, -1000.0, 3.0, 0.0, 0.8, 0.0] for f in freq]
    write_data(tmp_path / "blocks.dat", ["z1_re", "z1_im", "a2_re", "a2_im", "a3_re", "a3_im"], rows)
    found, chain = model_params.compose(model_params.load_columns(tmp_path / "blocks.dat", 6))
    assert np.allclose(found, freq)
    assert np.allclose(chain, -2400j)


def test_short_or_garbled_data_fails(tmp_path):
    path = tmp_path / "noise.dat"
    write_data(path, ["density"], [[1e3, 1e-8]] * 3)
    with pytest.raises(MeasureError, match="fewer than"):
        model_params.load_columns(path, 1)
    path.write_text("frequency density\n1e3 1e-8\n2e3 nan\n")
    with pytest.raises(MeasureError, match="finite"):
        model_params.load_columns(path, 1, minimum=1)
    path.write_text("frequency density\n1e3 1e-8 5\n")
    with pytest.raises(MeasureError, match="columns"):
        model_params.load_columns(path, 1, minimum=1)
    path.write_text("frequency density\n1e3 volts\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_params.load_columns(path, 1, minimum=1)
    with pytest.raises(MeasureError, match="no data file"):
        model_params.load_columns(tmp_path / "absent.dat", 1)


def transfer(slope, vlim, offset=0.003):
    """The limit deck's five outputs for a tanh chain with an output offset."""
    def vod(current_p, current_n):
        return offset + vlim * math.tanh(slope * (current_p - current_n) / vlim)
    half = 200e-6
    return {"vod_zero": vod(half, half), "vod_up": vod(half + 1e-6, half - 1e-6),
            "vod_down": vod(half - 1e-6, half + 1e-6), "vod_high": vod(400e-6, 0), "vod_low": vod(0, 400e-6)}


def test_limiter_from_the_dc_transfer():
    vlim, slope = model_params.limiter(transfer(2500, 0.2))
    assert slope == pytest.approx(2500, rel=1e-3)
    assert vlim == pytest.approx(0.2, rel=1e-3)


def test_inverted_transfer_fails():
    values = transfer(2500, 0.2)
    values["vod_up"], values["vod_down"] = values["vod_down"], values["vod_up"]
    with pytest.raises(MeasureError, match="slope"):
        model_params.limiter(values)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        model_params.environment()


def test_missing_netlist_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError, match="no file"):
        model_params.environment()


def test_parameter_file_reading(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# comment\nz_ohm 2500\n\nf1_hz 1e9\n")
    assert model_bench.read_parameters(path) == {"z_ohm": 2500.0, "f1_hz": 1e9}
    path.write_text("z_ohm 2500 ohm\n")
    with pytest.raises(MeasureError, match="not a name and a number"):
        model_bench.read_parameters(path)
    path.write_text("z_ohm many\n")
    with pytest.raises(MeasureError, match="not a name and a number"):
        model_bench.read_parameters(path)
