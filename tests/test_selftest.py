import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import selftest  # noqa: E402
from figures import MeasureError  # noqa: E402

STEP = 30e-9
Z = 2200.0


def record(offsets_ua, gain=Z, step=STEP, start=200e-9, gap=1e-6):
    """Staircases of v_od = Z * (i_offset + (2c - 15) uA), one after another."""
    t = np.arange(0, start + len(offsets_ua) * (16 * step + gap), 1e-10)
    v = np.zeros_like(t)
    starts = []
    for index, offset in enumerate(offsets_ua):
        begin = start + index * (16 * step + gap)
        starts.append(begin)
        for code in range(16):
            inside = (t >= begin + code * step) & (t < begin + (code + 1) * step)
            v[inside] = gain * (offset + 2 * code - 15) * 1e-6
    return t, v, starts


def test_zero_offset_crosses_mid_range():
    t, v, starts = record([0.0])
    levels = selftest.staircase(t, v, starts[0], STEP)
    assert selftest.crossing(levels) == pytest.approx(7.5, abs=0.01)
    assert selftest.gain_kohm(levels) == pytest.approx(2.2, rel=0.01)


@pytest.mark.parametrize("offset, expected", [(5.5, 4.75), (-5.5, 10.25)])
def test_offset_of_either_sign(offset, expected):
    t, v, starts = record([offset])
    levels = selftest.staircase(t, v, starts[0], STEP)
    assert selftest.crossing(levels) == pytest.approx(expected, abs=0.01)


def test_half_gain_reads_half():
    t, v, starts = record([0.0], gain=Z / 2)
    assert selftest.gain_kohm(selftest.staircase(t, v, starts[0], STEP)) == pytest.approx(1.1, rel=0.01)


def test_inverted_staircase_fails():
    t, v, starts = record([0.0])
    with pytest.raises(MeasureError, match="no rising zero crossing"):
        selftest.crossing(selftest.staircase(t, -v, starts[0], STEP))


def test_offset_beyond_range_fails():
    t, v, starts = record([20.0])
    with pytest.raises(MeasureError, match="no rising zero crossing"):
        selftest.crossing(selftest.staircase(t, v, starts[0], STEP))


def test_code_judged_against_middle_of_its_bracket():
    t, v, starts = record([0.0])
    levels = selftest.staircase(t, v, starts[0], STEP)
    assert selftest.judge(levels, 7) == pytest.approx(0.0, abs=0.01)
    assert selftest.judge(levels, 9) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("codes, worst", [((4, 11), 1.25), ((6, 10), 1.75)])
def test_worst_run_is_reported_in_either_order(tmp_path, codes, worst):
    t, v, starts = record([5.5, -5.5])
    wave = tmp_path / "stair.dat"
    np.savetxt(wave, np.column_stack([t, v]))
    log = tmp_path / "run.log"
    log.write_text("step_ns = 30\n" + "".join(
        f"stair_ns{run} = {starts[run - 1] * 1e9:g}\nst_done{run} = 1\nst_code{run} = {codes[run - 1]}\n" for run in (1, 2)))
    # crossings 4.75 and 10.25, so codes 4 and 11 are 0.25 and 1.25 off, codes 6 and 10 are 1.75 and 0.25 off
    expected = max(abs(codes[0] + 0.5 - 4.75), abs(codes[1] + 0.5 - 10.25))
    result = selftest.measure(wave, log, runs=2)
    assert result["code_error_lsb"] == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(worst)


def test_unfinished_self_test_fails(tmp_path):
    t, v, starts = record([0.0])
    wave = tmp_path / "stair.dat"
    np.savetxt(wave, np.column_stack([t, v]))
    log = tmp_path / "run.log"
    log.write_text(f"step_ns = 30\nstair_ns1 = {starts[0] * 1e9:g}\nst_done1 = 0\nst_code1 = 7\n")
    with pytest.raises(MeasureError, match="did not finish"):
        selftest.measure(wave, log, runs=1)


def test_short_record_fails():
    t, v, starts = record([0.0])
    keep = t < starts[0] + 8 * STEP
    with pytest.raises(MeasureError, match="does not cover code"):
        selftest.staircase(t[keep], v[keep], starts[0], STEP)


def test_garbled_log_fails(tmp_path, capsys):
    t, v, _ = record([0.0])
    wave = tmp_path / "stair.dat"
    np.savetxt(wave, np.column_stack([t, v]))
    log = tmp_path / "run.log"
    log.write_text("step_ns = thirty\n")
    assert selftest.main(["--wave", str(wave), "--log", str(log), "--runs", "1"]) == 1
    assert capsys.readouterr().out.startswith("error:")
