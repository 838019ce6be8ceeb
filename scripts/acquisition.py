#!/usr/bin/env python3
"""Settling of the differential output from power-up and after test mode is left, worst of the two input orders."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import MeasureError, load_waveform, read_figures, report  # noqa: E402

BAND = 1e-3
ORDERS = ("p", "n")


def settle_time(t, v, start, stop, final, band=BAND, hold=None):
    """Time from start to the last exit of v from final +- band within [start, stop].

    The output must lie inside the band at stop and for at least hold before it (a fifth of the window
    by default), or the window is too short to show that it settled.
    """
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"waveform covers {t[0]:.4g} to {t[-1]:.4g} s, the window needs {start:.4g} to {stop:.4g} s")
    hold = 0.2 * (stop - start) if hold is None else hold
    inside = (t >= start) & (t <= stop)
    times, error = t[inside], np.abs(v[inside] - final)
    if len(times) < 10:
        raise MeasureError(f"{len(times)} points between {start:.4g} and {stop:.4g} s")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"output is {1e3 * error[-1]:.3g} mV from its final value at {stop:.4g} s")

    # interpolate the crossing of the band edge
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    if stop - crossing < hold:
        raise MeasureError(f"output settles {1e6 * (stop - crossing):.3g} us before the end of its window, "
                           f"less than the {1e6 * hold:.3g} us needed to show it settled")
    return crossing - start


def measure(log, waves, band=BAND):
    if not band > 0:
        raise MeasureError(f"settling band of {band} V is not positive")
    if len(waves) != len(ORDERS):
        raise MeasureError(f"{len(waves)} waveforms given, one for each input order is needed")
    names = ["test_on_us", "test_off_us"] + [f"vod_final_{order}_mv" for order in ORDERS]
    figures = read_figures(log, names)
    test_on, test_off = figures["test_on_us"] * 1e-6, figures["test_off_us"] * 1e-6
    if not 0 < test_on < test_off:
        raise MeasureError(f"test mode from {test_on:.4g} to {test_off:.4g} s is not a window after power-up")

    result = {}
    for order, wave in zip(ORDERS, waves):
        t, v = load_waveform(wave)
        final = figures[f"vod_final_{order}_mv"] * 1e-3
        result[f"powerup_{order}_us"] = 1e6 * settle_time(t, v, 0.0, test_on, final, band)
        result[f"test_exit_{order}_us"] = 1e6 * settle_time(t, v, test_off, t[-1], final, band)
    result["powerup_us"] = max(result[f"powerup_{order}_us"] for order in ORDERS)
    result["test_exit_us"] = max(result[f"test_exit_{order}_us"] for order in ORDERS)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", required=True, help="simulator log with the test-mode times and each order's final output")
    parser.add_argument("--wave", required=True, action="append",
                        help="wrdata file of v(outp)-v(outn), 100 uA on inp first, then on inn")
    parser.add_argument("--band-mv", type=float, default=1e3 * BAND,
                        help="half-width of the band around the final value (default 1 mV)")
    args = parser.parse_args(argv)
    return report(lambda: measure(args.log, args.wave, 1e-3 * args.band_mv))


if __name__ == "__main__":
    sys.exit(main())
