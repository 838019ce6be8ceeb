import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
import prbs  # noqa: E402
from figures import MeasureError  # noqa: E402

UI = prbs.UI_PS * 1e-12


def write_columns(path, x, y):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([x, y]))


def test_transimpedance_in_dbohm(tmp_path):
    frequency = np.logspace(6, 10, 50)
    write_columns(tmp_path / "transimpedance.dat", frequency, np.full(50, 1000.0))
    _, z_db = plots.transimpedance_curve(tmp_path)
    assert z_db == pytest.approx(np.full(50, 60.0))


def test_transimpedance_of_zero_fails(tmp_path):
    frequency = np.logspace(6, 10, 50)
    write_columns(tmp_path / "transimpedance.dat", frequency, np.zeros(50))
    with pytest.raises(MeasureError):
        plots.transimpedance_curve(tmp_path)


def test_noise_is_divided_by_the_10_mhz_transimpedance(tmp_path):
    frequency = np.logspace(3, 9, 40)
    density = np.where(frequency < 1e6, 5e-8, 2.5e-8)
    write_columns(tmp_path / "noise_density.dat", frequency, density)
    (tmp_path / "run.log").write_text("z_ohm = 2500\nin_rms_ua = 0.25\n")
    _, input_density = plots.input_noise_curve(tmp_path)
    assert input_density[0] == pytest.approx(20.0)
    assert input_density[-1] == pytest.approx(10.0)


def test_noise_without_transimpedance_fails(tmp_path):
    frequency = np.logspace(3, 9, 40)
    write_columns(tmp_path / "noise_density.dat", frequency, np.full(40, 1e-8))
    (tmp_path / "run.log").write_text("in_rms_ua = 0.25\n")
    with pytest.raises(MeasureError, match="z_ohm"):
        plots.input_noise_curve(tmp_path)


def test_missing_curve_fails(tmp_path):
    (tmp_path / "run.log").write_text("z_ohm = 2500\n")
    with pytest.raises(MeasureError, match="no waveform"):
        plots.input_noise_curve(tmp_path)


def test_garbled_curve_fails(tmp_path):
    (tmp_path / "transimpedance.dat").write_text("1e6 2600\n" * 20 + "1e7 nan-ish\n")
    with pytest.raises(MeasureError):
        plots.transimpedance_curve(tmp_path)


def test_staircase_levels(tmp_path):
    step, start, z_ohm, offset_ua = 30e-9, 200e-9, 2200.0, 3.0
    t = np.arange(0, start + 17 * step, 1e-10)
    code = np.clip(((t - start) // step).astype(int), 0, 15)
    v = np.where(t >= start, z_ohm * (offset_ua + 2 * code - 15) * 1e-6, 0.0)
    write_columns(tmp_path / "stair.dat", t, v)
    (tmp_path / "run.log").write_text("step_ns = 30\nstair_ns1 = 200\n")
    levels = plots.staircase_levels(tmp_path)
    assert levels[0] == pytest.approx(-26.4, abs=0.1)
    assert levels[15] == pytest.approx(39.6, abs=0.1)


def test_eye_traces_fold_the_record(tmp_path):
    bits = prbs.stimulus_bits()
    t = np.arange(0, prbs.START_NS * 1e-9 + (len(bits) + 4) * UI, 5e-12)
    index = np.clip(((t - prbs.START_NS * 1e-9 - 200e-12) // UI).astype(int), 0, len(bits) - 1)
    v = np.where(np.array(bits)[index] == 1, 0.05, -0.05)
    write_columns(tmp_path / "eye.dat", t, v)
    (tmp_path / "run.log").write_text("z_ohm = 2500\nx_ua = 20\n")
    traces, ideal_mv = plots.eye_traces(tmp_path)
    assert ideal_mv == pytest.approx(50.0)
    assert len(traces) == 125
    time, value = traces[10]
    assert time[0] == pytest.approx(-prbs.UI_PS, abs=5) and time[-1] == pytest.approx(prbs.UI_PS, abs=5)
    assert set(np.round(value)) <= {50.0, -50.0}


def limited_record(folder, level):
    bits = prbs.stimulus_bits()
    t = np.arange(0, prbs.START_NS * 1e-9 + (len(bits) + 4) * UI, 5e-12)
    index = np.clip(((t - prbs.START_NS * 1e-9 - 300e-12) // UI).astype(int), 0, len(bits) - 1)
    write_columns(folder / "eye.dat", t, np.where(np.array(bits)[index] == 1, level, -level))
    (folder / "run.log").write_text("x_ua = 20\n")


def test_limited_eye_needs_no_transimpedance(tmp_path):
    limited_record(tmp_path, 0.2)
    traces, ideal_mv = plots.eye_traces(tmp_path, limited=True)
    assert ideal_mv is None
    assert set(np.round(traces[10][1])) <= {200.0, -200.0}
    with pytest.raises(MeasureError):
        plots.eye_traces(tmp_path)


def test_limited_eye_plot_of_two_records(tmp_path):
    if not shutil.which("magick"):
        pytest.fail("magick not found on PATH")
    limited_record(tmp_path / "lim_eye" / "tt", 0.2)
    limited_record(tmp_path / "lim_small" / "tt", 0.15)
    plots.plot_limited_eye(tmp_path, tmp_path / "lim_eye.png", "test", "tt")
    assert (tmp_path / "lim_eye.png").stat().st_size > 1000
    shutil.rmtree(tmp_path / "lim_small")
    with pytest.raises(MeasureError):
        plots.plot_limited_eye(tmp_path, tmp_path / "lim_eye.png", "test", "tt")


def test_render_writes_a_png(tmp_path):
    panel = plots.Axes((70, 56, 440, 250), (1e6, 1e9), (0, 80), x_log=True)
    panel.line([1e6, 1e9], [68, 60], "#000000")
    out = tmp_path / "plot.png"
    plots.render(out, (640, 350), "title", "source", [(panel, "frequency (Hz)", "|Z| (dBΩ)", None)], [("tt", "#000000")])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_curve_out_of_range_fails():
    panel = plots.Axes((70, 56, 440, 250), (1e6, 1e9), (0, 80), x_log=True)
    with pytest.raises(MeasureError):
        panel.line([-1, 0], [60, 60], "#000000")


def test_schematic_block_is_refused(tmp_path):
    netlists = ROOT / "tests" / "cases" / "datasheet" / "netlists"
    drawn = ["tia_input", "tia_post", "tia_buffer", "offset_loop"]
    for corner, case in (("tt", ROOT / "tests" / "cases" / "datasheet" / "spec" / "ac" / "tt"), ("ff_hot", netlists / "post_schematic")):
        folder = tmp_path / "ac" / corner
        folder.mkdir(parents=True)
        for name in ("cells.spice", "run.sp"):
            shutil.copy(case / name, folder / name)
    plots.check_extracted(tmp_path, "ac", ["tt"], drawn)
    with pytest.raises(MeasureError, match="ff_hot ran with tia_input, tia_buffer and offset_loop extracted"):
        plots.check_extracted(tmp_path, "ac", ["tt", "ff_hot"], drawn)


def test_missing_drawn_block_is_refused(tmp_path):
    folder = tmp_path / "ac" / "tt"
    folder.mkdir(parents=True)
    for name in ("cells.spice", "run.sp"):
        shutil.copy(ROOT / "tests" / "cases" / "datasheet" / "netlists" / "post_missing" / name, folder / name)
    with pytest.raises(MeasureError, match="tia_post"):
        plots.check_extracted(tmp_path, "ac", ["tt"], ["tia_input", "tia_post", "tia_buffer", "offset_loop"])


def run_plots(tmp_path, config):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), "--spec", str(tmp_path), "--run", "test",
                           "--config", str(config), "--out", str(tmp_path / "plots")], capture_output=True, text=True)


def test_command_reads_the_drawn_blocks_of_its_configuration(tmp_path):
    cases = ROOT / "tests" / "cases" / "datasheet"
    done = run_plots(tmp_path, cases / "config.toml")
    assert done.returncode == 1 and "no run folder for bench ac at tt" in done.stdout
    done = run_plots(tmp_path, cases / "tia_post.toml")
    assert done.returncode == 1 and "has no drawn block" in done.stdout


def test_ticks():
    assert plots.ticks(1e3, 1e9, True) == [1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9]
    assert plots.ticks(-60, 60, False) == [-60, -40, -20, 0, 20, 40, 60]
