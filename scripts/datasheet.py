#!/usr/bin/env python3
"""Datasheet of the receiver from a sign-off run (doc/datasheet.md), and the record of the overload sweep (doc/overload.md)."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye as eye_measure  # noqa: E402
import prbs  # noqa: E402
from figures import NUMBER, MeasureError, load_waveform, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RESPONSIVITY_A_W = 0.37
HORIZONTAL_EYE_MIN_UI = 0.6
LSB_UA = 2.0
FULL_SCALE_CODE = 15
PASS_CODES = (3, 12)
TESTER_CODES = (4, 11)
MODEL_FIGURES = {
    "model": ["bw_mhz", "bw_error_pct", "chain_bw_mhz"],
    "model_records": ["sensitivity_ua", "sensitivity_dbm", "sigma_ua", "sigma_wide_ua", "record_sensitivity_ua",
                      "record_sensitivity_dbm", "prbs_q", "limit_high_mv", "lim_record_sensitivity_ua",
                      "lim_record_sensitivity_dbm"],
}
LIMITED_PREFIXES = ("lim_", "model_lim_")
LIMITED_PLOT = ("lim_eye.png", "Limiting-amplifier version, eye at the line at 20 and 3 µA")
# amplitude of the horizontal_eye and lim_overload rows, the largest at which overload is rated
OVERLOAD_UA = 400
ABOVE_SUPPLY = ("drive the inputs above the supply, beyond the rating of the 1.8 V devices on them and the compliance "
                "of a photodiode biased from vdd, so they are simulation runs and not a rating")
# test mode of both acquisition benches, 80 to 85 us
ACQUISITION_TEST_MODE_US = 5

# a command bench gets the netlist too, so its source is told by its kind
COMMAND_SOURCES = {"model": "model", "model_records": "model", "logic": "sequencer in Icarus, around the model",
                   "flow": "routed sequencer"}


# conversions

def optical_dbm(x_ua):
    """Optical power of a peak-to-peak photocurrent X, constant-envelope DPSK, so P = X / responsivity."""
    if not (isinstance(x_ua, (int, float)) and math.isfinite(x_ua) and x_ua > 0):
        raise MeasureError(f"photocurrent {x_ua!r} uA has no optical power in dBm")
    return 10 * math.log10(x_ua * 1e-6 / RESPONSIVITY_A_W / 1e-3)


def normal_cdf(z):
    return 0.5 * (1 + math.erf(z / math.sqrt(2)))


def pass_window_ua(codes=PASS_CODES):
    """Input-referred offsets whose reported code lies in the pass window.

    Code c adds (2c - 15) uA to i_d, so an offset o is cancelled at x = (15 - o) / 2, and the search
    reports code c for x in [c, c + 1). Codes 3 to 12 therefore take o from -11 to +9 uA.
    """
    low_code, high_code = codes
    return (FULL_SCALE_CODE - 2 * (high_code + 1)) * LSB_UA / 2, (FULL_SCALE_CODE - 2 * low_code) * LSB_UA / 2


def sort_yield(sigma_ua, window=None):
    """Share of dies whose open-loop offset, normal with zero mean, lies in the pass window."""
    if not (isinstance(sigma_ua, (int, float)) and math.isfinite(sigma_ua) and sigma_ua > 0):
        raise MeasureError(f"offset sigma {sigma_ua!r} uA is not a positive number")
    low, high = pass_window_ua() if window is None else window
    if not low < high:
        raise MeasureError(f"pass window {low} to {high} uA is empty")
    return normal_cdf(high / sigma_ua) - normal_cdf(low / sigma_ua)


def largest_passing(widths, minimum=HORIZONTAL_EYE_MIN_UI, ceiling=None):
    """Overload from a sweep: the largest amplitude that passes with every smaller one passing too.

    widths maps amplitude to horizontal eye in UI, or None for a run that failed or was not run. Amplitudes above
    ceiling are not counted. Returns (amplitude or None, every counted amplitude passed).
    """
    if ceiling is not None:
        widths = {amplitude: width for amplitude, width in widths.items() if amplitude <= ceiling}
    if not widths:
        raise MeasureError("the sweep holds no amplitude" + ("" if ceiling is None else f" up to {ceiling} uA"))
    best = None
    for amplitude in sorted(widths):
        width = widths[amplitude]
        if width is None or width < minimum:
            return best, False
        best = amplitude
    return best, True


def fmt(value):
    """Three significant figures, trailing zeros kept."""
    if value is None:
        raise MeasureError("a figure is missing")
    if not math.isfinite(value):
        raise MeasureError(f"figure {value} is not finite")
    if value == 0:
        return "0"
    if abs(value) >= 999.5:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


# sign-off output

def read_tables(path):
    """Each file of a configuration as parsed TOML, the configuration first and then what it includes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no configuration {path}")
    tables, seen = [], set()

    def read(file):
        if file in seen:
            return
        seen.add(file)
        if not file.is_file():
            raise MeasureError(f"no configuration {file}")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{file}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(ROOT / name if not Path(name).is_absolute() else Path(name))
        tables.append(data)

    read(path.resolve())
    return tables


def load_config(path):
    """Corners, benches and spec rows of a configuration and the files it includes."""
    corners, benches, rows = [], {}, []
    for data in read_tables(path):
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        rows.extend(data.get("spec", []))
    if not corners or not rows:
        raise MeasureError(f"{path}: no corners or no spec rows")
    return corners, benches, rows


def load_blocks(path):
    """The drawn blocks of a configuration (a [[cell]] with a layout key) and all its cells, in library order."""
    library, drawn = [], []
    for data in read_tables(path):
        library.extend(data.get("library", {}).get("cells", []))
        drawn.extend(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
    for block in drawn:
        if block not in library:
            raise MeasureError(f"{path}: drawn block {block} is not in the library's cells")
    return [cell for cell in library if cell in drawn], library


def load_values(path):
    """values.csv as {row: [(where, value, unit)]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no values file {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise MeasureError(f"{path}: the header is not row,where,value,unit")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) < 4 or not re.fullmatch(NUMBER, fields[2].strip()):
                raise MeasureError(f"{path}:{number}: not a row, a place and a number: {','.join(fields)[:80]!r}")
            values.setdefault(fields[0], []).append((fields[1], float(fields[2]), fields[3]))
    if not values:
        raise MeasureError(f"{path}: no rows")
    return values


def load_pending(path):
    """Rows of signoff/pending as {key: reason}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no pending list {path}")
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def load_statuses(path, rows):
    """signoff's own status of each row, from table.md, matched by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    found = {}
    for line in path.read_text().splitlines():
        # a bar inside a cell is written as \|
        cells = [cell.strip().replace("\x00", "|") for cell in
                 line.replace("\\|", "\x00").strip().strip("|").split("|")]
        if len(cells) >= 8 and cells[0] not in ("Row", "---"):
            found[cells[0]] = cells[-1].replace(" on the schematic", "")
    statuses = {}
    for row in rows:
        label = row.get("about", row["name"])
        if label not in found:
            raise MeasureError(f"{path}: no status for row {row['name']}")
        statuses[row["name"]] = found[label]
    return statuses


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def row_corners(row, corners):
    return row.get("corners", corners)


def row_cells(row, values, corners):
    """One text cell a corner: the figure, both ends of a 3-sigma span, or the worst sample."""
    found = values.get(row["name"], [])
    cells = {}
    for corner in row_corners(row, corners):
        here = [value for where, value, _ in found if corner_of(where) == corner]
        if not here:
            raise MeasureError(f"row {row['name']} has no figure at {corner}")
        if row.get("statistic") == "3sigma":
            if len(here) != 2:
                raise MeasureError(f"row {row['name']} at {corner}: {len(here)} figures where a 3-sigma span has 2")
            cells[corner] = f"{fmt(min(here))} / {fmt(max(here))}"
        elif row.get("samples") and not row.get("statistic"):
            if "min" in row and "max" in row:
                cells[corner] = f"{fmt(min(here))} to {fmt(max(here))} ({len(here)} samples)"
            else:
                worst = max(here) if "max" in row else min(here)
                cells[corner] = f"{fmt(worst)} ({len(here)} samples)"
        else:
            if len(here) != 1:
                raise MeasureError(f"row {row['name']} at {corner}: {len(here)} figures where one is expected")
            cells[corner] = fmt(here[0])
    return cells


def corner_figure(values, name, corner):
    here = [value for where, value, _ in values.get(name, []) if corner_of(where) == corner]
    if len(here) != 1:
        raise MeasureError(f"row {name} has {len(here)} figures at {corner} where one is expected")
    return here[0]


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"±{high:g}" if low == -high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    else:
        text = f"≤ {high:g}"
    statistic = {"3sigma": " (3σ)", "sigma": " (σ)"}.get(row.get("statistic"), "")
    return f"{text} {unit}{statistic}".replace("  ", " ").strip()


def run_folder(spec, bench, corner):
    """A corner's run folder, or its first mismatch sample."""
    for name in (corner, f"{corner}_sample_1"):
        folder = Path(spec) / bench / name
        if folder.is_dir():
            return folder
    return None


def spice_lines(path):
    """Statements of a netlist, with continuation lines joined and comments dropped."""
    if not Path(path).is_file():
        raise MeasureError(f"no netlist {path}, so the source of its run's figures is unknown")
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(lines, source):
    """{name: instance lines} of every subcircuit of a netlist."""
    found, name = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise MeasureError(f"{source}: unreadable subcircuit line {line[:60]!r}")
            name = words[1].lower()
            if name in found:
                raise MeasureError(f"{source}: {name} is defined twice")
            found[name] = []
        elif keyword.startswith(".ends"):
            if name is None:
                raise MeasureError(f"{source}: .ends outside a subcircuit")
            name = None
        elif name is not None and keyword.startswith("x"):
            found[name].append(words)
    if name is not None:
        raise MeasureError(f"{source}: {name} has no .ends")
    return found


def called(lines):
    """Names of the subcircuits that the instance lines of a netlist call."""
    names = set()
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            nodes.append(word)
        if nodes:
            names.add(nodes[-1].lower())
    return names


def is_extracted(instances, block, source):
    """Magic renumbers the devices of an extraction (X0, X12), while a schematic keeps its own names (xm1a, xb0)."""
    if not instances:
        raise MeasureError(f"{source}: {block} holds no instance, so its source is unknown")
    numbered = sum(bool(re.fullmatch(r"x\d+", words[0].lower())) for words in instances)
    if numbered == len(instances):
        return True
    if numbered == 0:
        return False
    raise MeasureError(f"{source}: {block} holds {numbered} renumbered and {len(instances) - numbered} named "
                       "instances, so it is neither its extraction nor its schematic")


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_source(spec, bench, corner, benches, sampled, drawn):
    """Which drawn blocks the run simulated from their extraction, read from its own netlist.

    signoff labels a row schematic while any block of it is, so its table cannot tell. The subcircuits come from
    cells.spice, which signoff writes, and from the deck's own copies in run.sp (a block's own configuration keeps
    its neighbours there). A drawn block that the run calls must be defined in one of the two.
    """
    folder = run_folder(spec, bench, corner)
    if folder is None:
        raise MeasureError(f"no run folder for bench {bench} at {corner} in {spec}")
    if "command" in benches.get(bench, {}):
        if bench not in COMMAND_SOURCES:
            raise MeasureError(f"command bench {bench} has no known source")
        return COMMAND_SOURCES[bench]
    cells, deck = spice_lines(folder / "cells.spice"), spice_lines(folder / "run.sp")
    defined = subcircuits(cells, folder / "cells.spice")
    for name, instances in subcircuits(deck, folder / "run.sp").items():
        if name in defined:
            raise MeasureError(f"{folder}: {name} is defined in both cells.spice and run.sp")
        defined[name] = instances
    calls = called(cells + deck)
    held = [block for block in drawn if block.lower() in defined or block.lower() in calls]
    for block in held:
        if block.lower() not in defined:
            raise MeasureError(f"{folder}: the run calls {block} but its netlist holds no subcircuit of it")
    extracted = [block for block in held if is_extracted(defined[block.lower()], block, folder)]
    if not extracted:
        return "schematic"
    source = "drawn blocks extracted" if len(extracted) == len(drawn) else f"{joined(extracted)} extracted"
    return f"{source}, schematic mismatch" if sampled else source


# overload record

def overload_levels(wave, log):
    """Mean differential level of the ones and the zeros at the best sampling phase, and the ideal level X*Z."""
    figures = read_figures(log, ["z_ohm", "x_ua"])
    t, v = load_waveform(wave)
    bits = np.array(prbs.prbs7(127))
    ui = prbs.UI_PS * 1e-12
    first = prbs.START_NS * 1e-9 + prbs.LEAD_BITS * ui
    result = eye_measure.eye(t, v, bits, first, ui)
    instants = first + np.arange(len(bits)) * ui + result["phase_ps"] * 1e-12
    samples = np.interp(instants, t, v)
    return {
        "top_mv": 1e3 * float(np.mean(samples[bits == 1])),
        "bottom_mv": 1e3 * float(np.mean(samples[bits == 0])),
        "lowest_one_mv": 1e3 * float(np.min(samples[bits == 1])),
        "highest_zero_mv": 1e3 * float(np.max(samples[bits == 0])),
        "linear_mv": 1e3 * figures["x_ua"] * 1e-6 * figures["z_ohm"],
    }


def sweep_run(sweep, corner, amplitude, drawn):
    """One run of the sweep: its figures, or the reason it has none."""
    name = f"{corner}_{amplitude}ua"
    folder = Path(sweep) / name / "spec" / "overload" / name
    closed = Path(sweep) / f"{corner}.closed"
    if not folder.is_dir():
        if closed.is_file() and int(closed.read_text().split()[0]) < amplitude:
            return {"status": f"not run, the corner stopped at {closed.read_text().split()[0]} uA"}
        raise MeasureError(f"no run {folder}, and no lower amplitude closed the eye at {corner}")
    source = netlist_source(Path(sweep) / name / "spec", "overload", name, {}, False, drawn)
    if source != "drawn blocks extracted":
        raise MeasureError(f"{folder} ran with {source}, not with every drawn block extracted")
    try:
        figures = read_figures(folder / "post.log", ["width_ui", "vertical_pct", "bit_errors"])
        figures.update(read_figures(folder / "run.log", ["z_ohm", "x_ua"]))
    except MeasureError as error:
        return {"status": f"failed: {error}"}
    if abs(figures["x_ua"] - amplitude) > 1e-6 * amplitude:
        raise MeasureError(f"{folder}: the deck ran at {figures['x_ua']} uA, not {amplitude} uA")
    figures["status"] = "open" if figures["width_ui"] >= HORIZONTAL_EYE_MIN_UI else "closed"
    figures["vertical_mv"] = figures["vertical_pct"] / 100 * 2 * amplitude * 1e-6 * figures["z_ohm"] * 1e3
    figures["folder"] = folder
    return figures


def overload_record(sweep, corners, amplitudes, commit, date, drawn):
    runs = {(corner, amplitude): sweep_run(sweep, corner, amplitude, drawn)
            for corner in corners for amplitude in amplitudes}
    lines = [
        "# Overload sweep",
        "",
        f"Generated by scripts/datasheet.py from `make overload-sweep` (sweeps/overload.toml) on commit {commit}, run on {date}. "
        "Do not edit by hand.",
        "",
        "The overload bench sends the 127-bit PRBS7 record at 1.25 Gb/s in receive mode, with each photodiode current "
        f"swinging between 0 and X in antiphase, through the whole receiver on transistors with {joined(drawn)} "
        f"from {'its extraction' if len(drawn) == 1 else 'their extractions'}. The sweep raises X at ss_cold and at "
        "ff_hot, one run at a time, and stops a corner after the first "
        f"amplitude whose horizontal eye is below {HORIZONTAL_EYE_MIN_UI} UI or whose run failed. The overload is the largest X "
        f"up to {OVERLOAD_UA} uA whose horizontal eye and every smaller amplitude's are at least {HORIZONTAL_EYE_MIN_UI} UI. "
        "Optical power is X / 0.37 A/W. "
        "The vertical eye is the best opening as a share of the ideal swing 2·X·|Z(10 MHz)| of the same run, so it falls "
        "as the chain limits.",
        "",
        "## Runs",
        "",
        "| corner | X (uA) | optical (dBm) | horizontal eye (UI) | vertical eye (%) | vertical eye (mV) | bit errors | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for amplitude in amplitudes:
            run = runs[(corner, amplitude)]
            if "width_ui" in run:
                lines.append(f"| {corner} | {amplitude} | {optical_dbm(amplitude):+.1f} | {run['width_ui']:.3f} | "
                             f"{fmt(run['vertical_pct'])} | {fmt(run['vertical_mv'])} | {run['bit_errors']:.0f} | {run['status']} |")
            else:
                lines.append(f"| {corner} | {amplitude} | {optical_dbm(amplitude):+.1f} | | | | | {run['status']} |")
    lines += ["", "## Overload", "", "| corner | overload (uA) | overload (dBm) |", "|---|---|---|"]
    for corner in corners:
        widths = {amplitude: runs[(corner, amplitude)].get("width_ui") for amplitude in amplitudes}
        best, every = largest_passing(widths, ceiling=OVERLOAD_UA)
        if best is None:
            lines.append(f"| {corner} | below {min(amplitudes)} | below {optical_dbm(min(amplitudes)):+.1f} |")
        elif every:
            lines.append(f"| {corner} | ≥ {best} | ≥ {optical_dbm(best):+.1f} |")
        else:
            lines.append(f"| {corner} | {best} | {optical_dbm(best):+.1f} |")
    lines += [
        "",
        f"The amplitudes above {OVERLOAD_UA} uA {ABOVE_SUPPLY}. A figure written with ≥ means that the eye was "
        "open at every amplitude up to it.",
        "",
        "## Output levels at the lowest amplitude",
        "",
        f"The differential output at the sampling phase of the best vertical opening, over the 127 bits at {min(amplitudes)} uA, "
        "gives the levels against which the model's limiter is checked. The linear level is X·|Z(10 MHz)| of the same run.",
        "",
        "| corner | ones, mean (mV) | zeros, mean (mV) | lowest one (mV) | highest zero (mV) | linear level (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        run = runs[(corner, min(amplitudes))]
        if "folder" not in run:
            raise MeasureError(f"the {min(amplitudes)} uA run at {corner} has no eye: {run['status']}")
        levels = overload_levels(run["folder"] / "eye.dat", run["folder"] / "run.log")
        lines.append(f"| {corner} | {levels['top_mv']:.0f} | {levels['bottom_mv']:.0f} | {levels['lowest_one_mv']:.0f} | "
                     f"{levels['highest_zero_mv']:.0f} | {levels['linear_mv']:.0f} |")
    return "\n".join(lines) + "\n"


def table_cells(path, header):
    """Rows of the markdown table whose header line starts with header, as lists of cells."""
    rows, inside = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith(header):
            inside = True
            continue
        if inside:
            if not line.startswith("|"):
                break
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not cells[0].startswith("---"):
                rows.append(cells)
    return rows


def read_overload(path):
    """{corner: (uA, qualifier)} from the overload table of doc/overload.md, and the words that name its run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no overload record {path}; run make overload-sweep")
    found = {}
    for cells in table_cells(path, "| corner | overload (uA)"):
        match = re.fullmatch(r"(≥ |below )?(\d+(?:\.\d+)?)", cells[1])
        if not match:
            raise MeasureError(f"{path}: overload {cells[1]!r} at {cells[0]} is not a figure")
        found[cells[0]] = (float(match.group(2)), (match.group(1) or "").strip())
        if found[cells[0]][0] > OVERLOAD_UA:
            raise MeasureError(f"{path}: overload {cells[1]} at {cells[0]} lies above {OVERLOAD_UA} uA, where the "
                               "inputs stand above the supply")
    if not found:
        raise MeasureError(f"{path}: no overload table")
    run = re.search(r"on commit (\S+), run on (\S+)\.", path.read_text())
    if not run:
        raise MeasureError(f"{path}: the record does not name its run")
    return found, f"commit {run.group(1)}, run on {run.group(2)}"


def read_overload_levels(path):
    """{corner: mean level of the ones in mV} from the output-level table of doc/overload.md."""
    found = {}
    for cells in table_cells(path, "| corner | ones, mean (mV)"):
        try:
            found[cells[0]] = float(cells[1])
        except ValueError:
            raise MeasureError(f"{path}: level {cells[1]!r} at {cells[0]} is not a figure") from None
    if not found:
        raise MeasureError(f"{path}: no output-level table")
    return found


# datasheet

PORTS = [
    ("inp, inn", "in", "photodiode currents, 150 fF photodiode and 50 fF pad each"),
    ("outp, outn", "out", "CML output into a 100 Ω differential line"),
    ("iref", "in", "50 µA reference current"),
    ("test", "in", "1 opens the offset loop and enables the DAC and the comparator clock"),
    ("dac3 to dac0, dac_en", "in", "DAC code (offset binary) and enable; code c adds (2c − 15) µA to i_d"),
    ("swap", "in", "exchanges the comparator inputs"),
    ("clk", "in", "100 MHz test clock"),
    ("q", "out", "comparator decision, 1 when v_od > 0 with swap low"),
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
]

SEQUENCER_PORTS = [
    ("clk, rst_n", "in", "clock and active-low reset"),
    ("start", "in", "a rising edge starts the self-test"),
    ("force_en, force_code[3:0]", "in", "hold test mode at a fixed DAC code, for the tester's gain reading"),
    ("busy, done", "out", "sequence running, sequence finished"),
    ("pass", "out", "self-test result"),
    ("code[3:0]", "out", "output offset as a DAC code"),
]

PLOTS = [
    ("transimpedance.png", "Transimpedance against frequency"),
    ("eye.png", "Eye at 20 µA"),
    ("noise.png", "Input-referred noise density"),
    ("staircase.png", "DAC staircase"),
]


def model_figures(spec, corners, pending_model):
    """Sensitivity and bandwidth of the model at every corner, from what the two model benches printed."""
    figures = {}
    for corner in corners:
        figures[corner] = {}
        for bench, names in MODEL_FIGURES.items():
            folder = Path(spec) / bench / corner
            if not folder.is_dir():
                if pending_model:
                    return None
                raise MeasureError(f"no run folder {folder} of the {bench} bench")
            figures[corner].update(read_figures(folder / "command.log", names))
        folder = Path(spec) / "model_records" / corner
        for name in ("sensitivity", "record_sensitivity", "lim_record_sensitivity"):
            printed, computed = figures[corner][f"{name}_dbm"], optical_dbm(figures[corner][f"{name}_ua"])
            if abs(printed - computed) > 0.05:
                raise MeasureError(f"{folder}: {name}_dbm = {printed} but {figures[corner][f'{name}_ua']} uA "
                                   f"is {computed:.2f} dBm")
    return figures


def layout_picture(folder, block):
    """The picture of a drawn block: layout.png for tia_input, layout_BLOCK.png for the others."""
    return Path(folder) / ("layout.png" if block == "tia_input" else f"layout_{block}.png")


def report_figures(path, names):
    """Named figures of a sign-off report.json."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no sign-off report {path}")
    try:
        figures = json.loads(path.read_text()).get("figures")
    except (json.JSONDecodeError, AttributeError):
        raise MeasureError(f"{path}: not a sign-off report") from None
    if not isinstance(figures, dict):
        raise MeasureError(f"{path}: the report holds no figures")
    found = {}
    for name in names:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: no figure {name}")
        found[name] = float(value)
    return found


def drawn_block(block, config, runs, pictures, drawn):
    """Rows, area, wiring and picture of a drawn block, from the run of its own configuration."""
    run = Path(runs) / block
    if not run.is_dir():
        raise MeasureError(f"no sign-off run folder {run} of drawn block {block}")
    corners, benches, rows = load_config(config)
    values = load_values(run / "spec" / "values.csv")
    statuses = load_statuses(run / "spec" / "table.md", rows)
    found = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        sources = {netlist_source(run / "spec", bench, corner, benches, bool(row.get("samples")), drawn)
                   for corner in row_corners(row, corners)}
        if len(sources) != 1:
            raise MeasureError(f"row {row['name']} of {block} has mixed sources {sorted(sources)}")
        found.append((row, row_cells(row, values, corners), sources.pop(), statuses[row["name"]]))
    figures = report_figures(run / "report.json", [f"{block}.area_um2", f"{block}.wiring_fF"])
    picture = layout_picture(pictures, block)
    if not picture.is_file():
        raise MeasureError(f"no layout picture {picture} of {block}; run make layout-png")
    return {"rows": found, "area": figures[f"{block}.area_um2"], "wiring": figures[f"{block}.wiring_fF"],
            "picture": picture}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def blocks_text(drawn, schematic):
    """What the receiver benches simulate, in words."""
    if not drawn:
        return "Every block is a schematic netlist with estimated wire loads."
    text = (f"{joined(drawn)} {'is' if len(drawn) == 1 else 'are'} drawn, and the receiver benches simulate "
            f"{'it' if len(drawn) == 1 else 'each'} from its extraction with capacitance only, with parallel fingers "
            "merged and dummies dropped (see Drawn blocks).")
    if schematic:
        text += (f" {joined(schematic)} {'is a schematic netlist' if len(schematic) == 1 else 'are schematic netlists'}"
                 ", and the wires between blocks keep their estimated loads. signoff calls a row schematic while "
                 "any block of it is, so its words \"on the schematic\" are left out of the status column.")
    return text + (" The rows over mismatch samples draw schematic mismatch on the extracted blocks, where a merged "
                   "device takes one draw for all its fingers.")


def drawn_section(blocks, corners, run, runs):
    """The section on the drawn blocks: each one's own row, area, wiring and picture."""
    names = list(blocks)
    columns = list(corners)
    for block in blocks.values():
        for _, cells, _, _ in block["rows"]:
            columns += [corner for corner in cells if corner not in columns]
    lines = [
        "",
        "## Drawn blocks",
        "",
        f"{joined(names)} {'is' if len(names) == 1 else 'are'} drawn in Magic from the kit's generators, each by its "
        "own script (layout/BLOCK.tcl). Each is signed off in a configuration of its own, which checks the layout in "
        "the kit's KLayout deck and in Magic's full rules, matches it against the schematic in netgen, extracts it "
        "with capacitance only and holds one row on the block alone. The row simulates Magic's own extraction of "
        "the block with its neighbours as schematic netlists, and the source column gives the drawn blocks that its "
        f"runs took from an extraction, as read from their netlists. The figures come from {run}, in the run folder "
        f"of each block's configuration ({Path(runs) / 'BLOCK'}).",
        "",
    ]
    body = []
    for name, block in blocks.items():
        for row, cells, source, status in block["rows"]:
            body.append([name, row["name"], limit_text(row)] + [cells.get(corner, "–") for corner in columns]
                        + [source, status + (", stretch" if row.get("stretch") and "stretch" not in status else "")])
    lines += table(["block", "row", "limit"] + columns + ["source", "status"], body)
    lines += [
        "",
        "The area is that of the layout as signoff reports it, and the wiring is the extracted wiring capacitance "
        "summed over the whole block.",
        "",
    ]
    lines += table(["block", "area (µm²)", "wiring (fF)"],
                   [[name, fmt(block["area"]), fmt(block["wiring"])] for name, block in blocks.items()])
    lines += ["", "The pictures are drawn from each block's GDS by scripts/layout_png.py (make layout-png).", ""]
    for name, block in blocks.items():
        lines += [f"![Layout of {name}]({block['picture'].name})", ""]
    return lines[:-1]


def is_limited(row):
    return row["name"].startswith(LIMITED_PREFIXES)


def limited_section(rows, corners, model, run):
    """The limiting-amplifier version: its rows, its record sensitivity beside the linear one's, overload and eyes.

    rows holds (row, cells, source, status) of the version's own rows, and overload is the lim_overload row at
    OVERLOAD_UA, the only amplitude it runs.
    """
    lines = [
        "",
        "## Limiting-amplifier version",
        "",
        "rx_lim holds rx_top unchanged, with an on-chip 100 Ω termination of the kit's resistors on the buffer's "
        "outputs (bp, bn), the limiting amplifier behind them into the 100 Ω line, and the test pads tbp and tbn on bp "
        "and bn behind 1.9 kΩ each, where a tester reads the gain, since the limited line carries no DC gain. The "
        f"version's own rows at every corner come from {run}.",
        "",
    ]
    lines += table(["row", "limit"] + corners + ["source", "status"],
                   [[row["name"], limit_text(row)] + [cells.get(corner, "–") for corner in corners] + [source, status]
                    for row, cells, source, status in rows])
    width = {row["name"]: cells for row, cells, _, _ in rows}.get("lim_overload")
    if width is None:
        raise MeasureError("the limiting-amplifier version has no row lim_overload")
    lines += [
        "",
        "The record sensitivity is the light at which the model's PRBS15 record of each version reaches Q = 6, with the "
        "noise of its own transistor .noise to 20 GHz, the linear version's at its line and the limiting-amplifier "
        "version's before the amplifier's limit. Overload is the horizontal eye of the transistor lim_overload bench at "
        f"{OVERLOAD_UA} µA, which is the only amplitude it runs, so a met row gives a bound.",
        "",
    ]
    body = []
    for corner in corners:
        if model is None:
            sensitivity = ["pending"] * 3
            low = None
        else:
            figure = model[corner]
            low = figure["lim_record_sensitivity_ua"]
            sensitivity = [f"{optical_dbm(figure['record_sensitivity_ua']):+.1f}", fmt(low), f"{optical_dbm(low):+.1f}"]
        if corner not in width:
            over, span = ["–", "–"], "–"
        elif float(width[corner]) >= HORIZONTAL_EYE_MIN_UI:
            over = [f"≥ {OVERLOAD_UA}", f"≥ {optical_dbm(OVERLOAD_UA):+.1f}"]
            span = "pending" if low is None else f"≥ {optical_dbm(OVERLOAD_UA) - optical_dbm(low):.1f}"
        else:
            over, span = [f"below {OVERLOAD_UA}", f"below {optical_dbm(OVERLOAD_UA):+.1f}"], "–"
        body.append([corner] + sensitivity + over + [span])
    lines += table(["corner", "linear record sensitivity (dBm)", "record sensitivity (µA)", "record sensitivity (dBm)",
                    "overload (µA)", "overload (dBm)", "dynamic range (dB)"], body)
    lines += ["", f"![{LIMITED_PLOT[1]}](plots/{LIMITED_PLOT[0]})"]
    return lines


def datasheet(spec, config, pending_path, overload_path, plots, commit, date, run_name=None, *, runs, pictures,
              selftest_low, drawn=None):
    spec = Path(spec)
    corners, benches, rows = load_config(config)
    configured, library = load_blocks(config)
    drawn = configured if drawn is None else drawn
    for block in drawn:
        if block not in configured:
            raise MeasureError(f"{block} is not a drawn block of {config}")
    schematic = [cell for cell in library if cell not in drawn]
    values = load_values(spec / "values.csv")
    statuses = load_statuses(spec / "table.md", rows)
    pending = load_pending(pending_path)
    overload, overload_run = read_overload(overload_path)
    for name, _ in PLOTS + [LIMITED_PLOT]:
        if not (Path(plots) / name).is_file():
            raise MeasureError(f"no plot {Path(plots) / name}; run scripts/plots.py")
    if not Path(selftest_low).is_file():
        raise MeasureError(f"no self-test record {selftest_low}; run make selftest-low")
    blocks = {block: drawn_block(block, Path(config).parent / f"{block}.toml", runs, pictures, drawn)
              for block in drawn}
    pending_rows = {row["name"] for row in rows if f"pyrtia:spec:{row['name']}" in pending}
    pending_model = any(row["figure"].split(".")[0] in MODEL_FIGURES and row["name"] in pending_rows for row in rows)
    model = model_figures(spec, corners, pending_model)
    run = run_name or f"the sign-off run of commit {commit} on {date}"

    lines = [
        "# pyrtia datasheet",
        "",
        f"Generated by scripts/datasheet.py from {run}. Do not edit by hand.",
        "",
        "pyrtia is a fully differential transimpedance front end on SKY130 for the balanced photodiode pair of a "
        "1.25 Gb/s DPSK optical receiver. Both photodiodes behind the delay interferometer drive one shunt-feedback "
        "differential stage, followed by a post-amplifier and a CML buffer into a 100 Ω differential line. An offset "
        "loop senses the outputs and steers two current sinks at the inputs, so the DC imbalance of the photodiodes and "
        "the offset of the chain are removed. In test mode the loop is opened, a 4-bit DAC injects a known current at "
        "the inputs and a clocked comparator reads the output, so wafer sort checks offset and gain with no light. "
        "A self-test sequencer finds the output offset as a DAC code.",
        "",
        "## Ports",
        "",
    ]
    lines += table(["port", "direction", "function"], PORTS)
    lines += ["", "The self-test sequencer adds these ports.", ""]
    lines += table(["port", "direction", "function"], SEQUENCER_PORTS)

    # every row at every corner
    lines += [
        "",
        "## Specification rows",
        "",
        f"Every figure in this table comes from {run}. The source column says what each row simulated, as read "
        f"from the netlists of its own runs. {blocks_text(drawn, schematic)} Rows marked stretch gate nothing. "
        "Where a row runs at fewer corners, the others are marked with a dash.",
        "",
    ]
    body = []
    notes = []
    limited = []
    for row in rows:
        name = row["name"]
        if name in pending_rows and name not in values:
            cells = {corner: "pending" for corner in row_corners(row, corners)}
            source = "not built"
            notes.append(f"{name}: {pending[f'pyrtia:spec:{name}']}")
        else:
            cells = row_cells(row, values, corners)
            bench = row["figure"].split(".")[0]
            sources = {netlist_source(spec, bench, corner, benches, bool(row.get("samples")), drawn)
                       for corner in row_corners(row, corners)}
            if len(sources) != 1:
                raise MeasureError(f"row {name} has mixed sources {sorted(sources)}")
            source = sources.pop()
        status = statuses[name] + (", stretch" if row.get("stretch") and "stretch" not in statuses[name] else "")
        if is_limited(row):
            limited.append((row, cells, source, status))
            continue
        body.append([name, limit_text(row)] + [cells.get(corner, "–") for corner in corners] + [source, status])
    lines += table(["row", "limit"] + corners + ["source", "status"], body)
    lines += ["", "The limiting-amplifier version's rows are given in its own section."]
    if notes:
        lines += ["", "Rows not yet built, as signoff/pending gives them:", ""]
        lines += [f"- {note}" for note in notes]

    # sensitivity, overload and dynamic range
    lines += [
        "",
        "## Sensitivity and overload",
        "",
        "Optical power is X / 0.37 A/W for X µA peak-to-peak of photocurrent, since DPSK has a constant envelope. "
        "The sensitivity is the specification's estimate, X = Q·σ for Q = 6, with σ the transistor chain's output "
        "noise from .noise integrated from 1 kHz to 1 GHz over |Z(10 MHz)|. The model_records bench computes it at each "
        f"corner from its own .noise run. Overload is the largest X up to {OVERLOAD_UA} µA, the amplitude of the "
        f"horizontal_eye row, at which the horizontal eye of the transistor overload bench is still "
        f"{HORIZONTAL_EYE_MIN_UI} UI, from the amplitude sweep of the overload record ({overload_run}, outside CI). "
        f"The sweep's larger amplitudes {ABOVE_SUPPLY}. The dynamic range is the difference of the two in dB of "
        "optical power.",
        "",
    ]
    body = []
    for corner in corners:
        if model is None:
            sensitivity = ["pending"] * 3
        else:
            figure = model[corner]
            sensitivity = [fmt(figure["sigma_ua"]), fmt(figure["sensitivity_ua"]),
                           f"{optical_dbm(figure['sensitivity_ua']):+.1f}"]
        if corner in overload:
            amount, qualifier = overload[corner]
            prefix = {"≥": "≥ ", "below": "below ", "": ""}[qualifier]
            over = [f"{prefix}{fmt(amount)}", f"{prefix}{optical_dbm(amount):+.1f}"]
            if model is None:
                span = "pending"
            else:
                span = prefix + f"{optical_dbm(amount) - optical_dbm(model[corner]['sensitivity_ua']):.1f}"
        else:
            over, span = ["–", "–"], "–"
        body.append([corner] + sensitivity + over + [span])
    lines += table(["corner", "σ to 1 GHz (µA)", "sensitivity (µA)", "sensitivity (dBm)",
                    "overload (µA)", "overload (dBm)", "dynamic range (dB)"], body)
    if model is None:
        lines += ["", "The model benches are not built yet, so sensitivity and the model's figures are pending "
                  "(signoff/pending lists it)."]
    else:
        lines += [
            "",
            "The chain's output noise does not stop at 1 GHz. Integrated to 20 GHz, σ is larger, and a long record "
            "of the model, whose noise follows the transistor output density to 20 GHz, needs more light for Q = 6. "
            "The model_records bench runs a PRBS15 record with seeded noise at the estimate above, reads Q from the levels and "
            "spread of the eye at its best sampling phase, and finds the amplitude for Q = 6, which a second record "
            "confirms. σ to 20 GHz comes from transistors, the record figures from the model.",
            "",
        ]
        body = []
        for corner in corners:
            figure = model[corner]
            body.append([corner, fmt(figure["sigma_wide_ua"]), fmt(figure["prbs_q"]),
                         fmt(figure["record_sensitivity_ua"]), f"{optical_dbm(figure['record_sensitivity_ua']):+.1f}"])
        lines += table(["corner", "σ to 20 GHz (µA)", "record Q at the estimate", "record sensitivity (µA)",
                        "record sensitivity (dBm)"], body)
        lines += [
            "",
            "## Model against transistors",
            "",
            "The model's −3 dB bandwidth comes from its own sine sweep with parameters from block simulations at the "
            "same corner, and is compared with a transistor .ac of the whole chain made in the same command (row "
            "model_bw). The model's limiter is compared with the differential output of the transistor overload bench "
            "at 400 µA, the mean level of the ones at the best sampling phase.",
            "",
        ]
        levels = read_overload_levels(overload_path)
        body = []
        for corner in corners:
            figure = model[corner]
            transistor = levels.get(corner)
            body.append([corner, fmt(figure["bw_mhz"]), fmt(figure["chain_bw_mhz"]), fmt(figure["bw_error_pct"]),
                         fmt(figure["limit_high_mv"]), "–" if transistor is None else fmt(transistor)])
        lines += table(["corner", "model bandwidth (MHz)", "chain .ac (MHz)", "error (%)",
                        "model output at 400 µA (mV)", "transistor eye at 400 µA (mV)"], body)

    # power and acquisition
    lines += ["", "## Power and acquisition", "",
              "Power is taken from a transient in receive mode after the operating point. The acquisition times are "
              "the times for the output to settle within 1 mV of its final value with 100 and 20 µA on the inputs, in "
              f"the worse order, from power-up with a discharged integrator and after {ACQUISITION_TEST_MODE_US} µs of test mode. "
              "A shorter test mode, such as a self-test's, takes longer to leave.", ""]
    body = [[corner, fmt(corner_figure(values, "power_corners", corner)),
             fmt(corner_figure(values, "acquisition_powerup", corner)),
             fmt(corner_figure(values, "acquisition_test_exit", corner))] for corner in corners]
    lines += table(["corner", "power (mW)", "acquisition from power-up (µs)", f"acquisition after {ACQUISITION_TEST_MODE_US} µs of test mode (µs)"], body)

    # wafer sort
    low, high = pass_window_ua()
    lines += [
        "",
        "## Self-test and wafer sort",
        "",
        f"The self-test passes a die whose reported code lies within {PASS_CODES[0]} to {PASS_CODES[1]}. Code c adds "
        f"(2c − 15) µA to i_d, so an open-loop offset o is cancelled at x = (15 − o)/2 and the search reports code c for "
        f"x from c to c + 1. The window therefore accepts o from {low:+.0f} to {high:+.0f} µA. With o normal, of zero mean "
        "and of the standard deviation σ of the row open_loop_offset,",
        "",
        f"    yield = Φ({high:.0f} µA / σ) − Φ({low:.0f} µA / σ),",
        "",
        "where Φ is the standard normal distribution. The comparator's offset is left out, because the sequencer "
        "averages the two input orders.",
        "",
    ]
    body = []
    for corner in corners:
        sigma = corner_figure(values, "open_loop_offset", corner)
        share = sort_yield(sigma)
        body.append([corner, fmt(sigma), f"{100 * share:.4f}", f"{1e6 * (1 - share):.0f}"])
    lines += table(["corner", "open-loop offset σ (µA)", "sort yield (%)", "dies rejected (ppm)"], body)
    lines += [
        "",
        f"A tester reads the transimpedance from the DC output at forced codes {TESTER_CODES[0]} and {TESTER_CODES[1]}, "
        f"which differ by {2 * (TESTER_CODES[1] - TESTER_CODES[0])} µA of i_d.",
        "",
    ]
    body = []
    for corner in corners:
        gain = corner_figure(values, "tester_gain", corner)
        body.append([corner, fmt(gain), f"{20 * math.log10(gain * 1e3):.1f}",
                     fmt(corner_figure(values, "transimpedance", corner))])
    lines += table(["corner", "tester gain (kΩ)", "tester gain (dBΩ)", "transimpedance at 10 MHz (dBΩ)"], body)
    lines += [
        "",
        "The self-test with a chain offset of the other sign runs outside CI (make selftest-low). Its record, "
        f"{Path(selftest_low).name}, gives the code error (stretch row selftest_accuracy_low) and the tester's gain "
        "at every corner and names its run.",
    ]

    lines += limited_section(limited, corners, model, run)

    # drawn blocks
    if blocks:
        lines += drawn_section(blocks, corners, run, runs)

    # plots
    lines += ["", "## Plots", "",
              "The plots are drawn by scripts/plots.py from the curves of the transistor simulation with every drawn "
              "block from its extraction, and each names its run.", ""]
    for name, title in PLOTS:
        lines += [f"![{title}](plots/{name})", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    sheet = commands.add_parser("sheet", help="write the datasheet")
    sheet.add_argument("--spec", default="build/signoff/pyrtia/spec", help="sign-off output folder with values.csv and the run folders")
    sheet.add_argument("--config", default="signoff/pyrtia.toml")
    sheet.add_argument("--pending", default="signoff/pending")
    sheet.add_argument("--overload", default="doc/overload.md")
    sheet.add_argument("--plots", default="doc/plots")
    sheet.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs of the drawn blocks' own configurations")
    sheet.add_argument("--pictures", default="doc", help="folder of the layout pictures, beside the datasheet")
    sheet.add_argument("--selftest-low", default="doc/selftest-low.md")
    sheet.add_argument("--drawn", help="drawn blocks, separated by spaces (default: every [[cell]] with a layout)")
    sheet.add_argument("--commit", required=True)
    sheet.add_argument("--date", required=True)
    sheet.add_argument("--run", help="words that name the run, in place of the commit and date")
    sheet.add_argument("--out", default="doc/datasheet.md")

    overload = commands.add_parser("overload", help="write the record of the overload sweep")
    overload.add_argument("--sweep", default="build/overload")
    overload.add_argument("--corners", required=True, help="corner names, separated by spaces")
    overload.add_argument("--amplitudes", required=True, help="amplitudes in uA, separated by spaces")
    overload.add_argument("--config", default="sweeps/overload.toml")
    overload.add_argument("--commit", required=True)
    overload.add_argument("--date", required=True)
    overload.add_argument("--out", default="doc/overload.md")

    args = parser.parse_args(argv)
    try:
        if args.command == "sheet":
            text = datasheet(args.spec, args.config, args.pending, args.overload, args.plots, args.commit, args.date,
                             args.run, runs=args.runs, pictures=args.pictures, selftest_low=args.selftest_low,
                             drawn=None if args.drawn is None else args.drawn.split())
        else:
            amplitudes = [int(word) for word in args.amplitudes.split()]
            drawn, _ = load_blocks(args.config)
            if not drawn:
                raise MeasureError(f"{args.config} has no drawn block")
            text = overload_record(args.sweep, args.corners.split(), amplitudes, args.commit, args.date, drawn)
    except (MeasureError, ValueError) as error:
        print(f"error: {error}")
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
