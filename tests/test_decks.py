import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path("tests") / "cases" / "decks"
FAULTS = ROOT / "tests" / "faults"


def run_deck(tmp_path, deck, fault=None):
    """Run a test deck against a copy of the benches' includes, with a planted bug if given; return its figures."""
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    shutil.copytree(ROOT / "benches", tmp_path / "benches", ignore=shutil.ignore_patterns("*.sp"))
    shutil.copytree(ROOT / DECKS, tmp_path / DECKS)
    if fault:
        patch = (FAULTS / f"{fault}.patch").read_text()
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], input=patch, text=True, check=True)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / DECKS / deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.stdout


def figures(output):
    """The last value printed under each name, and the device named after 'on' where there is one."""
    values, devices = {}, {}
    for name, value, device in re.findall(r"(?m)^(\w+) = (\S+)(?: on (.+))?$", output):
        values[name] = float(value)
        if device:
            devices[name] = device
    return values, devices


def two_pole_loop(a0=200, rx=1e3, rf=1e3, f1=1e6, f2=30e6):
    """Crossover and phase margin of a0*rx/(rx + rf)/((1 + jf/f1)(1 + jf/f2)), as the loop_gain deck builds it."""
    t0 = a0 * rx / (rx + rf)
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))


def test_loop_gain_known_phase_margin(tmp_path):
    fc, margin = two_pole_loop()
    values, _ = figures(run_deck(tmp_path, "loop_gain.sp"))
    assert values["fc_mhz"] == pytest.approx(fc / 1e6, rel=0.005)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("fault", ["loop_gain_voltage_only", "loop_gain_sign"])
def test_loop_gain_fault_misses(tmp_path, fault):
    _, margin = two_pole_loop()
    values, _ = figures(run_deck(tmp_path, "loop_gain.sp", fault))
    assert "pm_deg" not in values or abs(values["pm_deg"] - margin) > 3


def test_open_loop_offset_both_signs(tmp_path):
    values, _ = figures(run_deck(tmp_path, "open_loop.sp"))
    assert values["open_case0_ua"] == pytest.approx(3.0, rel=1e-6)
    assert values["open_case1_ua"] == pytest.approx(-5.0, rel=1e-6)
    assert values["ztest_case0_kohm"] == pytest.approx(2.0, rel=1e-6)
    assert values["ztest_case1_kohm"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("fault", ["open_loop_dropped_term", "open_loop_sign"])
def test_open_loop_fault_misses(tmp_path, fault):
    values, _ = figures(run_deck(tmp_path, "open_loop.sp", fault))
    assert (values["open_case0_ua"], values["open_case1_ua"]) != (pytest.approx(3.0, abs=0.1), pytest.approx(-5.0, abs=0.1))


def test_worst_shift_in_both_orders(tmp_path):
    # 3 mV where the first order is the larger, then 7 mV where the second is
    output = run_deck(tmp_path, "worst_shift.sp")
    assert re.findall(r"(?m)^shift_mv = (\S+)$", output) == ["3", "7"]


def test_worst_shift_fault_misses(tmp_path):
    output = run_deck(tmp_path, "worst_shift.sp", "worst_shift_first_order")
    assert re.findall(r"(?m)^shift_mv = (\S+)$", output) == ["3", "1"]


def test_smallest_margin_and_its_device(tmp_path):
    values, devices = figures(run_deck(tmp_path, "worst_shift.sp"))
    assert (values["margin_case0_mv"], devices["margin_case0_mv"]) == (80, "b")
    assert (values["margin_case1_mv"], devices["margin_case1_mv"]) == (60, "a")
    assert (values["margin_min_mv"], devices["margin_min_mv"]) == (60, "a in case 1")


def test_smallest_margin_fault_misses(tmp_path):
    values, _ = figures(run_deck(tmp_path, "worst_shift.sp", "smallest_margin_largest"))
    assert (values["margin_case0_mv"], values["margin_case1_mv"]) != (80, 60)


def test_missing_include_gives_no_figure(tmp_path):
    shutil.copytree(ROOT / DECKS, tmp_path / DECKS)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / DECKS / "open_loop.sp")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert not re.search(r"(?m)^open_case0_ua = \S", result.stdout)


def one_pole_highpass(a0=6, rx=1e3, rf=1e3, f1=1e3):
    """Where |1 + T| falls to sqrt(2) for T = t0/(1 + jf/f1), as the highpass deck builds it."""
    t0 = a0 * rx / (rx + rf)
    return f1 * math.sqrt((1 + t0) ** 2 - 2)


def test_highpass_known_corner(tmp_path):
    # a loop gain of 3 puts the corner at sqrt(14) times the pole, 3.742 kHz
    values, _ = figures(run_deck(tmp_path, "highpass.sp"))
    assert values["hp_khz"] == pytest.approx(one_pole_highpass() / 1e3, rel=0.005)


def test_highpass_fault_misses(tmp_path):
    values, _ = figures(run_deck(tmp_path, "highpass.sp", "highpass_sign"))
    assert "hp_khz" not in values or values["hp_khz"] != pytest.approx(one_pole_highpass() / 1e3, rel=0.1)


def test_highpass_without_a_crossing_gives_no_figure(tmp_path):
    # a loop gain of 0.3 never takes |1 + T| up to sqrt(2), so the measure fails and no figure is printed
    shutil.copytree(ROOT / "benches", tmp_path / "benches", ignore=shutil.ignore_patterns("*.sp"))
    shutil.copytree(ROOT / DECKS, tmp_path / DECKS)
    deck = tmp_path / DECKS / "highpass.sp"
    deck.write_text(deck.read_text().replace(".param a0=6 ", ".param a0=0.6 "))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert not re.search(r"(?m)^hp_khz = \S", result.stdout)
