#!/usr/bin/env python3
"""Eye opening and bit errors of a differential output over the PRBS7 record of the transient benches."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402
from figures import MeasureError, load_waveform, read_figures, report  # noqa: E402

def longest_run(flags):
    """Start and length of the longest run of true flags."""
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


def eye(t, v, bits, first, ui, swing=None, span_ui=3, steps_per_ui=80):
    """Sample bit k at first + k*ui + phase for phases over span_ui bits, which covers the chain's latency.

    vertical_pct: the best opening (lowest one less highest zero) as a share of the ideal swing, where one is given.
    width_ui: the longest stretch of phases at which every one lies above 0 and every zero below.
    bit_errors: wrong decisions at 0, sampled in the middle of that stretch (at the best opening if none).
    """
    bits = np.asarray(bits, dtype=int)
    if swing is not None and swing <= 0:
        raise MeasureError(f"ideal swing {swing} is not positive")
    if bits.min() == bits.max():
        raise MeasureError("the pattern has only one level")
    step = ui / steps_per_ui
    phases = np.arange(span_ui * steps_per_ui) * step
    end = first + (len(bits) - 1) * ui + phases[-1]
    if t[0] > first or t[-1] < end:
        raise MeasureError(f"waveform covers {t[0]:.4g} to {t[-1]:.4g} s, the record needs {first:.4g} to {end:.4g} s")
    instants = first + np.arange(len(bits))[:, None] * ui + phases[None, :]
    samples = np.interp(instants, t, v)
    ones, zeros = samples[bits == 1], samples[bits == 0]
    opening = ones.min(axis=0) - zeros.max(axis=0)
    clear = (ones.min(axis=0) > 0) & (zeros.max(axis=0) < 0)
    start, length = longest_run(clear)
    best = int(np.argmax(opening))
    centre = start + length // 2 if length else best
    decided = (samples[:, centre] > 0).astype(int)
    result = {
        "width_ui": min(length * step / ui, 1.0),
        "bit_errors": int(np.sum(decided != bits)),
        "phase_ps": phases[best] * 1e12,
    }
    if swing is not None:
        result["vertical_pct"] = 100.0 * opening[best] / swing
    return result


def measure(wave, log, selftest=False):
    """The eye against the ideal swing, or for the chain, whose co-simulation allows no .ac, errors alone."""
    figures = read_figures(log, ["st_done", "st_pass"] if selftest else ["z_ohm", "x_ua"])
    t, v = load_waveform(wave)
    first = prbs.START_NS * 1e-9 + prbs.LEAD_BITS * prbs.UI_PS * 1e-12
    swing = None if selftest else 2 * figures["x_ua"] * 1e-6 * abs(figures["z_ohm"])
    result = eye(t, v, prbs.prbs7(127), first, prbs.UI_PS * 1e-12, swing)
    if selftest:
        failed = figures["st_done"] < 0.5 or figures["st_pass"] < 0.5
        result["errors"] = result["bit_errors"] + int(failed)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True, help="wrdata file of v(outp)-v(outn)")
    parser.add_argument("--log", required=True, help="simulator log with z_ohm and x_ua, or with --selftest st_done and st_pass")
    parser.add_argument("--selftest", action="store_true", help="chain mode: bit errors plus one for a self-test that fails or does not finish")
    args = parser.parse_args(argv)
    return report(lambda: measure(args.wave, args.log, args.selftest))


if __name__ == "__main__":
    sys.exit(main())
