#!/usr/bin/env python3
"""Sequencer bench around the real-number model, with parameters simulated at the bench's corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "selftest_seq.sv"
SEQUENCER_BENCH = ROOT / "benches" / "logic" / "sequencer_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
SEQUENCER_FIGURES = ("dies", "passing_dies", "ambiguous_dies", "failures")
RESET_FIGURES = ("reset_unknowns", "reset_not_low")


class BenchError(Exception):
    pass


def parameters(text, source):
    """name value pairs of a parameter file; a line that is neither fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{source}:{number}: cannot read '{line}'") from None
    return found


def merge(receive, test):
    shared = sorted(set(receive) & set(test))
    if shared:
        raise BenchError(f"both parameter files set {', '.join(shared)}")
    return {**receive, **test}


def bench_figures(text, names, source):
    """Figures a bench printed, which must have finished and printed each name once as an integer."""
    if not re.search(r"^summary: ", text, re.M):
        raise BenchError(f"{source} printed no summary")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{source} printed {name} {len(values)} times")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise BenchError(f"{source}: {name} = {values[0]} is not a count")
        found[name] = int(values[0])
    return found


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} failed, see {log}")
    return result.stdout


def icarus(sources, name, folder, plusargs=()):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], folder / f"{name}_build.log", folder)
    text = run(["vvp", "-n", str(image), *plusargs], folder / f"{name}.log", folder)
    if re.search(r"FATAL|\$fatal|^ERROR", text, re.M):
        raise BenchError(f"{name} stopped on an error, see {folder / (name + '.log')}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--receive-params", type=Path,
                        help="receive-mode parameters from this file instead of scripts/model_params.py")
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "rx_model.sv",
                        help="the model's SystemVerilog source")
    args = parser.parse_args()

    if "SIGNOFF_DIR" not in os.environ:
        print("error: SIGNOFF_DIR is not set; run inside a signoff command bench", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        receive_file = folder / "receive_params.txt"
        if args.receive_params:
            receive_file = args.receive_params.resolve()
        else:
            run([sys.executable, str(ROOT / "scripts" / "model_params.py"), "--out", str(receive_file)],
                folder / "model_params.log", ROOT)
        test_file = folder / "test_params.txt"
        test_output = run([sys.executable, str(ROOT / "scripts" / "test_params.py"), "--out", str(test_file)],
                          folder / "test_params.log", ROOT)

        merged = merge(parameters(receive_file.read_text(), receive_file),
                       parameters(test_file.read_text(), test_file))
        params_file = folder / "rx_params.txt"
        params_file.write_text("".join(f"{name} {value:.9g}\n" for name, value in merged.items()))

        if not args.model.is_file():
            raise BenchError(f"no model source {args.model}")
        sequencer_text = icarus([SEQUENCER, args.model.resolve(), SEQUENCER_BENCH], "sequencer_tb", folder,
                                [f"+model_params={params_file}"])
        reset_text = icarus([SEQUENCER, RESET_BENCH], "reset_tb", folder)
        results = bench_figures(sequencer_text, SEQUENCER_FIGURES, "sequencer_tb")
        results.update(bench_figures(reset_text, RESET_FIGURES, "reset_tb"))
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in sequencer_text.splitlines() + reset_text.splitlines():
        if line.startswith("MISS"):
            print(line)
    print(test_output, end="")
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
