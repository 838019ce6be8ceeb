import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import acquisition  # noqa: E402
from figures import MeasureError  # noqa: E402

TEST_ON, TEST_OFF, END = 80e-6, 85e-6, 125e-6


def record(power_tau, exit_tau, final=0.8e-3, power_step=0.15, exit_step=0.15, step=20e-9):
    """Exponential settling from power-up (after a 1 us ramp) and from the end of test mode."""
    t = np.arange(0, END + step / 2, step)
    v = np.full_like(t, final)
    rising = (t >= 1e-6) & (t <= TEST_ON)
    v[rising] += power_step * np.exp(-(t[rising] - 1e-6) / power_tau)
    v[(t > TEST_ON) & (t < TEST_OFF)] += exit_step
    falling = t >= TEST_OFF
    v[falling] += exit_step * np.exp(-(t[falling] - TEST_OFF) / exit_tau)
    return t, v


def write_case(folder, orders, finals=(0.8e-3, -0.8e-3), log_text=None):
    """A log and one wrdata file an order, as the acquisition bench leaves them."""
    folder.mkdir(exist_ok=True)
    waves = []
    for name, (t, v) in zip("pn", orders):
        path = folder / f"acquisition_{name}.dat"
        np.savetxt(path, np.column_stack([t, v]), fmt="%.9e")
        waves.append(path)
    log = folder / "run.log"
    log.write_text(log_text if log_text is not None else
                   f"test_on_us = 80\ntest_off_us = 85\nvod_final_p_mv = {1e3 * finals[0]}\nvod_final_n_mv = {1e3 * finals[1]}\n")
    return log, waves


def test_exponential_settling_time():
    # 150 mV decaying with 3 us reaches 1 mV after 3 us * ln(150) = 15.03 us, plus the 1 us ramp
    t, v = record(3e-6, 2e-6)
    assert acquisition.settle_time(t, v, 0, TEST_ON, 0.8e-3) * 1e6 == pytest.approx(1 + 3 * math.log(150), rel=1e-3)
    assert acquisition.settle_time(t, v, TEST_OFF, END, 0.8e-3) * 1e6 == pytest.approx(2 * math.log(150), rel=1e-3)


def test_negative_step_settles_alike():
    t, v = record(3e-6, 2e-6, final=-0.8e-3, power_step=-0.15)
    assert acquisition.settle_time(t, v, 0, TEST_ON, -0.8e-3) * 1e6 == pytest.approx(1 + 3 * math.log(150), rel=1e-3)


def test_last_exit_counts_not_first_entry():
    # inside the band from 20 us, out again from 30 to 31 us
    t = np.arange(0, 80e-6, 10e-9)
    v = np.where(t < 20e-6, 0.1, 0.0)
    v = np.where((t > 30e-6) & (t < 31e-6), -0.002, v)
    assert acquisition.settle_time(t, v, 0, 80e-6, 0.0) * 1e6 == pytest.approx(31.0, abs=0.02)


def test_worst_of_both_orders(tmp_path):
    slow_powerup, fast = record(4e-6, 1e-6), record(2e-6, 3e-6)
    for first, second, name in ((slow_powerup, fast, "first"), (fast, slow_powerup, "second")):
        log, waves = write_case(tmp_path / name, [first, second], finals=(0.8e-3, 0.8e-3))
        result = acquisition.measure(log, waves)
        assert result["powerup_us"] == pytest.approx(1 + 4 * math.log(150), rel=1e-3)
        assert result["test_exit_us"] == pytest.approx(3 * math.log(150), rel=1e-3)
    assert result["powerup_p_us"] == pytest.approx(1 + 2 * math.log(150), rel=1e-3)


def test_final_value_from_the_log(tmp_path):
    # the n order settles to -0.8 mV; judged against +0.8 mV it never enters the band
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6, final=-0.8e-3)],
                            finals=(0.8e-3, 0.8e-3))
    with pytest.raises(MeasureError, match="from its final value"):
        acquisition.measure(log, waves)


def test_unsettled_output_fails():
    t, v = record(30e-6, 2e-6)
    with pytest.raises(MeasureError, match="from its final value"):
        acquisition.settle_time(t, v, 0, TEST_ON, 0.8e-3)


def test_late_settling_fails():
    # settles about 68 us after power-up, leaving less than a fifth of the 80 us window
    t, v = record(13.4e-6, 2e-6)
    with pytest.raises(MeasureError, match="before the end of its window"):
        acquisition.settle_time(t, v, 0, TEST_ON, 0.8e-3)


def test_short_waveform_fails():
    t, v = record(3e-6, 2e-6)
    keep = t < 100e-6
    with pytest.raises(MeasureError, match="waveform covers"):
        acquisition.settle_time(t[keep], v[keep], TEST_OFF, END, 0.8e-3)


def test_missing_wave_fails(tmp_path):
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6)])
    waves[1].unlink()
    with pytest.raises(MeasureError, match="no waveform file"):
        acquisition.measure(log, waves)


def test_one_order_only_fails(tmp_path):
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6)])
    with pytest.raises(MeasureError, match="one for each input order"):
        acquisition.measure(log, waves[:1])


def test_garbled_wave_fails(tmp_path, capsys):
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6)])
    text = waves[0].read_text().splitlines()
    text[500] = "1.0e-05 nan?"
    waves[0].write_text("\n".join(text) + "\n")
    arguments = ["--log", str(log), "--wave", str(waves[0]), "--wave", str(waves[1])]
    assert acquisition.main(arguments) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_missing_final_value_fails(tmp_path):
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6)],
                            log_text="test_on_us = 80\ntest_off_us = 85\nvod_final_p_mv = 0.8\n")
    with pytest.raises(MeasureError, match="vod_final_n_mv"):
        acquisition.measure(log, waves)


def test_garbled_final_value_fails(tmp_path):
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6)],
                            log_text="test_on_us = 80\ntest_off_us = 85\nvod_final_p_mv = 0.8\nvod_final_n_mv = 0.8x\n")
    with pytest.raises(MeasureError, match="is not a number"):
        acquisition.measure(log, waves)


def test_band_sets_the_settling_time():
    # 150 mV decaying with 3 us reaches 20 mV after 3 us * ln(7.5), plus the 1 us ramp
    t, v = record(3e-6, 2e-6)
    assert acquisition.settle_time(t, v, 0, TEST_ON, 0.8e-3, band=20e-3) * 1e6 == pytest.approx(1 + 3 * math.log(7.5), rel=1e-3)


def test_band_option_reaches_both_orders(tmp_path, capsys):
    log, waves = write_case(tmp_path, [record(3e-6, 1e-6), record(2e-6, 2e-6, final=-0.8e-3)])
    arguments = ["--band-mv", "20", "--log", str(log), "--wave", str(waves[0]), "--wave", str(waves[1])]
    assert acquisition.main(arguments) == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    assert figures["powerup_us"] == pytest.approx(1 + 3 * math.log(7.5), rel=1e-3)
    assert figures["test_exit_us"] == pytest.approx(2 * math.log(7.5), rel=1e-3)
    assert figures["powerup_n_us"] == pytest.approx(1 + 2 * math.log(7.5), rel=1e-3)


def test_default_band_is_one_millivolt(tmp_path, capsys):
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6, final=-0.8e-3)])
    assert acquisition.main(["--log", str(log), "--wave", str(waves[0]), "--wave", str(waves[1])]) == 0
    assert "powerup_us = " in capsys.readouterr().out
    assert acquisition.measure(log, waves)["powerup_us"] == pytest.approx(1 + 3 * math.log(150), rel=1e-3)


def test_band_wider_than_the_step_settles_at_once():
    t, v = record(3e-6, 2e-6)
    assert acquisition.settle_time(t, v, 0, TEST_ON, 0.8e-3, band=0.2) == 0.0


@pytest.mark.parametrize("band", ["0", "-20"])
def test_band_that_is_not_positive_fails(tmp_path, capsys, band):
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6, final=-0.8e-3)])
    arguments = ["--band-mv", band, "--log", str(log), "--wave", str(waves[0]), "--wave", str(waves[1])]
    assert acquisition.main(arguments) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_garbled_band_fails(tmp_path):
    log, waves = write_case(tmp_path, [record(3e-6, 2e-6), record(3e-6, 2e-6)])
    with pytest.raises(SystemExit):
        acquisition.main(["--band-mv", "20x", "--log", str(log), "--wave", str(waves[0]), "--wave", str(waves[1])])
