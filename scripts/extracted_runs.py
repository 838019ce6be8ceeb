"""Which runs of a sign-off folder simulated each drawn block from its extraction."""

import argparse
import sys
from pathlib import Path


class RunError(Exception):
    pass


def body(text, cell, source):
    lines = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if lines is not None:
                raise RunError(f"{source}: {cell} is defined twice")
            lines = [" ".join(words)]
            continue
        if lines is not None and not lines[-1].lower().startswith(".ends"):
            lines.append(" ".join(words))
    if lines is None:
        return None
    if not lines[-1].lower().startswith(".ends"):
        raise RunError(f"{source}: {cell} has no .ends")
    return lines


def count(runs, extractions):
    """For each block: runs that hold it, and those whose copy is its extraction line for line."""
    wanted = {}
    for cell, path in extractions.items():
        if not path.is_file():
            raise RunError(f"no extraction {path}")
        lines = body(path.read_text(), cell, str(path))
        if lines is None:
            raise RunError(f"{path}: no .subckt {cell}")
        wanted[cell] = lines

    if not runs:
        raise RunError("no run folder holds a cells.spice")
    result = {cell: [0, 0] for cell in wanted}
    for cells in runs:
        text = cells.read_text()
        for cell, lines in wanted.items():
            found = body(text, cell, str(cells))
            if found is None:
                continue
            result[cell][0] += 1
            if found == lines:
                result[cell][1] += 1
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, required=True, help="a sign-off spec folder")
    parser.add_argument("--cell", action="append", required=True, metavar="NAME=EXTRACTION")
    args = parser.parse_args()

    try:
        extractions = {}
        for item in args.cell:
            name, equals, path = item.partition("=")
            if not equals or not name or not path:
                raise RunError(f"not NAME=EXTRACTION: {item!r}")
            extractions[name] = Path(path)
        runs = sorted(args.runs.glob("*/*/cells.spice"))
        result = count(runs, extractions)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    status = 0
    for cell, (holding, drawn) in result.items():
        print(f"receiver runs with {cell}: {holding}, from its extraction: {drawn}")
        if holding == 0 or drawn != holding:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
