#!/usr/bin/env python3
"""Eye opening, edges and bit errors of a differential output over the PRBS7 record of the transient benches."""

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


def eye(t, v, bits, first, ui, swing=None, span_ui=3, steps_per_ui=80, absolute=False, edges=False):
    """Sample bit k at first + k*ui + phase for phases over span_ui bits, which covers the chain's latency.

    vertical_pct: the best opening (lowest one less highest zero) as a share of the ideal swing, where one is given.
    width_ui: the longest stretch of phases at which every one lies above 0 and every zero below.
    bit_errors: wrong decisions at 0, sampled in the middle of that stretch (at the best opening if none).
    vertical_mv: with absolute, the best opening in mV.
    rise_ps, fall_ps: with edges, the slowest 20-80 % edges between the mean levels of ones and zeros in the middle
    of the stretch.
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
    if absolute:
        result["vertical_mv"] = 1e3 * opening[best]
    if edges:
        if not length:
            raise MeasureError("the eye is closed, so its edges have no sampling phase to lie between")
        high, low = ones[:, centre].mean(), zeros[:, centre].mean()
        rise, fall = edge_times(t, v, bits, first + phases[centre], ui, high, low)
        result.update({"rise_ps": rise * 1e12, "fall_ps": fall * 1e12, "high_mv": 1e3 * high, "low_mv": 1e3 * low})
    return result


def crossing(t, v, index, level):
    """Time at which v passes level between samples index - 1 and index."""
    t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_times(t, v, bits, sample, ui, high, low, lower=0.2, upper=0.8):
    """Slowest 20-80 % rise and slowest fall of the record, between levels taken from the record itself.

    The change from bit k - 1 to bit k is looked for between their sampling instants, sample + (k - 1) ui and
    sample + k ui: the first pass of the far level, and the last pass of the near level before it. A falling
    edge is measured on the negated waveform.
    """
    if not high > low:
        raise MeasureError(f"the level of ones ({high:g} V) is not above that of zeros ({low:g} V)")
    levels = {1: (low + lower * (high - low), low + upper * (high - low)),
              0: (-(low + upper * (high - low)), -(low + lower * (high - low)))}
    worst = {1: 0.0, 0: 0.0}
    for index in range(1, len(bits)):
        bit = int(bits[index])
        if bit == bits[index - 1]:
            continue
        near, far = levels[bit]
        signed = v if bit else -v
        first, last = np.searchsorted(t, [sample + (index - 1) * ui, sample + index * ui])
        window = signed[first:last + 1]
        kind = "rising" if bit else "falling"
        where = f"{(sample + index * ui) * 1e9:.4g} ns"
        reached = np.nonzero(window[1:] >= far)[0]
        if not len(reached):
            raise MeasureError(f"the {kind} edge before {where} never passes its far level")
        end = first + 1 + reached[0]
        below = np.nonzero(signed[first:end] <= near)[0]
        if not len(below):
            raise MeasureError(f"the {kind} edge before {where} starts beyond its near level")
        begin = first + below[-1] + 1
        span = crossing(t, signed, end, far) - crossing(t, signed, begin, near)
        worst[bit] = max(worst[bit], span)
    if not worst[1] or not worst[0]:
        raise MeasureError("the record holds no rising or no falling edge")
    return worst[1], worst[0]


def measure(wave, log, selftest=False, absolute=False, edges=False):
    """The eye against the ideal swing, in mV for a limited line, or for the chain, whose co-simulation allows no
    .ac, errors alone."""
    if selftest:
        names = ["st_done", "st_pass"]
    else:
        names = ["x_ua"] if absolute else ["z_ohm", "x_ua"]
    figures = read_figures(log, names)
    t, v = load_waveform(wave)
    first = prbs.START_NS * 1e-9 + prbs.LEAD_BITS * prbs.UI_PS * 1e-12
    swing = None if selftest or absolute else 2 * figures["x_ua"] * 1e-6 * abs(figures["z_ohm"])
    result = eye(t, v, prbs.prbs7(127), first, prbs.UI_PS * 1e-12, swing, absolute=absolute, edges=edges)
    if selftest:
        failed = figures["st_done"] < 0.5 or figures["st_pass"] < 0.5
        result["errors"] = result["bit_errors"] + int(failed)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True, help="wrdata file of v(outp)-v(outn)")
    parser.add_argument("--log", required=True, help="simulator log with z_ohm and x_ua, or with --selftest st_done and st_pass")
    parser.add_argument("--selftest", action="store_true", help="chain mode: bit errors plus one for a self-test that fails or does not finish")
    parser.add_argument("--absolute", action="store_true",
                        help="limited line: the opening in mV, with x_ua alone from the log")
    parser.add_argument("--edges", action="store_true", help="the slowest 20-80 %% rise and fall of the record")
    args = parser.parse_args(argv)
    if args.selftest and args.absolute:
        parser.error("--selftest and --absolute exclude each other")
    return report(lambda: measure(args.wave, args.log, args.selftest, args.absolute, args.edges))


if __name__ == "__main__":
    sys.exit(main())
