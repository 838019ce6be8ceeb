import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import eye  # noqa: E402
import figures  # noqa: E402
import prbs  # noqa: E402

UI = prbs.UI_PS * 1e-12
FIRST = prbs.START_NS * 1e-9 + prbs.LEAD_BITS * UI
BITS = prbs.prbs7(127)
CASES = ROOT / "tests" / "cases"


def waveform(amplitude=0.05, delay=200e-12, rise=100e-12, fall=None, levels=None, step=5e-12):
    """Differential NRZ of the bench's whole stimulus, with straight edges centred on the bit boundaries."""
    fall = rise if fall is None else fall
    bits = prbs.stimulus_bits()
    t = np.arange(0, prbs.START_NS * 1e-9 + (len(bits) + 4) * UI, step)
    v = np.zeros_like(t)
    level = {0: -amplitude, 1: amplitude}
    for index, bit in enumerate(bits):
        start = prbs.START_NS * 1e-9 + index * UI + delay
        v[(t >= start) & (t < start + UI)] = level[bit] if levels is None else levels[index]
    # straight edges from a moving average with separate rise and fall lengths
    out = v.copy()
    for index in range(1, len(v)):
        span = rise if v[index] > out[index - 1] else fall
        limit = 2 * amplitude * step / span
        out[index] = out[index - 1] + np.clip(v[index] - out[index - 1], -limit, limit)
    return t, out


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert max(len(run) for run in "".join(map(str, bits[:127])).split("0")) == 7


def test_clean_eye_is_fully_open():
    t, v = waveform()
    result = eye.eye(t, v, BITS, FIRST, UI, swing=0.1)
    assert result["vertical_pct"] == pytest.approx(100, abs=0.5)
    assert result["width_ui"] > 0.95
    assert result["bit_errors"] == 0


def test_half_amplitude_reads_half():
    t, v = waveform(amplitude=0.025)
    assert eye.eye(t, v, BITS, FIRST, UI, swing=0.1)["vertical_pct"] == pytest.approx(50, abs=0.5)


def test_inverted_output_is_closed():
    t, v = waveform()
    result = eye.eye(t, -v, BITS, FIRST, UI, swing=0.1)
    assert result["vertical_pct"] < -90
    assert result["width_ui"] == 0
    # the least bad alignment is a bit off, which still gets about half the bits wrong
    assert result["bit_errors"] > 50


@pytest.mark.parametrize("rise, fall", [(400e-12, 100e-12), (100e-12, 400e-12)])
def test_slow_edge_narrows_eye_either_way(rise, fall):
    t, v = waveform(rise=rise, fall=fall)
    result = eye.eye(t, v, BITS, FIRST, UI, swing=0.1)
    # a 400 ps edge crosses zero 150 ps late, so the eye loses 150 ps of 800 ps
    assert result["width_ui"] == pytest.approx(1 - 150 / 800, abs=0.03)
    assert result["bit_errors"] == 0


@pytest.mark.parametrize("weak", [20, 100])
def test_weakest_one_sets_vertical_wherever_it_falls(weak):
    bits = prbs.stimulus_bits()
    levels = [0.05 if bit else -0.05 for bit in bits]
    target = [index for index, bit in enumerate(bits) if bit and prbs.LEAD_BITS <= index < prbs.LEAD_BITS + 127]
    levels[target[0] if weak == 20 else target[-1]] = 0.02
    t, v = waveform(levels=levels, rise=1e-12)
    assert eye.eye(t, v, BITS, FIRST, UI, swing=0.1)["vertical_pct"] == pytest.approx(70, abs=0.5)


@pytest.mark.parametrize("order", ["early", "late"])
def test_highest_zero_sets_vertical_wherever_it_falls(order):
    bits = prbs.stimulus_bits()
    levels = [0.05 if bit else -0.05 for bit in bits]
    target = [index for index, bit in enumerate(bits) if not bit and prbs.LEAD_BITS <= index < prbs.LEAD_BITS + 127]
    levels[target[0] if order == "early" else target[-1]] = 0.01
    t, v = waveform(levels=levels, rise=1e-12)
    result = eye.eye(t, v, BITS, FIRST, UI, swing=0.1)
    assert result["vertical_pct"] == pytest.approx(40, abs=0.5)
    assert result["bit_errors"] == 1


@pytest.mark.parametrize("flags, expected", [
    ([1, 1, 0, 1, 1, 1, 1, 0], (3, 4)),
    ([1, 1, 1, 1, 0, 1, 1, 0], (0, 4)),
    ([0, 0, 0], (0, 0)),
    ([1, 1, 1], (0, 3)),
])
def test_longest_run(flags, expected):
    assert eye.longest_run(flags) == expected


def test_measure_reads_bench_output(tmp_path):
    t, v = waveform(amplitude=0.044)
    wave = tmp_path / "eye.dat"
    np.savetxt(wave, np.column_stack([t, v]))
    log = tmp_path / "run.log"
    log.write_text("z_ohm = 2200\nx_ua = 20\n")
    assert eye.measure(wave, log)["vertical_pct"] == pytest.approx(100, abs=0.5)
    log.write_text("st_done = 1\nst_pass = 1\n")
    result = eye.measure(wave, log, selftest=True)
    assert result["errors"] == 0
    assert "vertical_pct" not in result
    log.write_text("st_done = 1\nst_pass = 0\n")
    assert eye.measure(wave, log, selftest=True)["errors"] == 1
    log.write_text("st_done = 0\nst_pass = 0\n")
    assert eye.measure(wave, log, selftest=True)["errors"] == 1


def test_missing_waveform_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("z_ohm = 2200\nx_ua = 20\n")
    with pytest.raises(figures.MeasureError, match="no waveform"):
        eye.measure(tmp_path / "absent.dat", log)


def test_garbled_waveform_fails():
    with pytest.raises(figures.MeasureError, match="not a time and a value"):
        figures.load_waveform(CASES / "eye_garbled.dat")


def test_short_waveform_fails():
    with pytest.raises(figures.MeasureError, match="fewer than"):
        figures.load_waveform(CASES / "eye_short.dat")


def test_record_not_covered_fails():
    t, v = waveform()
    keep = t < FIRST + 60 * UI
    with pytest.raises(figures.MeasureError, match="record needs"):
        eye.eye(t[keep], v[keep], BITS, FIRST, UI, swing=0.1)


def test_missing_figure_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("z_ohm = 2200\n")
    with pytest.raises(figures.MeasureError, match="x_ua"):
        figures.read_figures(log, ["z_ohm", "x_ua"])


def test_garbled_figure_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("z_ohm = 2200\nx_ua = failed\n")
    with pytest.raises(figures.MeasureError, match="not a number"):
        figures.read_figures(log, ["z_ohm", "x_ua"])


def test_command_line_fails_without_waveform(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("z_ohm = 2200\nx_ua = 20\n")
    assert eye.main(["--wave", str(tmp_path / "none.dat"), "--log", str(log)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_stimulus_include_is_current():
    from io import StringIO
    text = StringIO()
    prbs.write_include(text)
    assert (ROOT / "benches" / "prbs7.inc").read_text() == text.getvalue()
