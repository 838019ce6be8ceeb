#!/usr/bin/env python3
"""CPU minutes of each bench and of the planted faults in signoff's run folders.

signoff records only the wall time of each check in report.json, not the time of a run. Each run is one
single-threaded process in its own folder, and signoff writes the folder's netlist and command line when the run
starts, so a run's CPU time is taken as the span from the first to the last file written in its folder. That
holds while every run has a core of its own; on a loaded machine the span also counts the time spent waiting.
"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import MeasureError  # noqa: E402


def span_seconds(folder):
    """Seconds from the first to the last file written in a run folder, links counted by their own times."""
    times = [path.lstat().st_mtime for path in Path(folder).rglob("*") if path.is_symlink() or path.is_file()]
    if len(times) < 2:
        raise MeasureError(f"{folder}: {len(times)} files, so the run has no span")
    return max(times) - min(times)


def bench_runs(spec):
    """Span of every run under spec/BENCH/RUN, by bench."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasureError(f"no folder {spec}")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [span_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise MeasureError(f"{bench}: no run folder")
        benches[bench.name] = runs
    if not benches:
        raise MeasureError(f"{spec}: no bench folder")
    return benches


def check_seconds(report):
    """Wall seconds of each check as report.json gives them."""
    report = Path(report)
    if not report.is_file():
        raise MeasureError(f"no file {report}")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{report}: cannot read the seconds of each check ({error})") from None


def fault_runs(faults):
    """Spans of the bench runs of each planted fault, from every spec folder that the fault's run holds, and the
    fault's own span from its patch to its last file, which also holds its build and any check without a bench."""
    faults = Path(faults)
    result = {}
    if not faults.is_dir():
        return result
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        spans = []
        for spec in sorted(fault.rglob("spec")):
            if spec.is_dir():
                spans += [span for runs in bench_runs(spec).values() for span in runs]
        result[fault.name] = {"runs": spans, "wall": span_seconds(fault)}
    return result


def summary(folder):
    """A run of signoff run holds report.json, and one of signoff sim does not."""
    folder = Path(folder)
    report = folder / "report.json"
    return {
        "benches": bench_runs(folder / "spec"),
        "faults": fault_runs(folder / "faults"),
        "checks": check_seconds(report) if report.exists() else None,
    }


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table(folder, result):
    lines = [f"{folder}", "", "| bench | runs | CPU minutes | longest run, minutes |", "|---|---|---|---|"]
    total, count = 0.0, 0
    for bench, runs in result["benches"].items():
        lines.append(f"| {bench} | {len(runs)} | {minutes(sum(runs))} | {minutes(max(runs))} |")
        total += sum(runs)
        count += len(runs)
    lines.append(f"| all | {count} | {minutes(total)} | |")
    lines += ["", "| fault | runs | CPU minutes | wall minutes |", "|---|---|---|---|"]
    fault_total, fault_count = 0.0, 0
    for fault, found in result["faults"].items():
        lines.append(f"| {fault} | {len(found['runs'])} | {minutes(sum(found['runs']))} | {minutes(found['wall'])} |")
        fault_total += sum(found["runs"])
        fault_count += len(found["runs"])
    lines.append(f"| all | {fault_count} | {minutes(fault_total)} | |")
    if result["checks"] is None:
        lines += ["", "no report.json, so no wall time of each check"]
    else:
        checks = ", ".join(f"{name} {minutes(seconds)}" for name, seconds in result["checks"].items())
        lines += ["", f"wall minutes of each check: {checks}"]
    return lines, total, fault_total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folders", nargs="+", type=Path, help="run folders of signoff, such as build/signoff/pyrtia")
    args = parser.parse_args(argv)
    try:
        results = [(folder, summary(folder)) for folder in args.folders]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    benches, faults = 0.0, 0.0
    for folder, result in results:
        lines, bench_total, fault_total = table(folder, result)
        print("\n".join(lines) + "\n")
        benches += bench_total
        faults += fault_total
    print(f"benches = {minutes(benches)}")
    print(f"faults = {minutes(faults)}")
    print("CPU minutes are the spans of single-threaded runs, so they hold only where each run had a core to itself")
    return 0


if __name__ == "__main__":
    sys.exit(main())
