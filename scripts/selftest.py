#!/usr/bin/env python3
"""Open-loop offset from the forced-code staircase, and the self-test code's distance from it."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import MeasureError, load_waveform, read_figures, report  # noqa: E402

CODES = 16
LSB_UA = 2.0


def staircase(t, v, start, step, settle=0.6):
    """Mean output over the last part of each code's hold, codes 0 to 15 from start."""
    levels = []
    for code in range(CODES):
        begin, end = start + (code + settle) * step, start + (code + 1) * step
        inside = (t >= begin) & (t <= end)
        if t[0] > begin or t[-1] < end or inside.sum() < 2:
            raise MeasureError(f"the waveform does not cover code {code} ({begin:.4g} to {end:.4g} s)")
        levels.append(float(np.mean(v[inside])))
    return np.array(levels)


def crossing(levels):
    """Code at which the output crosses zero going up, by straight-line interpolation.

    A DAC code adds (2c - 15) uA to i_d, so the output rises with the code; the open-loop offset
    as a code is where the DAC cancels it.
    """
    for code in range(CODES - 1):
        low, high = levels[code], levels[code + 1]
        if low <= 0 < high:
            return code + (-low) / (high - low)
    raise MeasureError("the staircase has no rising zero crossing, so the offset is outside the DAC range or the sign is wrong")


def gain_kohm(levels):
    """Transimpedance as the tester reads it, from the DC output at codes 4 and 11."""
    return (levels[11] - levels[4]) / ((11 - 4) * LSB_UA * 1e-6) / 1e3


def judge(levels, code):
    """The search brackets its threshold between code and code + 1, so code + 0.5 is its estimate."""
    return abs(code + 0.5 - crossing(levels))


def measure(wave, log, runs):
    names = ["step_ns"] + [f"{name}{run}" for run in range(1, runs + 1) for name in ("stair_ns", "st_done", "st_code")]
    figures = read_figures(log, names)
    t, v = load_waveform(wave)
    result, errors = {}, []
    for run in range(1, runs + 1):
        if figures[f"st_done{run}"] < 0.5:
            raise MeasureError(f"self-test {run} did not finish")
        levels = staircase(t, v, figures[f"stair_ns{run}"] * 1e-9, figures["step_ns"] * 1e-9)
        result[f"offset_code{run}"] = crossing(levels)
        result[f"gain_kohm{run}"] = gain_kohm(levels)
        result[f"steps_down{run}"] = int(np.sum(np.diff(levels) <= 0))
        errors.append(judge(levels, figures[f"st_code{run}"]))
    result["code_error_lsb"] = max(errors)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True, help="wrdata file of v(outp)-v(outn)")
    parser.add_argument("--log", required=True, help="simulator log with step_ns and, for each run, stair_nsN, st_doneN, st_codeN")
    parser.add_argument("--runs", type=int, default=2, help="staircase and sequence pairs in the record")
    args = parser.parse_args(argv)
    return report(lambda: measure(args.wave, args.log, args.runs))


if __name__ == "__main__":
    sys.exit(main())
