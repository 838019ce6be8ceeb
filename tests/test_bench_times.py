import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_times  # noqa: E402
from figures import MeasureError  # noqa: E402

START = 1_800_000_000


def run_folder(folder, seconds, offset=0):
    """A run folder whose netlist is written at the start and whose log is written seconds later."""
    folder.mkdir(parents=True)
    for name, moment in (("run.sp", 0), ("run.log.cmd", 0.5), ("run.log", seconds)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (START + offset + moment, START + offset + moment))


def signoff_run(tmp_path, ac=(30, 90)):
    top = tmp_path / "pyrtia"
    run_folder(top / "spec" / "ac" / "tt", ac[0])
    run_folder(top / "spec" / "ac" / "ff_hot", ac[1], offset=40)
    run_folder(top / "spec" / "selftest" / "tt", 210, offset=5)
    run_folder(top / "faults" / "buffer_pair_width" / "run" / "spec" / "model" / "tt", 20, offset=300)
    run_folder(top / "faults" / "buffer_pair_width" / "run" / "spec" / "model" / "ss_hot", 28, offset=300)
    run_folder(top / "faults" / "cross_quad_gate" / "run" / "cells", 6, offset=400)
    (top / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 330.0}, "faults": {"seconds": 42.0}}}))
    return top


@pytest.mark.parametrize("ac", [(30, 90), (90, 30)])
def test_minutes_of_each_bench(tmp_path, ac):
    result = bench_times.summary(signoff_run(tmp_path, ac))
    assert sorted(result["benches"]) == ["ac", "selftest"]
    assert sum(result["benches"]["ac"]) == pytest.approx(120)
    assert max(result["benches"]["ac"]) == pytest.approx(90)
    assert result["benches"]["selftest"] == [pytest.approx(210)]
    assert result["checks"] == {"spec": 330.0, "faults": 42.0}


def test_minutes_of_each_fault(tmp_path):
    faults = bench_times.summary(signoff_run(tmp_path))["faults"]
    assert sorted(faults["buffer_pair_width"]["runs"]) == [pytest.approx(20), pytest.approx(28)]
    assert faults["buffer_pair_width"]["wall"] == pytest.approx(28)
    assert faults["cross_quad_gate"] == {"runs": [], "wall": pytest.approx(6)}


def test_printed_totals(tmp_path, capsys):
    assert bench_times.main([str(signoff_run(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "| ac | 2 | 2.0 | 1.5 |" in out
    assert "| selftest | 1 | 3.5 | 3.5 |" in out
    assert "benches = 5.5" in out.splitlines()
    assert "faults = 0.8" in out.splitlines()


def test_sim_folder_without_report(tmp_path, capsys):
    top = tmp_path / "sim"
    run_folder(top / "spec" / "selftest" / "tt", 210)
    assert bench_times.main([str(top)]) == 0
    assert "no report.json" in capsys.readouterr().out


def test_link_counts_by_its_own_time(tmp_path):
    folder = tmp_path / "spec" / "chain" / "tt"
    run_folder(folder, 60)
    target = tmp_path / "selftest_seq.vvp"
    target.write_text("image")
    os.utime(target, (START - 3600, START - 3600))
    (folder / "cosim").symlink_to(target)
    os.utime(folder / "cosim", (START + 1, START + 1), follow_symlinks=False)
    assert bench_times.span_seconds(folder) == pytest.approx(60)


def test_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck")
    with pytest.raises(MeasureError, match="no span"):
        bench_times.bench_runs(tmp_path / "spec")


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no run folder"):
        bench_times.bench_runs(tmp_path / "spec")


def test_missing_spec_folder_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path / "absent")]) == 1
    assert "no folder" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path):
    top = signoff_run(tmp_path)
    (top / "report.json").write_text('{"checks": {"spec": {"seconds": "fast"}}}')
    with pytest.raises(MeasureError, match="seconds"):
        bench_times.summary(top)
    (top / "report.json").write_text("{not json")
    with pytest.raises(MeasureError, match="seconds"):
        bench_times.summary(top)
