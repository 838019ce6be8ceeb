import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

SEQUENCER_OUTPUT = """test-mode gain 2523.4 ohm, lsb 5.045 mV, decision noise 0.662 mV rms
summary: 400 dies, 201 passed, 290 near a code edge, 34801 checks, 3 failures
dies = 400
passing_dies = 201
ambiguous_dies = 290
failures = 3
"""


def test_parameter_file():
    text = "# receive mode\nz_ohm 2550\n\nvlim_v 3.5e-1\n"
    assert logic_bench.parameters(text, "p") == {"z_ohm": 2550.0, "vlim_v": 0.35}


@pytest.mark.parametrize("line", ["z_ohm", "z_ohm 2k5", "z_ohm 2550 ohm"])
def test_garbled_parameter_fails(line):
    with pytest.raises(logic_bench.BenchError, match="cannot read"):
        logic_bench.parameters(f"vlim_v 0.35\n{line}\n", "p")


def test_parameters_set_twice_fail():
    assert logic_bench.merge({"z_ohm": 1.0}, {"z_test_ohm": 2.0}) == {"z_ohm": 1.0, "z_test_ohm": 2.0}
    with pytest.raises(logic_bench.BenchError, match="z_ohm"):
        logic_bench.merge({"z_ohm": 1.0}, {"z_ohm": 2.0})


def test_bench_figures_known():
    found = logic_bench.bench_figures(SEQUENCER_OUTPUT, logic_bench.SEQUENCER_FIGURES, "tb")
    assert found == {"dies": 400, "passing_dies": 201, "ambiguous_dies": 290, "failures": 3}


def test_unfinished_bench_fails():
    cut = SEQUENCER_OUTPUT.split("summary")[0]
    with pytest.raises(logic_bench.BenchError, match="no summary"):
        logic_bench.bench_figures(cut, logic_bench.SEQUENCER_FIGURES, "tb")


@pytest.mark.parametrize("old, new", [("failures = 3", "failures = x"), ("failures = 3", "failures = -3"),
                                      ("failures = 3\n", "")])
def test_garbled_or_missing_count_fails(old, new):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.bench_figures(SEQUENCER_OUTPUT.replace(old, new), logic_bench.SEQUENCER_FIGURES, "tb")


def run_reset_bench(tmp_path, sequencer):
    image = tmp_path / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(sequencer),
                            str(logic_bench.RESET_BENCH)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return logic_bench.bench_figures(run.stdout, logic_bench.RESET_FIGURES, "reset_tb")


def test_reset_bench_on_the_sequencer(tmp_path):
    assert run_reset_bench(tmp_path, logic_bench.SEQUENCER) == {"reset_unknowns": 0, "reset_not_low": 0}


def test_reset_bench_sees_an_unreset_output(tmp_path):
    text = logic_bench.SEQUENCER.read_text()
    assert "      code <= 4'd0;\n    end else begin" in text
    copy = tmp_path / "selftest_seq.sv"
    copy.write_text(text.replace("      code <= 4'd0;\n    end else begin", "    end else begin"))
    found = run_reset_bench(tmp_path, copy)
    # four code bits at each of the three samples
    assert found["reset_unknowns"] == 12
