#!/usr/bin/env python3
"""PNG plots of the datasheet from a sign-off run's curves, drawn with ImageMagick (magick), since matplotlib is not installed."""

import argparse
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import eye as eye_measure  # noqa: E402
import prbs  # noqa: E402
import selftest  # noqa: E402
from figures import MeasureError, load_waveform, read_figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "#000000", "ss_cold": "#1f5fbf", "ss_hot": "#7f3fbf", "ff_cold": "#2f9f4f", "ff_hot": "#d04020"}
FONT = "DejaVu-Sans"


# curves

def load_columns(path, minimum_points=10):
    """Frequency and value columns of a wrdata file."""
    return load_waveform(path, minimum_points)


def transimpedance_curve(folder):
    """Frequency in Hz and |Z| in dBohm."""
    frequency, magnitude = load_columns(Path(folder) / "transimpedance.dat")
    if np.any(magnitude <= 0):
        raise MeasureError(f"{folder}: a transimpedance that is not positive")
    return frequency, 20 * np.log10(magnitude)


def input_noise_curve(folder):
    """Frequency in Hz and input-referred density in pA/rtHz: output density over |Z(10 MHz)| of the same run."""
    frequency, density = load_columns(Path(folder) / "noise_density.dat")
    z_ohm = read_figures(Path(folder) / "run.log", ["z_ohm"])["z_ohm"]
    if z_ohm <= 0:
        raise MeasureError(f"{folder}: z_ohm = {z_ohm} is not positive")
    return frequency, density / z_ohm * 1e12


def eye_traces(folder, span_ui=2, limited=False):
    """Traces of the 127-bit record folded over span_ui bits, centred on the best sampling phase, in ps and mV.

    A limited line has no ideal swing, so its second result is None.
    """
    figures = read_figures(Path(folder) / "run.log", ["x_ua"] if limited else ["z_ohm", "x_ua"])
    t, v = load_waveform(Path(folder) / "eye.dat")
    ui = prbs.UI_PS * 1e-12
    first = prbs.START_NS * 1e-9 + prbs.LEAD_BITS * ui
    bits = prbs.prbs7(127)
    centre = first + eye_measure.eye(t, v, bits, first, ui)["phase_ps"] * 1e-12
    traces = []
    for index in range(len(bits) - span_ui):
        start = centre + (index - span_ui / 2) * ui
        inside = (t >= start) & (t <= start + span_ui * ui)
        if inside.sum() < 2:
            raise MeasureError(f"{folder}: the waveform does not cover bit {index}")
        traces.append(((t[inside] - start - span_ui * ui / 2) * 1e12, v[inside] * 1e3))
    if limited:
        return traces, None
    ideal_mv = figures["x_ua"] * 1e-6 * abs(figures["z_ohm"]) * 1e3
    return traces, ideal_mv


def staircase_levels(folder):
    """Mean output at each forced code, in mV, as the selftest bench's script reads it."""
    figures = read_figures(Path(folder) / "run.log", ["step_ns", "stair_ns1"])
    t, v = load_waveform(Path(folder) / "stair.dat")
    return selftest.staircase(t, v, figures["stair_ns1"] * 1e-9, figures["step_ns"] * 1e-9) * 1e3


# drawing

def ticks(low, high, log):
    if log:
        return [10.0 ** power for power in range(math.ceil(math.log10(low) - 1e-9), math.floor(math.log10(high) + 1e-9) + 1)]
    raw = (high - low) / 6
    step = 10 ** math.floor(math.log10(raw))
    step *= min((factor for factor in (1, 2, 5, 10) if factor * step >= raw))
    first = math.ceil(low / step - 1e-9) * step
    return [first + index * step for index in range(int((high - first) / step + 1e-9) + 1)]


def tick_label(value, log):
    if log:
        for scale, suffix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
            if value >= scale:
                return f"{value / scale:g}{suffix}"
        return f"{value:g}"
    return f"{value:g}"


def quote(text):
    return "'" + text.replace("\\", "\\\\").replace("'", "\\'") + "'"


class Axes:
    def __init__(self, box, x_range, y_range, x_log=False, y_log=False):
        self.left, self.top, self.width, self.height = box
        self.x_range, self.y_range, self.x_log, self.y_log = x_range, y_range, x_log, y_log
        self.commands = []

    def map(self, value, limits, log, size, flip):
        low, high = limits
        if log:
            value, low, high = np.log10(value), math.log10(low), math.log10(high)
        share = (np.asarray(value) - low) / (high - low)
        return size * (1 - share) if flip else size * share

    def point(self, x, y):
        return (self.left + self.map(x, self.x_range, self.x_log, self.width, False),
                self.top + self.map(y, self.y_range, self.y_log, self.height, True))

    def line(self, x, y, colour, width=1.5, opacity=1.0):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        keep = np.isfinite(x) & np.isfinite(y)
        if self.x_log:
            keep &= x > 0
        if self.y_log:
            keep &= y > 0
        px, py = self.point(x[keep], y[keep])
        px = np.clip(px, self.left, self.left + self.width)
        py = np.clip(py, self.top, self.top + self.height)
        if len(px) < 2:
            raise MeasureError("a curve with fewer than two points in range")
        points = " ".join(f"{a:.1f},{b:.1f}" for a, b in zip(px, py))
        self.commands.append(f"push graphic-context stroke {quote(colour)} stroke-width {width} stroke-opacity {opacity} "
                             f"fill none polyline {points} pop graphic-context")

    def markers(self, x, y, colour, radius=3):
        px, py = self.point(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
        for a, b in zip(px, py):
            self.commands.append(f"push graphic-context fill {quote(colour)} stroke none circle {a:.1f},{b:.1f} {a + radius:.1f},{b:.1f} pop graphic-context")

    def frame(self, x_label, y_label, title=None):
        right, bottom = self.left + self.width, self.top + self.height
        text = [f"push graphic-context font {quote(FONT)} font-size 11 fill black stroke none"]
        grid = ["push graphic-context stroke '#d8d8d8' stroke-width 1 fill none"]
        for value in ticks(*self.x_range, self.x_log):
            x, _ = self.point(value, self.y_range[0])
            grid.append(f"line {x:.1f},{self.top} {x:.1f},{bottom}")
            text.append(f"text {x - 3 * len(tick_label(value, self.x_log)):.1f},{bottom + 14} {quote(tick_label(value, self.x_log))}")
        for value in ticks(*self.y_range, self.y_log):
            _, y = self.point(self.x_range[0], value)
            grid.append(f"line {self.left},{y:.1f} {right},{y:.1f}")
            label = tick_label(value, self.y_log)
            text.append(f"text {self.left - 7 * len(label) - 4:.1f},{y + 4:.1f} {quote(label)}")
        grid.append("pop graphic-context")
        text.append(f"text {self.left + self.width / 2 - 3 * len(x_label):.1f},{bottom + 30} {quote(x_label)}")
        text.append(f"push graphic-context translate {self.left - 44},{self.top + self.height / 2 + 3 * len(y_label):.1f} rotate -90 "
                    f"text 0,0 {quote(y_label)} pop graphic-context")
        if title:
            text.append(f"text {self.left},{self.top - 6} {quote(title)}")
        text.append("pop graphic-context")
        border = f"push graphic-context stroke black stroke-width 1 fill none rectangle {self.left},{self.top} {right},{bottom} pop graphic-context"
        return grid + self.commands + [border] + text


def render(out, size, title, source, axes, legend=()):
    """Write one PNG from MVG through magick; the title and the source line sit above the axes."""
    if shutil.which("magick") is None:
        raise MeasureError("magick (ImageMagick) is not on PATH")
    width, height = size
    lines = [f"viewbox 0 0 {width} {height}", f"fill white rectangle 0 0 {width} {height}",
             f"push graphic-context font {quote(FONT)} fill black stroke none",
             f"font-size 14 text 12,20 {quote(title)}",
             f"font-size 10 text 12,36 {quote(source)}", "pop graphic-context"]
    for panel, x_label, y_label, panel_title in axes:
        lines += panel.frame(x_label, y_label, panel_title)
    for index, (label, colour) in enumerate(legend):
        x, y = width - 100, 60 + 16 * index
        lines.append(f"push graphic-context stroke {quote(colour)} stroke-width 2 line {x},{y} {x + 18},{y} pop graphic-context")
        lines.append(f"push graphic-context font {quote(FONT)} font-size 11 fill black stroke none text {x + 24},{y + 4} {quote(label)} pop graphic-context")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        script = Path(scratch) / "plot.mvg"
        script.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["magick", f"mvg:{script}", "-strip", "-colors", "64", f"PNG8:{out}"],
                              capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise MeasureError(f"magick failed on {out}: {done.stderr.strip()[:200]}")


# plots

def plot_transimpedance(spec, out, source):
    panel = Axes((70, 56, 440, 250), (1e6, 20e9), (20, 80), x_log=True)
    for corner in CORNERS:
        frequency, z_db = transimpedance_curve(Path(spec) / "ac" / corner)
        panel.line(frequency, z_db, COLOURS[corner])
    render(out, (640, 350), "Transimpedance against frequency, five corners", source,
           [(panel, "frequency (Hz)", "|Z| (dBΩ)", None)], [(corner, COLOURS[corner]) for corner in CORNERS])


def plot_noise(spec, out, source):
    curves = {corner: input_noise_curve(Path(spec) / "noise" / corner) for corner in CORNERS}
    top = max(float(np.max(density)) for _, density in curves.values())
    panel = Axes((70, 56, 440, 250), (1e3, 1e9), (0.5, 10 ** math.ceil(math.log10(top))), x_log=True, y_log=True)
    for corner, (frequency, density) in curves.items():
        panel.line(frequency, density, COLOURS[corner])
    render(out, (640, 350), "Input-referred noise density, output noise over |Z(10 MHz)|", source,
           [(panel, "frequency (Hz)", "density (pA/√Hz)", None)], [(corner, COLOURS[corner]) for corner in CORNERS])


def plot_eye(spec, out, source, corners):
    panels = []
    for index, corner in enumerate(corners):
        traces, ideal_mv = eye_traces(Path(spec) / "eye" / corner)
        limit = 1.25 * max(ideal_mv, max(float(np.max(np.abs(v))) for _, v in traces))
        panel = Axes((70 + 300 * index, 70, 230, 220), (-prbs.UI_PS, prbs.UI_PS), (-limit, limit))
        for time, value in traces:
            panel.line(time, value, COLOURS[corner], width=1, opacity=0.35)
        panel.line([-prbs.UI_PS, prbs.UI_PS], [ideal_mv, ideal_mv], "#808080", width=1)
        panel.line([-prbs.UI_PS, prbs.UI_PS], [-ideal_mv, -ideal_mv], "#808080", width=1)
        panels.append((panel, "time from the sampling phase (ps)", "v_od (mV)", f"{corner}, grey: ±X·|Z(10 MHz)|"))
    render(out, (300 * len(corners) + 40, 350), "Eye at 20 µA peak-to-peak, 1.25 Gb/s PRBS7, 127 bits", source, panels)


def plot_limited_eye(spec, out, source, corner, benches=(("lim_eye", "20 µA"), ("lim_small", "3 µA"))):
    """Eyes at the line of the limiting-amplifier version, one panel a record, on one scale."""
    records = [(eye_traces(Path(spec) / bench / corner, limited=True)[0], amplitude) for bench, amplitude in benches]
    limit = 1.2 * max(float(np.max(np.abs(v))) for traces, _ in records for _, v in traces)
    panels = []
    for index, (traces, amplitude) in enumerate(records):
        panel = Axes((70 + 300 * index, 70, 230, 220), (-prbs.UI_PS, prbs.UI_PS), (-limit, limit))
        for time, value in traces:
            panel.line(time, value, COLOURS[corner], width=1, opacity=0.35)
        panels.append((panel, "time from the sampling phase (ps)", "v_od at the line (mV)", f"{amplitude}, {corner}"))
    render(out, (300 * len(records) + 40, 350), "Limiting-amplifier version, eye at the line, 1.25 Gb/s PRBS7, 127 bits",
           source, panels)


def plot_staircase(spec, out, source):
    levels = {corner: staircase_levels(Path(spec) / "selftest" / corner) for corner in CORNERS}
    top = max(float(np.max(np.abs(value))) for value in levels.values())
    panel = Axes((70, 56, 440, 250), (0, 15), (-1.1 * top, 1.1 * top))
    codes = np.arange(selftest.CODES)
    for corner, value in levels.items():
        panel.line(codes, value, COLOURS[corner], width=1)
        panel.markers(codes, value, COLOURS[corner])
    render(out, (640, 350), "DAC staircase in test mode with a +5.5 µA chain offset, mean output at each code", source,
           [(panel, "DAC code (adds 2c − 15 µA to i_d)", "v_od (mV)", None)], [(corner, COLOURS[corner]) for corner in CORNERS])


def check_extracted(spec, bench, corners, drawn):
    """Every plotted run must hold each drawn block from its extraction."""
    for corner in corners:
        source = datasheet.netlist_source(spec, bench, corner, {}, False, drawn)
        if source != "drawn blocks extracted":
            raise MeasureError(f"bench {bench} at {corner} ran with {source}, not with every drawn block extracted")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/pyrtia/spec", help="sign-off output folder with a run folder per bench and corner")
    parser.add_argument("--run", required=True, help="words that name the run, printed on every plot")
    parser.add_argument("--bench-run", nargs=2, action="append", default=[], metavar=("BENCH", "WORDS"),
                        help="names a different run for one bench's curves")
    parser.add_argument("--eye-corners", default="tt ss_cold", help="corners of the eye plot")
    parser.add_argument("--limited-corner", default="ss_hot", help="corner of the limiting-amplifier version's eye plot")
    parser.add_argument("--config", default="signoff/pyrtia.toml", help="configuration whose [[cell]] entries name the drawn blocks")
    parser.add_argument("--drawn", help="drawn blocks, separated by spaces, in place of the configuration's")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    names = dict(args.bench_run)
    out = Path(args.out)

    def source(bench):
        return f"drawn blocks extracted, transistor simulation; {names.get(bench, args.run)}"

    try:
        drawn = datasheet.load_blocks(args.config)[0] if args.drawn is None else args.drawn.split()
        if not drawn:
            raise MeasureError(f"{args.config} has no drawn block")
        eye_corners = args.eye_corners.split()
        for bench, corners in (("ac", CORNERS), ("noise", CORNERS), ("eye", eye_corners), ("selftest", CORNERS)):
            check_extracted(args.spec, bench, corners, drawn)
        plot_transimpedance(args.spec, out / "transimpedance.png", source("ac"))
        plot_noise(args.spec, out / "noise.png", source("noise"))
        plot_eye(args.spec, out / "eye.png", source("eye"), eye_corners)
        plot_staircase(args.spec, out / "staircase.png", source("selftest"))
        for bench in ("lim_eye", "lim_small"):
            check_extracted(args.spec, bench, [args.limited_corner], drawn)
        plot_limited_eye(args.spec, out / "lim_eye.png", source("lim_eye"), args.limited_corner)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"wrote five plots in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
