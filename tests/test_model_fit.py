import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit  # noqa: E402
from figures import MeasureError  # noqa: E402

FREQ = np.logspace(6, 11, 501)
DROP = 10 ** 0.3


def equal_poles_edge(pole):
    """Where two equal poles are 3.0 dB below their value at 10 MHz."""
    return pole * math.sqrt(math.sqrt(DROP) * (1 + (1e7 / pole) ** 2) - 1)


def test_two_equal_poles_bandwidth():
    # two poles at 1 GHz fall 3 dB near sqrt(sqrt(2) - 1) GHz
    response = model_fit.two_pole(FREQ, 1e9, 1e9)
    assert model_fit.bandwidth(FREQ, np.abs(response)) == pytest.approx(equal_poles_edge(1e9), rel=2e-4)


def test_single_pole_bandwidth_is_the_pole():
    response = 1 / (1 + 1j * FREQ / 700e6)
    expected = 700e6 * math.sqrt(DROP * (1 + (1e7 / 700e6) ** 2) - 1)
    assert model_fit.bandwidth(FREQ, np.abs(response)) == pytest.approx(expected, rel=2e-4)
    assert expected == pytest.approx(700e6, rel=3e-3)


def test_bandwidth_against_the_reference_value():
    # a flat gain of 2500 changes nothing; a sweep that starts above 10 MHz has no reference
    response = 2500 * np.abs(model_fit.two_pole(FREQ, 1e9, 1e9))
    assert model_fit.bandwidth(FREQ, response) == pytest.approx(equal_poles_edge(1e9), rel=2e-4)
    with pytest.raises(MeasureError, match="does not cover"):
        model_fit.bandwidth(FREQ[FREQ > 20e6], response[FREQ > 20e6])


def test_bandwidth_never_falling_fails():
    with pytest.raises(MeasureError, match="never falls"):
        model_fit.bandwidth(FREQ, np.ones_like(FREQ))


@pytest.mark.parametrize("low, high", [(1e9, 4e9), (1.5e9, 1.5e9), (0.8e9, 2e9)])
def test_two_pole_fit_recovers_the_poles(low, high):
    f1, f2 = model_fit.fit_two_poles(FREQ, 3000 * model_fit.two_pole(FREQ, low, high))
    assert f1 == pytest.approx(low, rel=5e-3)
    assert f2 == pytest.approx(high, rel=5e-3)


def test_two_pole_fit_keeps_bandwidth_of_a_steeper_response():
    # four equal poles fall faster than two can, so two equal poles keep the -3 dB frequency
    response = 1 / (1 + 1j * FREQ / 2.5e9) ** 4
    f1, f2 = model_fit.fit_two_poles(FREQ, response)
    assert f1 == pytest.approx(f2)
    fitted = model_fit.bandwidth(FREQ, np.abs(model_fit.two_pole(FREQ, f1, f2)))
    assert fitted == pytest.approx(model_fit.bandwidth(FREQ, np.abs(response)), rel=2e-3)


def test_value_at_interpolates():
    assert model_fit.value_at(FREQ, np.abs(model_fit.two_pole(FREQ, 1e9, 1e9)), 1e9) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(MeasureError, match="does not cover"):
        model_fit.value_at(FREQ, np.ones_like(FREQ), 1e3)


def test_garbled_curves_fail():
    response = np.abs(model_fit.two_pole(FREQ, 1e9, 1e9))
    with pytest.raises(MeasureError, match="finite"):
        model_fit.bandwidth(FREQ, np.where(FREQ > 1e9, np.nan, response))
    with pytest.raises(MeasureError, match="do not rise"):
        model_fit.bandwidth(FREQ[::-1], response)
    with pytest.raises(MeasureError, match="do not match"):
        model_fit.bandwidth(FREQ[:-1], response)


def test_noise_shape_fit_known_density():
    freq = np.logspace(3, math.log10(20e9), 141)
    shape = model_fit.model_noise_shape(freq, 0.0, 2e9) + 30e6 / freq
    white, flicker, corner = model_fit.fit_noise_shape(freq, 5e-12 * np.sqrt(shape))
    assert white == pytest.approx(5e-12, rel=1e-6)
    assert flicker == pytest.approx(30e6, rel=1e-6)
    assert corner == pytest.approx(2e9, rel=1e-6)


def test_noise_shape_without_excess():
    freq = np.logspace(3, math.log10(20e9), 141)
    density = 5e-12 * np.sqrt(1 + model_fit.rising_shape(freq, 800e6))
    white, flicker, corner = model_fit.fit_noise_shape(freq, density)
    assert (white, flicker) == (pytest.approx(5e-12, rel=1e-6), pytest.approx(0, abs=1e-3))
    assert corner == pytest.approx(800e6, rel=1e-6)


def test_rising_part_follows_f_squared_below_the_step_rate():
    # the differenced samples roll off as sinc squared, 0.57 of f-squared at 20 GHz with 20 ps steps
    assert model_fit.rising_shape(1e8, 1e9) == pytest.approx(0.01, rel=1e-3)
    assert model_fit.rising_shape(20e9, 1e9) / 400 == pytest.approx(0.5729, rel=1e-3)


def test_falling_noise_density_fails():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(MeasureError, match="white plus f-squared"):
        model_fit.fit_noise_shape(freq, 5e-12 * np.sqrt(1 / (1 + (freq / 100e6) ** 2)))


def test_model_flicker_sources_sum_to_one_over_f():
    # between the first and last source corner the sum follows fk/f within 10%
    freq = np.logspace(6, 7, 11)
    excess = model_fit.model_noise_shape(freq, 1e7, 1e30) - 1
    assert np.allclose(excess, 1e7 / freq, rtol=0.1)


def test_white_level_gives_sigma():
    # white noise only, poles far above the band: sigma^2 = S0 * 1 GHz, and S0 * 20 GHz by default
    white = model_fit.noise_white_level(1e-6, 1e15, 1e15, 1.0, 0.0, 1e30, high=1e9)
    assert white == pytest.approx(1e-6 / math.sqrt(1e9), rel=1e-3)
    white = model_fit.noise_white_level(1e-6, 1e15, 1e15, 1.0, 0.0, 1e30)
    assert white == pytest.approx(1e-6 / math.sqrt(20e9), rel=1e-3)


def test_stepped_pole_matches_the_continuous_one_in_band():
    freq = np.array([1e8, 1.6e9, 5e9])
    stepped = model_fit.model_response(freq, 1.6e9, 1e15, 1.0)
    assert np.allclose(stepped, np.abs(1 / (1 + 1j * freq / 1.6e9)), rtol=0.06)
    assert stepped[1] == pytest.approx(1 / math.sqrt(2), rel=0.02)


@pytest.mark.parametrize("eye, expected", [
    ({"high": 1e-3, "low": -1e-3, "sigma1": 1e-4, "sigma0": 1e-4}, 0.6e-6),
    ({"high": 1e-3, "low": -1e-3, "sigma1": 5e-4, "sigma0": 1.667e-4}, 2.0e-6),
])
def test_record_sensitivity_scales_the_eye(eye, expected):
    # Q of 10 at 1 uA needs 0.6 uA for Q = 6, and Q of 3 needs 2 uA
    assert model_fit.record_sensitivity(1e-6, eye) == pytest.approx(expected, rel=1e-3)


def test_record_sensitivity_offset_levels():
    # only the distance of the levels counts, not their common offset
    eye = {"high": 5e-3, "low": 3e-3, "sigma1": 1e-4, "sigma0": 3e-4}
    assert model_fit.record_sensitivity(2e-6, eye) == pytest.approx(2.4e-6, rel=1e-9)


@pytest.mark.parametrize("eye, message", [
    ({"high": -1e-3, "low": 1e-3, "sigma1": 1e-4, "sigma0": 1e-4}, "closed"),
    ({"high": 1e-3, "low": -1e-3, "sigma1": 0.0, "sigma0": 0.0}, "no spread"),
    ({"high": math.nan, "low": -1e-3, "sigma1": 1e-4, "sigma0": 1e-4}, "closed"),
])
def test_record_sensitivity_of_a_bad_eye_fails(eye, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.record_sensitivity(1e-6, eye)


def test_limit_level_known_tanh():
    vlim = 0.2
    saturated = vlim * math.tanh(2500 * 400e-6 / vlim)
    assert model_fit.limit_level(saturated, 2500, 400e-6) == pytest.approx(vlim, rel=1e-6)
    with pytest.raises(MeasureError, match="no limiting"):
        model_fit.limit_level(1.2, 2500, 400e-6)


def sums(frequency, amplitude, phase, offset, points=4000, step=20e-12):
    t = np.arange(points) * step
    s, c = np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t)
    v = amplitude * np.sin(2 * np.pi * frequency * t + phase) + offset
    return {"n": points, "s": s.sum(), "c": c.sum(), "ss": (s * s).sum(), "sc": (s * c).sum(), "cc": (c * c).sum(),
            "v": v.sum(), "vs": (v * s).sum(), "vc": (v * c).sum()}


def test_sine_amplitude_with_offset_and_partial_cycles():
    # 3.3 cycles and a constant: plain correlation would be off, the three-term fit is exact
    assert model_fit.sine_amplitude(sums(41.25e6, 0.7, 1.1, 0.3)) == pytest.approx(0.7, rel=1e-9)


def test_sine_amplitude_too_few_points():
    with pytest.raises(MeasureError):
        model_fit.sine_amplitude(sums(1e9, 1, 0, 0, points=5))


def test_bw_error_sign_in_both_orders():
    assert model_fit.bw_error_pct(1100e6, 1000e6) == pytest.approx(10.0)
    assert model_fit.bw_error_pct(900e6, 1000e6) == pytest.approx(10.0)
    assert model_fit.bw_error_pct(1000e6, 1100e6) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        model_fit.bw_error_pct(0, 1e9)


def test_optical_dbm():
    # 20 uA and 400 uA peak-to-peak at 0.37 A/W
    assert model_fit.optical_dbm(20e-6) == pytest.approx(-12.67, abs=0.01)
    assert model_fit.optical_dbm(400e-6) == pytest.approx(0.34, abs=0.01)
    assert model_fit.optical_dbm(0.37e-3) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        model_fit.optical_dbm(-1e-6)


def phase_row(high, low, sigma_high, sigma_low, count=1000, errors=0):
    return {"n1": count, "sum1": high * count, "square1": count * (high ** 2 + sigma_high ** 2),
            "n0": count, "sum0": low * count, "square0": count * (low ** 2 + sigma_low ** 2), "errors": errors}


def test_eye_q_from_levels_and_spread():
    eye = model_fit.eye_at_best_phase({0: phase_row(1.0, -1.0, 0.1, 0.3)})
    assert eye["q"] == pytest.approx(2.0 / 0.4)
    assert (eye["high"], eye["low"]) == (pytest.approx(1.0), pytest.approx(-1.0))


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_eye_picks_best_phase_in_either_order(order):
    good, poor = phase_row(1.0, -1.0, 0.1, 0.1, errors=0), phase_row(0.5, -0.5, 0.2, 0.2, errors=4)
    rows = {order[0]: good, order[1]: poor}
    eye = model_fit.eye_at_best_phase(rows)
    assert eye["phase"] == order[0]
    assert eye["q"] == pytest.approx(10.0)
    assert eye["errors"] == 0


def test_eye_with_missing_levels_fails():
    with pytest.raises(MeasureError):
        model_fit.eye_at_best_phase({0: phase_row(1.0, -1.0, 0.1, 0.1, count=1)})
    with pytest.raises(MeasureError):
        model_fit.eye_at_best_phase({})


def test_high_pass_corner_of_one_pole():
    freq = np.logspace(1, 7.5, 400)
    response = np.abs(model_fit.high_pass(freq, 60e3) * model_fit.two_pole(freq, 2e9, 2e9))
    assert model_fit.high_pass_corner(freq, response) == pytest.approx(60e3, rel=5e-3)


def test_high_pass_corner_above_a_shelf():
    # a loop of finite gain leaves a shelf 40 dB down at DC, which does not move the 3 dB corner
    freq = np.logspace(1, 7.5, 400)
    response = np.abs(model_fit.high_pass(freq, 80e3) + 0.01)
    assert model_fit.high_pass_corner(freq, response) == pytest.approx(80e3, rel=0.02)


def test_high_pass_corner_without_a_fall_fails():
    freq = np.logspace(1, 7.5, 100)
    with pytest.raises(MeasureError, match="never falls"):
        model_fit.high_pass_corner(freq, np.abs(model_fit.two_pole(freq, 2e9, 2e9)))


def test_amplifier_noise_fills_up_to_the_target():
    chain = (7e-12, 1.6e9, 1.6e9, 2e5, 3e7, 2.3e9)
    amplifier = (2.5e9, 0.65, 6e4)

    def behind(f):
        return model_fit.amplifier_response(f, *amplifier)

    carried = model_fit.integrate(lambda f: model_fit.model_output_noise(f, *chain[:4], *chain[4:]) * behind(f),
                                  1e3, 20e9)
    target = 1.1 * carried
    own, found = model_fit.amplifier_noise_level(target, 2000, chain, amplifier)
    assert found == pytest.approx(carried, rel=1e-9)
    total = math.sqrt(carried ** 2 + (own / 2000) ** 2 * model_fit.integrate(behind, 1e3, 20e9) ** 2)
    assert total == pytest.approx(target, rel=1e-9)
    # a chain that already carries more than the target leaves the amplifier silent
    assert model_fit.amplifier_noise_level(0.9 * carried, 2000, chain, amplifier)[0] == 0
    with pytest.raises(MeasureError, match="positive"):
        model_fit.amplifier_noise_level(0, 2000, chain, amplifier)


@pytest.mark.parametrize("f0, q", [(2.2e9, 0.68), (3e9, 0.5), (2e9, 0.4)])
def test_pole_pair_fit_recovers_the_pair(f0, q):
    freq = np.logspace(6, 10.3, 300)
    found = model_fit.fit_second_order(freq, model_fit.second_order(freq, f0, q))
    assert found == (pytest.approx(f0, rel=1e-3), pytest.approx(q, rel=1e-3))


@pytest.mark.parametrize("low, high", [(1e9, 4e9), (4e9, 1e9)])
def test_pole_pair_fit_of_two_real_poles_in_either_order(low, high):
    # two real poles are a pair at their geometric mean with q = sqrt(f1 f2) / (f1 + f2)
    freq = np.logspace(6, 10.3, 300)
    f0, q = model_fit.fit_second_order(freq, model_fit.two_pole(freq, low, high))
    assert f0 == pytest.approx(2e9, rel=1e-3)
    assert q == pytest.approx(0.4, rel=1e-3)


def test_pole_pair_fit_of_a_single_pole_fails():
    freq = np.logspace(6, 11, 300)
    with pytest.raises(MeasureError, match="out of reach"):
        model_fit.fit_second_order(freq, 1 / (1 + 1j * freq / 1e9))


def test_stepped_pole_pair_matches_the_continuous_one_in_band():
    freq = np.array([1e3, 1e8, 1e9, 2e9])
    stepped = model_fit.second_order_stepped(freq, 2.2e9, 0.68)
    assert stepped == pytest.approx(np.abs(model_fit.second_order(freq, 2.2e9, 0.68)), rel=0.01)
    assert stepped[0] == pytest.approx(1, rel=1e-9)
