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


def nrz(high=0.3, low=-0.1, rise=100e-12, fall=200e-12, delay=300e-12, slow=None, step=5e-12):
    """Whole stimulus between unequal levels, each edge a straight 0-100 % ramp that starts at its bit boundary.

    slow = (index, length) gives the edge into that stimulus bit a ramp of its own length.
    """
    bits = prbs.stimulus_bits()
    times, values = [0.0], [low if bits[0] == 0 else high]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start = prbs.START_NS * 1e-9 + index * UI + delay
        length = rise if bits[index] else fall
        if slow and slow[0] == index:
            length = slow[1]
        times += [start, start + length]
        values += [values[-1], high if bits[index] else low]
    t = np.arange(0, prbs.START_NS * 1e-9 + (len(bits) + 4) * UI, step)
    return t, np.interp(t, times, values)


@pytest.mark.parametrize("rise, fall", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_edges_keep_their_own_direction(rise, fall):
    t, v = nrz(rise=rise, fall=fall)
    result = eye.eye(t, v, BITS, FIRST, UI, absolute=True, edges=True)
    assert result["rise_ps"] == pytest.approx(0.6 * rise * 1e12, abs=1)
    assert result["fall_ps"] == pytest.approx(0.6 * fall * 1e12, abs=1)


def test_absolute_opening_and_levels_in_mv():
    t, v = nrz()
    result = eye.eye(t, v, BITS, FIRST, UI, absolute=True, edges=True)
    assert result["vertical_mv"] == pytest.approx(400, abs=0.5)
    assert result["high_mv"] == pytest.approx(300, abs=0.5)
    assert result["low_mv"] == pytest.approx(-100, abs=0.5)
    assert result["bit_errors"] == 0
    t, v = nrz(high=0.15, low=-0.05)
    assert eye.eye(t, v, BITS, FIRST, UI, absolute=True, edges=True)["vertical_mv"] == pytest.approx(200, abs=0.5)


def test_edges_follow_the_record_levels_not_zero():
    # the same ramps about a level shifted well off zero give the same 20-80 % times
    t, v = nrz(high=0.35, low=0.05, rise=150e-12, fall=150e-12)
    shifted = eye.eye(t, v - 0.1, BITS, FIRST, UI, absolute=True, edges=True)
    assert shifted["rise_ps"] == pytest.approx(90, abs=1)
    assert shifted["fall_ps"] == pytest.approx(90, abs=1)


@pytest.mark.parametrize("where", ["early", "late"])
@pytest.mark.parametrize("direction", [1, 0])
def test_slowest_edge_counts_wherever_it_falls(where, direction):
    bits = prbs.stimulus_bits()
    measured = range(prbs.LEAD_BITS + 1, prbs.LEAD_BITS + 127)
    changes = [index for index in measured if bits[index] != bits[index - 1] and bits[index] == direction]
    target = changes[0] if where == "early" else changes[-1]
    t, v = nrz(rise=100e-12, fall=100e-12, slow=(target, 300e-12))
    result = eye.eye(t, v, BITS, FIRST, UI, absolute=True, edges=True)
    slow, fast = ("rise_ps", "fall_ps") if direction else ("fall_ps", "rise_ps")
    assert result[slow] == pytest.approx(180, abs=1)
    assert result[fast] == pytest.approx(60, abs=1)


def test_closed_eye_has_no_edges():
    t, v = nrz()
    with pytest.raises(figures.MeasureError, match="closed"):
        eye.eye(t, -v, BITS, FIRST, UI, absolute=True, edges=True)


def test_edge_that_never_settles_fails():
    # an edge whose ramp outlasts two bits never reaches its far level between the two sampling instants
    bits = prbs.stimulus_bits()
    index = next(k for k in range(prbs.LEAD_BITS + 10, prbs.LEAD_BITS + 120)
                 if bits[k] == 1 and bits[k - 1] == 0 and bits[k + 1] == 1 and bits[k + 2] == 1)
    t, v = nrz(rise=100e-12, fall=100e-12, slow=(index, 1.6e-9))
    with pytest.raises(figures.MeasureError, match="never passes"):
        eye.edge_times(t, v, BITS, FIRST + 400e-12, UI, 0.3, -0.1)


def test_swapped_levels_fail():
    t, v = nrz()
    with pytest.raises(figures.MeasureError, match="not above"):
        eye.edge_times(t, v, BITS, FIRST + 400e-12, UI, -0.1, 0.3)


def test_absolute_measure_reads_amplitude_alone(tmp_path):
    t, v = nrz()
    wave = tmp_path / "eye.dat"
    np.savetxt(wave, np.column_stack([t, v]))
    log = tmp_path / "run.log"
    log.write_text("x_ua = 20\n")
    result = eye.measure(wave, log, absolute=True)
    assert result["vertical_mv"] == pytest.approx(400, abs=0.5)
    assert "vertical_pct" not in result
    assert "rise_ps" not in result
    log.write_text("z_ohm = 2200\n")
    with pytest.raises(figures.MeasureError, match="x_ua"):
        eye.measure(wave, log, absolute=True)


def test_command_line_prints_absolute_figures(tmp_path, capsys):
    t, v = nrz()
    wave = tmp_path / "eye.dat"
    np.savetxt(wave, np.column_stack([t, v]))
    log = tmp_path / "run.log"
    log.write_text("x_ua = 20\n")
    assert eye.main(["--wave", str(wave), "--log", str(log), "--absolute", "--edges"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vertical_mv"]) == pytest.approx(400, abs=0.5)
    assert float(printed["rise_ps"]) == pytest.approx(60, abs=1)
    assert float(printed["fall_ps"]) == pytest.approx(120, abs=1)
