import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import test_params  # noqa: E402

BITS_A = [2.1e-6, 3.9e-6, 8.2e-6, 15.8e-6]
STEP_A = 1e-6


def synthetic(gain, bits=BITS_A, offset=1.3e-6):
    zero = -sum(bits) / 2

    def output(code, extra=0.0):
        current = zero + offset + extra + sum(b for k, b in enumerate(bits) if (code >> k) & 1)
        return gain * current

    vod = [output(code) for code in range(16)]
    plus = [output(code, STEP_A) for code in test_params.STEP_CODES]
    minus = [output(code, -STEP_A) for code in test_params.STEP_CODES]
    return vod, plus, minus, STEP_A


def test_known_staircase():
    result = test_params.dac_parameters(*synthetic(2500.0))
    assert result["z_test_ohm"] == pytest.approx(2500.0, rel=1e-9)
    for bit, value in enumerate(BITS_A):
        assert result[f"dac_bit_a_{bit}"] == pytest.approx(value, rel=1e-9)
    assert result["dac_zero_a"] == pytest.approx(-sum(BITS_A) / 2, rel=1e-9)
    assert result["open_offset_a"] == pytest.approx(1.3e-6, rel=1e-6)
    assert result["staircase_residual_v"] == pytest.approx(0.0, abs=1e-12)


def test_gain_and_currents_are_separated():
    # the same staircase from half the gain and twice the currents
    doubled = [2 * b for b in BITS_A]
    vod, _, _, _ = synthetic(2500.0)
    _, plus, minus, step = synthetic(1250.0, doubled, 2.6e-6)
    assert synthetic(1250.0, doubled, 2.6e-6)[0] == pytest.approx(vod)
    result = test_params.dac_parameters(vod, plus, minus, step)
    assert result["z_test_ohm"] == pytest.approx(1250.0, rel=1e-9)
    assert result["dac_bit_a_3"] == pytest.approx(31.6e-6, rel=1e-9)
    assert result["open_offset_a"] == pytest.approx(2.6e-6, rel=1e-6)


def test_swapped_output_sign():
    result = test_params.dac_parameters(*synthetic(-2500.0))
    assert result["z_test_ohm"] == pytest.approx(-2500.0, rel=1e-9)
    assert result["dac_bit_a_2"] == pytest.approx(8.2e-6, rel=1e-9)


def test_reversed_dac_shows_negative_bits():
    reversed_bits = [-b for b in BITS_A]
    result = test_params.dac_parameters(*synthetic(2500.0, reversed_bits))
    assert result["z_test_ohm"] == pytest.approx(2500.0, rel=1e-9)
    assert all(result[f"dac_bit_a_{bit}"] < 0 for bit in range(4))
    assert result["dac_zero_a"] > 0


def test_exchanged_step_gives_negative_gain():
    vod, plus, minus, step = synthetic(2500.0)
    assert test_params.dac_parameters(vod, minus, plus, step)["z_test_ohm"] == pytest.approx(-2500.0)


def test_nonlinear_staircase_leaves_residual():
    vod, plus, minus, step = synthetic(2500.0)
    vod[15] += 1e-3
    assert test_params.dac_parameters(vod, plus, minus, step)["staircase_residual_v"] > 1e-4


def test_short_staircase_fails():
    vod, plus, minus, step = synthetic(2500.0)
    with pytest.raises(test_params.MeasureError):
        test_params.dac_parameters(vod[:15], plus, minus, step)


def test_flat_step_fails():
    vod, plus, _, step = synthetic(2500.0)
    with pytest.raises(test_params.MeasureError):
        test_params.dac_parameters(vod, plus, plus, step)


def test_staircase_read_from_deck_output():
    vod, plus, minus, step = synthetic(2500.0)
    text = "".join(f"vod_code{code} = {v:.12e}\n" for code, v in enumerate(vod))
    text += f"vod_step_plus7 = {plus[0]}\nvod_step_plus8 = {plus[1]}\n"
    text += f"vod_step_minus7 = {minus[0]}\nvod_step_minus8 = {minus[1]}\nstep_a = 1e-6\n"
    assert test_params.staircase_from(test_params.figures(text))[0] == pytest.approx(vod)
    garbled = text.replace("vod_code9 = ", "vod_code9 = nan")
    with pytest.raises(test_params.MeasureError, match="vod_code9"):
        test_params.staircase_from(test_params.figures(garbled))


def comparator_text(low="-2.0e-3", high="2.2e-3", failed="0"):
    return (f"threshold_low_v = {low}\nthreshold_high_v = {high}\ndelay_s = 1.8e-9\n"
            f"noise_v = 2.0e-4\nfailed_measures = {failed}\n")


def test_comparator_offset_sign():
    result = test_params.comparator_parameters(test_params.figures(comparator_text()))
    assert result["comparator_offset_v"] == pytest.approx(2.0e-3)
    assert result["comparator_residual_v"] == pytest.approx(0.1e-3)
    assert result["comparator_delay_s"] == pytest.approx(1.8e-9)
    flipped = test_params.comparator_parameters(test_params.figures(comparator_text("2.2e-3", "-2.0e-3")))
    assert flipped["comparator_offset_v"] == pytest.approx(-2.2e-3)


def test_comparator_failed_measure_fails():
    with pytest.raises(test_params.MeasureError, match="measures failed"):
        test_params.comparator_parameters(test_params.figures(comparator_text(failed="1")))


def test_comparator_missing_value_fails():
    with pytest.raises(test_params.MeasureError, match="noise_v"):
        test_params.comparator_parameters(test_params.figures(comparator_text().replace("noise_v", "noise")))


def test_parameter_file_keeps_figures_out(tmp_path):
    out = tmp_path / "params.txt"
    test_params.write_parameters(out, {"z_test_ohm": 2500.0, "staircase_residual_v": 1e-5}, "tt")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == ["z_test_ohm 2500"]


def test_outside_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "test_params.py"), "--out",
                          str(tmp_path / "p.txt")], capture_output=True, text=True, env=env)
    assert run.returncode != 0
    assert not (tmp_path / "p.txt").exists()
