import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from figures import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "model" / "rx_model.sv"


def build(folder, *sources):
    image = folder / "image.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return image


def simulate(image, *plusargs, folder):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True,
                          timeout=300)


@pytest.fixture(scope="module")
def selftest_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("selftest")
    return build(folder, ROOT / "rtl" / "selftest_seq.sv", MODEL, CASES / "selftest_tb.sv")


@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return build(folder, MODEL, ROOT / "model" / "model_bench.sv")


def self_test(image, offset_ua, comparator_mv=0.0):
    done = simulate(image, f"+model_params={CASES / 'params.txt'}", f"+offset_ua={offset_ua}",
                    f"+comparator_mv={comparator_mv}", folder=image.parent)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout + done.stderr
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M)}


@pytest.mark.parametrize("offset_ua, expected", [(4.0, 5), (-6.0, 10), (0.8, 7)])
def test_sequencer_finds_the_offset(selftest_image, offset_ua, expected):
    # code c adds (2c - 15) uA, so the search stops at the floor of (15 - offset) / 2
    result = self_test(selftest_image, offset_ua)
    assert (result["c1"], result["c2"], result["code"], result["pass"]) == (expected, expected, expected, 1)


def test_comparator_offset_averages_out(selftest_image):
    # 3 mV at 2.5 kohm is 1.2 uA, which moves the two orders to 4 and 6 and their mean back to 5
    result = self_test(selftest_image, 4.0, comparator_mv=3.0)
    assert (result["c1"], result["c2"], result["code"], result["pass"]) == (4, 6, 5, 1)


def test_offset_outside_the_window_fails(selftest_image):
    result = self_test(selftest_image, 12.0)
    assert (result["code"], result["pass"]) == (1, 0)


@pytest.mark.parametrize("case, message", [("missing.txt", "lacks parameters"),
                                           ("partial_test.txt", "lacks parameters"),
                                           ("garbled.txt", "not a name and a number"),
                                           ("absent.txt", "cannot open")])
def test_bad_parameter_file_is_fatal(bench_image, case, message):
    done = simulate(bench_image, f"+model_params={CASES / case}", "+prbs=7", "+bits=200", "+amplitude=1e-6",
                    folder=bench_image.parent)
    assert "FATAL" in done.stdout + done.stderr and message in done.stdout + done.stderr
    assert "model_bench_done" not in done.stdout


def test_no_parameter_file_is_fatal(bench_image):
    done = simulate(bench_image, "+prbs=7", "+bits=200", "+amplitude=1e-6", folder=bench_image.parent)
    assert "FATAL" in done.stdout + done.stderr and "model_params" in done.stdout + done.stderr


def test_sweep_gives_gain_and_two_pole_bandwidth(bench_image, tmp_path):
    # two poles at 1 GHz from 2500 ohm: 68 dBohm and 643 MHz
    frequencies = [10e6] + list(np.logspace(8.5, 9.3, 25))
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("".join(f"{f:.9e}\n" for f in frequencies))
    done = simulate(bench_image, f"+model_params={CASES / 'params.txt'}", f"+sweep={sweep}",
                    folder=bench_image.parent)
    assert done.returncode == 0, done.stdout
    freq, gain = [], []
    for line in done.stdout.splitlines():
        if line.startswith("sine "):
            numbers = [float(word) for word in line.split()[1:]]
            freq.append(numbers[0])
            gain.append(model_fit.sine_amplitude(dict(zip(("n", "s", "c", "ss", "sc", "cc", "v", "vs", "vc"),
                                                          numbers[1:]))))
    assert model_fit.value_at(freq, gain, 10e6) == pytest.approx(2500, rel=1e-3)
    expected = 1e9 * math.sqrt(math.sqrt(10 ** 0.3 * (1 + 1e-4) ** 2) - 1)
    assert model_fit.bandwidth(freq, gain) == pytest.approx(expected, rel=5e-3)


def record(image, case, amplitude, bits=600, noise=0):
    done = simulate(image, f"+model_params={CASES / case}", "+prbs=7", f"+bits={bits}", f"+amplitude={amplitude}",
                    f"+noise={noise}", "+seed=3", folder=image.parent)
    assert done.returncode == 0, done.stdout
    return model_bench.parse_record(done.stdout)


def test_limiter_levels(bench_image):
    # 400 uA at 2500 ohm would give 1 V; the limiter holds it at 0.2 tanh(5) V
    eye = record(bench_image, "params.txt", 400e-6)
    assert eye["high"] == pytest.approx(0.2 * math.tanh(5), rel=1e-3)
    assert eye["low"] == pytest.approx(-0.2 * math.tanh(5), rel=1e-3)
    assert eye["errors"] == 0


def test_small_signal_levels_follow_the_gain(bench_image):
    # poles at 20 GHz settle within the bit, so each level is the full Z times the current
    eye = record(bench_image, "fast.txt", 2e-6)
    assert eye["high"] - eye["low"] == pytest.approx(2 * 2500 * 2e-6, rel=1e-3)


def test_noise_level_matches_its_density(bench_image):
    # white 7 pA/rtHz with the f-squared corner at 1 GHz, through two poles at 1 GHz, integrated to 25 GHz
    eye = record(bench_image, "noisy.txt", 1e-12, bits=1500, noise=1)
    freq = np.logspace(3, math.log10(25e9), 20000)
    shape = np.abs(model_fit.two_pole(freq, 1e9, 1e9) * model_fit.high_pass(freq, 2e5)) ** 2
    variance = np.trapezoid(shape * 49e-24 * (1 + (freq / 1e9) ** 2), freq)
    expected = 2500 * math.sqrt(variance)
    assert (eye["sigma1"] + eye["sigma0"]) / 2 == pytest.approx(expected, rel=0.08)


def sine_lines(image, case, sweep):
    done = simulate(image, f"+model_params={CASES / case}", f"+sweep={sweep}", folder=image.parent)
    assert done.returncode == 0 and "model_bench_done" in done.stdout, done.stdout + done.stderr
    return [line for line in done.stdout.splitlines() if line.startswith("sine ")]


def test_sweep_needs_the_receive_path_alone(bench_image, tmp_path):
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("1e7\n6e8\n2e9\n")
    lines = sine_lines(bench_image, "receive.txt", sweep)
    assert len(lines) == 3
    assert lines == sine_lines(bench_image, "params.txt", sweep)


def test_record_needs_no_test_mode_group(bench_image):
    full = record(bench_image, "noisy.txt", 1e-6, bits=300, noise=1)
    assert record(bench_image, "noisy_receive.txt", 1e-6, bits=300, noise=1) == full
    # receive mode starts with the open-loop offset cancelled, so it moves nothing
    shifted = record(bench_image, "noisy_offset.txt", 1e-6, bits=300, noise=1)
    assert shifted["q"] == pytest.approx(full["q"], rel=1e-9)
    assert shifted["high"] == pytest.approx(full["high"], rel=1e-9)


def test_noise_without_its_shape_is_fatal(bench_image):
    done = simulate(bench_image, f"+model_params={CASES / 'receive.txt'}", "+prbs=7", "+bits=200", "+amplitude=1e-6",
                    "+noise=1", folder=bench_image.parent)
    assert "FATAL" in done.stdout + done.stderr and "no noise shape" in done.stdout + done.stderr
    assert "model_bench_done" not in done.stdout


def test_test_mode_without_its_parameters_is_fatal(tmp_path):
    image = build(tmp_path, MODEL, CASES / "comparator_edge_tb.sv")
    done = simulate(image, f"+model_params={CASES / 'noisy_receive.txt'}", folder=tmp_path)
    assert "FATAL" in done.stdout + done.stderr and "no test-mode parameters" in done.stdout + done.stderr
    assert "edge_done" not in done.stdout


def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        model_bench.parse_record("phase 0 1 2 3 4 5 6 7\n")
    with pytest.raises(MeasureError, match="not numeric"):
        model_bench.parse_record("phase 0 1 x 3 4 5 6 7\nmodel_bench_done\n")


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError, match="fields"):
        model_bench.parse_sweep("sine 1 2 3\nmodel_bench_done\n")
    with pytest.raises(MeasureError, match="frequencies"):
        model_bench.parse_sweep("model_bench_done\n")


def test_comparator_decides_on_the_falling_edge(tmp_path):
    # clk rises at 20 and 40 ns and falls at 30 and 50 ns; the delay is 0.2 ns and the input flips at 32 ns
    image = build(tmp_path, MODEL, CASES / "comparator_edge_tb.sv")
    done = simulate(image, f"+model_params={CASES / 'params.txt'}", folder=tmp_path)
    assert done.returncode == 0 and "edge_done" in done.stdout, done.stdout + done.stderr
    changes = [(float(time), value) for time, value in re.findall(r"^change (\S+) (\S)$", done.stdout, re.M)]
    assert changes == [(0.0, "0"), (pytest.approx(30.2, abs=1e-3), "1"), (pytest.approx(50.2, abs=1e-3), "0")]


def sweep_gains(done, kind):
    freq, gain = [], []
    for line in done.stdout.splitlines():
        if line.startswith(kind + " "):
            numbers = [float(word) for word in line.split()[1:]]
            freq.append(numbers[0])
            gain.append(model_fit.sine_amplitude(dict(zip(("n", "s", "c", "ss", "sc", "cc", "v", "vs", "vc"),
                                                          numbers[1:]))))
    return freq, gain


def test_amplifier_sweep_adds_its_gain_and_poles(bench_image, tmp_path):
    # two poles at 1 GHz and two at 2 GHz from 2500 ohm and a gain of 50: 102 dBohm and 570 MHz
    frequencies = [10e6] + list(np.logspace(8.5, 9.3, 25))
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("".join(f"{f:.9e}\n" for f in frequencies))
    done = simulate(bench_image, f"+model_params={CASES / 'lim.txt'}", f"+sweep={sweep}", folder=bench_image.parent)
    assert done.returncode == 0 and "model_bench_done" in done.stdout, done.stdout
    freq, gain = sweep_gains(done, "line")
    assert len(freq) == len(frequencies)
    assert model_fit.value_at(freq, gain, 10e6) == pytest.approx(2500 * 50, rel=1e-3)
    fine = np.logspace(8, 10, 20001)
    response = np.abs(model_fit.two_pole(fine, 1e9, 1e9) * model_fit.two_pole(fine, 2e9, 2e9))
    expected = fine[np.argmax(response < 10 ** (-3 / 20) * np.abs(model_fit.two_pole(10e6, 1e9, 1e9)
                                                                   * model_fit.two_pole(10e6, 2e9, 2e9)))]
    assert model_fit.bandwidth(freq, gain) == pytest.approx(expected, rel=5e-3)
    # the buffer's own sweep keeps its two poles at 1 GHz
    freq, gain = sweep_gains(done, "sine")
    assert model_fit.bandwidth(freq, gain) == pytest.approx(1e9 * math.sqrt(math.sqrt(10 ** 0.3 * (1 + 1e-4) ** 2) - 1),
                                                            rel=5e-3)


def test_linear_sweep_prints_no_amplifier(bench_image, tmp_path):
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("1e7\n6e8\n")
    done = simulate(bench_image, f"+model_params={CASES / 'receive.txt'}", f"+sweep={sweep}", folder=bench_image.parent)
    assert "line " not in done.stdout and len(sweep_gains(done, "sine")[0]) == 2


def test_amplifier_limits_at_its_own_level(tmp_path):
    # at rest the residual 1 mV times 50 sits at the output; 20 uA gives 49 mV at the buffer and about 2.5 V
    # before the amplifier's limit, held at 0.3 V, not at the buffer's 0.2 V
    image = build(tmp_path, MODEL, CASES / "lim_tb.sv")
    done = simulate(image, f"+model_params={CASES / 'lim_fast.txt'}", folder=tmp_path)
    assert done.returncode == 0 and "lim_done" in done.stdout, done.stdout + done.stderr
    levels = {name: (float(buffer), float(line))
              for name, buffer, line in re.findall(r"^(rest|high|low) (\S+) (\S+)$", done.stdout, re.M)}
    assert levels["rest"][1] == pytest.approx(0.05, rel=1e-4)
    assert levels["high"][0] == pytest.approx(0.2 * math.tanh(0.25), rel=5e-3)
    assert levels["high"][1] == pytest.approx(0.3, rel=1e-4)
    assert levels["low"][1] == pytest.approx(-0.3, rel=1e-4)


def test_amplifier_levels_follow_its_gain(bench_image):
    # 1 uA gives +-2.5 mV at the buffer, +-125 mV before the limit about the residual offset times the gain
    done = simulate(bench_image, f"+model_params={CASES / 'lim_fast.txt'}", "+prbs=7", "+bits=600",
                    "+amplitude=1e-6", "+noise=0", folder=bench_image.parent)
    assert done.returncode == 0, done.stdout
    buffer = model_bench.parse_record(done.stdout)
    line = model_bench.parse_record(done.stdout, "linephase")
    assert line["errors"] == 0
    assert line["high"] - line["low"] == pytest.approx(50 * (buffer["high"] - buffer["low"]), rel=0.01)
    assert 0.04 < (line["high"] + line["low"]) / 2 < 0.07


def test_amplifier_high_pass_follows_its_corner(bench_image, tmp_path):
    # a sine at the amplifier's 2 MHz corner comes out 3 dB below one at 200 MHz, against the buffer's own
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("2e6\n2e8\n")
    done = simulate(bench_image, f"+model_params={CASES / 'lim_fast.txt'}", f"+sweep={sweep}",
                    folder=bench_image.parent)
    _, gain = sweep_gains(done, "line")
    _, buffer = sweep_gains(done, "sine")
    assert (gain[0] / gain[1]) / (buffer[0] / buffer[1]) == pytest.approx(1 / math.sqrt(2), rel=0.02)


def pooled_sigma(text, kind):
    """rms spread of ones and zeros about their own means, pooled over the record's 80 phases."""
    total, count = 0.0, 0
    for line in text.splitlines():
        if line.startswith(kind + " "):
            n1, sum1, square1, n0, sum0, square0 = (float(word) for word in line.split()[2:8])
            total += square1 - sum1 ** 2 / n1 + square0 - sum0 ** 2 / n0
            count += n1 + n0
    return math.sqrt(total / count)


def test_amplifier_record_spread_follows_its_poles_and_own_noise(bench_image):
    # the chain's draws behind the amplifier's two poles at 2 GHz, and its own 10 nV/rtHz behind the same poles
    done = simulate(bench_image, f"+model_params={CASES / 'lim_noisy.txt'}", "+prbs=7", "+bits=1500",
                    "+amplitude=1e-12", "+noise=1", "+seed=3", folder=bench_image.parent)
    assert done.returncode == 0, done.stdout
    freq = np.logspace(3, math.log10(25e9), 20000)
    amplifier = model_fit.amplifier_response(freq, 2e9, 0.5, 5e4) ** 2
    chain = (2500 * 7e-12) ** 2 * model_fit.model_response(freq, 1e9, 1e9, 2e5) ** 2 \
        * (1 + model_fit.rising_shape(freq, 1e9))
    expected = math.sqrt(np.trapezoid(chain * amplifier + 1e-16 * amplifier, freq) / np.trapezoid(chain, freq))
    ratio = pooled_sigma(done.stdout, "linephase") / pooled_sigma(done.stdout, "phase") / 50
    assert ratio == pytest.approx(expected, rel=0.03)


def test_amplifier_noise_missing_is_fatal(bench_image, tmp_path):
    quiet = tmp_path / "quiet.txt"
    quiet.write_text((CASES / "lim_noisy.txt").read_text().replace("lim_noise_v_rthz", "# lim_noise_v_rthz"))
    done = simulate(bench_image, f"+model_params={quiet}", "+prbs=7", "+bits=200", "+amplitude=1e-6", "+noise=1",
                    folder=bench_image.parent)
    assert "FATAL" in done.stdout + done.stderr and "no noise of the limiting amplifier" in done.stdout + done.stderr
    done = simulate(bench_image, f"+model_params={quiet}", "+prbs=7", "+bits=200", "+amplitude=1e-6", "+noise=0",
                    folder=bench_image.parent)
    assert "model_bench_done" in done.stdout


def test_amplifier_group_in_part_is_fatal(bench_image):
    done = simulate(bench_image, f"+model_params={CASES / 'lim_partial.txt'}", "+prbs=7", "+bits=200",
                    "+amplitude=1e-6", "+noise=0", folder=bench_image.parent)
    assert "FATAL" in done.stdout + done.stderr and "lacks parameters" in done.stdout + done.stderr
    assert "model_bench_done" not in done.stdout


def test_record_without_amplifier_prints_no_line():
    with pytest.raises(MeasureError, match="0 of 80 linephase"):
        model_bench.parse_record("phase 0 1 2 3 4 5 6 7\nmodel_bench_done\n", "linephase")


def test_sweep_without_amplifier_lines_fails():
    text = "".join(f"sine {f:.9e} 100 0 0 50 0 50 0 50 0\n" for f in model_bench.SWEEP_HZ) + "model_bench_done\n"
    assert len(model_bench.parse_sweep(text)[0]) == len(model_bench.SWEEP_HZ)
    with pytest.raises(MeasureError, match="gave 0 of 72 line frequencies"):
        model_bench.parse_sweep(text, "line")


def test_amplifier_pole_pair_with_peaking(bench_image, tmp_path):
    # a pair at 1.5 GHz with q of 0.9 peaks by 0.7 dB near 0.93 GHz; the chain's poles at 20 GHz stay out of the way,
    # and no offset, whose operating point on the limit would lower the gain
    params = tmp_path / "peaking.txt"
    params.write_text((CASES / "lim_fast.txt").read_text().replace("lim_f0_hz 20e9", "lim_f0_hz 1.5e9")
                      .replace("lim_q 0.5", "lim_q 0.9").replace("lim_fu_hz 2e6", "lim_fu_hz 5e4")
                      .replace("lim_offset_v 1e-3", "lim_offset_v 0"))
    frequencies = [1e7, 5e8, 1.1e9, 1.5e9, 3e9]
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("".join(f"{f:.9e}\n" for f in frequencies))
    done = simulate(bench_image, f"+model_params={params}", f"+sweep={sweep}", folder=bench_image.parent)
    _, line = sweep_gains(done, "line")
    _, buffer = sweep_gains(done, "sine")
    measured = np.array(line) / np.array(buffer) / 50
    expected = model_fit.second_order_stepped(frequencies, 1.5e9, 0.9)
    assert measured == pytest.approx(expected, rel=2e-3)
    assert measured[2] > 1.05
