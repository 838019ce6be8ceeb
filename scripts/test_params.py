#!/usr/bin/env python3
"""Test-mode parameters of the real-number model from transistor runs at the bench's corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BITS = 4
# printed with the parameters but kept out of the model's file
FIGURES_ONLY = ("staircase_residual_v", "comparator_residual_v")
CODES = 1 << BITS
STEP_CODES = (7, 8)


class MeasureError(Exception):
    pass


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            found[name] = number
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def fit_staircase(vod):
    """Offset and per-bit steps of a full 16-code staircase, least squares.

    The codes form a full factorial of the four bits, so each bit's least-squares step is the
    mean output with the bit set less the mean with it clear.
    """
    if len(vod) != CODES:
        raise MeasureError(f"staircase has {len(vod)} codes, not {CODES}")
    steps = []
    for bit in range(BITS):
        high = [v for code, v in enumerate(vod) if code_bits(code)[bit]]
        low = [v for code, v in enumerate(vod) if not code_bits(code)[bit]]
        steps.append(sum(high) / len(high) - sum(low) / len(low))
    intercept = sum(vod) / CODES - sum(steps) / 2
    residual = max(abs(v - intercept - sum(s * b for s, b in zip(steps, code_bits(code))))
                   for code, v in enumerate(vod))
    return intercept, steps, residual


def step_gain(plus, minus, step_a):
    gains = [(p - m) / (2 * step_a) for p, m in zip(plus, minus)]
    if not gains:
        raise MeasureError("no bench current step")
    return sum(gains) / len(gains)


def dac_parameters(vod, plus, minus, step_a):
    """Test-mode gain, dac currents and open-loop offset, all referred to i_d.

    Each cell steers its current to one input or the other, so raising bit k moves i_d by twice
    the cell current and code 0 sits at minus half the sum of the steps.
    """
    z_test = step_gain(plus, minus, step_a)
    if z_test == 0:
        raise MeasureError("bench current step gave no output change")
    intercept, steps, residual = fit_staircase(vod)
    bits = [step / z_test for step in steps]
    zero = -sum(bits) / 2
    return {
        "z_test_ohm": z_test,
        "dac_zero_a": zero,
        **{f"dac_bit_a_{bit}": value for bit, value in enumerate(bits)},
        "open_offset_a": intercept / z_test - zero,
        "staircase_residual_v": residual,
    }


def comparator_parameters(found):
    low, high, delay, noise, failed = need(
        found, ["threshold_low_v", "threshold_high_v", "delay_s", "noise_v", "failed_measures"],
        "comparator deck")
    if failed != 0:
        raise MeasureError(f"comparator deck: {failed:g} measures failed")
    if delay <= 0 or noise <= 0:
        raise MeasureError("comparator deck: delay or noise not positive")
    # q rises once v_od passes the swap-low threshold, so the offset is its negative
    return {
        "comparator_offset_v": -low,
        "comparator_noise_v": noise,
        "comparator_delay_s": delay,
        "comparator_residual_v": (low + high) / 2,
    }


def staircase_from(found):
    vod = need(found, [f"vod_code{code}" for code in range(CODES)], "dac deck")
    plus = need(found, [f"vod_step_plus{code}" for code in STEP_CODES], "dac deck")
    minus = need(found, [f"vod_step_minus{code}" for code in STEP_CODES], "dac deck")
    (step_a,) = need(found, ["step_a"], "dac deck")
    return vod, plus, minus, step_a


def run_deck(name, folder, header, netlist):
    """Writes the committed deck with the corner's header and cells, and runs it."""
    source = (DECKS / name).read_text().splitlines()
    lines = [source[0], f".include {header}", f".include {netlist}",
             f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}"]
    for line in source[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {(DECKS / match.group(1)).resolve()}"
        lines.append(line)
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    log = folder / (deck.stem + ".log")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise MeasureError(f"{name} failed, see {log}")
    return run.stdout


def write_parameters(path, parameters, corner):
    lines = [f"# test-mode parameters at {corner}, written by scripts/test_params.py"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items() if name not in FIGURES_ONLY]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run inside a signoff command bench", file=sys.stderr)
        return 1

    try:
        staircase = figures(run_deck("dac_staircase.sp", folder, header, netlist))
        comparator = figures(run_deck("comparator_threshold.sp", folder, header, netlist))
        parameters = dac_parameters(*staircase_from(staircase))
        parameters.update(comparator_parameters(comparator))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_parameters(args.out, parameters, corner)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
