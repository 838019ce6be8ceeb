import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from extracted_runs import RunError, count  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extracted_runs"
MERGED = CASES / "post_merged.spice"


def runs(folder):
    return sorted((CASES / folder).glob("*/*/cells.spice"))


def test_runs_that_hold_the_extraction_count():
    assert count(runs("runs"), {"tia_post": MERGED}) == {"tia_post": [2, 2]}


def test_schematic_copy_is_not_counted_as_extracted():
    assert count(runs("schematic_run"), {"tia_post": MERGED}) == {"tia_post": [1, 0]}


def test_missing_extraction_fails():
    with pytest.raises(RunError, match="no extraction"):
        count(runs("runs"), {"tia_post": CASES / "absent.spice"})


def test_extraction_without_the_cell_fails():
    with pytest.raises(RunError, match="no .subckt tia_buffer"):
        count(runs("runs"), {"tia_buffer": MERGED})


def test_unterminated_subcircuit_fails():
    with pytest.raises(RunError, match="no .ends"):
        count(runs("runs"), {"tia_post": CASES / "no_ends.spice"})


def test_no_runs_fail():
    with pytest.raises(RunError, match="no run folder"):
        count([], {"tia_post": MERGED})


def command(folder, *cells):
    arguments = [sys.executable, str(ROOT / "scripts" / "extracted_runs.py"), "--runs", str(CASES / folder)]
    for cell in cells:
        arguments += ["--cell", cell]
    return subprocess.run(arguments, capture_output=True, text=True)


def test_command_passes_and_fails():
    good = command("runs", f"tia_post={MERGED}")
    assert good.returncode == 0
    assert "receiver runs with tia_post: 2, from its extraction: 2" in good.stdout
    assert command("schematic_run", f"tia_post={MERGED}").returncode == 1
    assert command("runs", "tia_post").returncode == 1
