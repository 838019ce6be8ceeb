import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "selftest_seq.sv", ROOT / "tests" / "selftest_seq_tb.sv"]


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", text, re.M)}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("icarus") / "selftest_seq_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_bench_finished(bench):
    assert re.search(r"^summary: \d+ checks, \d+ failures$", bench, re.M), bench
    found = figures(bench)
    for name in ("failures", "reset_unknowns", "pass_rate_pct"):
        assert name in found, f"{name} not printed"


def test_no_misses(bench):
    misses = [line for line in bench.splitlines() if line.startswith("MISS")]
    assert not misses, "\n".join(misses)
    assert figures(bench)["failures"] == 0


def test_outputs_known_in_reset(bench):
    assert figures(bench)["reset_unknowns"] == 0


def test_noise_pass_rate(bench):
    assert figures(bench)["pass_rate_pct"] >= 99.0


def test_failing_dies_fail(bench):
    for name in ("clamped at code 0", "clamped at code 15", "code 2, out of window",
                 "comparator stuck high", "comparator stuck low", "dac polarity reversed"):
        line = next((line for line in bench.splitlines() if line.startswith(name)), None)
        assert line is not None, f"case {name} not run"
        assert re.search(r"pass 0\b", line), line


def test_figures_reject_garbled_output():
    assert figures("failures = 3\nreset_unknowns = x\n") == {"failures": 3.0}
    assert figures("") == {}
