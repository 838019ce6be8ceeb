#!/usr/bin/env python3
"""Integrated output noise of the offset loop's transistors and the two sinks, from ngspice's noise summary."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import MeasureError, read_figures, report  # noqa: E402

DEVICE = re.compile(r"(?m)^onoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+ = (\S+)\s*$")
LOOP = re.compile(r"^x1\.(xloop\.|xin\.xms[pn]$)")


def loop_noise(text):
    """Root of the summed squares of the loop's per-device output noise, and the total."""
    devices = DEVICE.findall(text)
    if not devices:
        raise MeasureError("no per-device noise summary in the log (run .noise with points per summary)")
    try:
        power = sum(float(value) ** 2 for name, value in devices if LOOP.match(name))
    except ValueError as error:
        raise MeasureError(f"unreadable noise value: {error}") from None
    if not any(LOOP.match(name) for name, _ in devices):
        raise MeasureError("the summary lists no device of the offset loop")
    return math.sqrt(power)


def measure(log):
    figures = read_figures(log, ["z_ohm", "vn_uv"])
    loop = loop_noise(Path(log).read_text(errors="replace"))
    return {
        "loop_noise_na": loop / figures["z_ohm"] * 1e9,
        "loop_share_pct": 100.0 * (loop / (figures["vn_uv"] * 1e-6)) ** 2,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", required=True, help="simulator log with z_ohm, vn_uv and the printed noise summary")
    args = parser.parse_args(argv)
    return report(lambda: measure(args.log))


if __name__ == "__main__":
    sys.exit(main())
