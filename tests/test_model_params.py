import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
import model_params  # noqa: E402
from figures import MeasureError  # noqa: E402


def write_data(path, names, rows):
    lines = [" ".join(["frequency", *names])] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_composed_blocks_multiply(tmp_path):
    # stage 1 of 1 kohm at -90 degrees, a post gain of 3 and a buffer of 0.8
    freq = np.logspace(6, 10, 20)
    rows = [[f, 0.0, -1000.0, 3.0, 0.0, 0.8, 0.0] for f in freq]
    write_data(tmp_path / "blocks.dat", ["z1_re", "z1_im", "a2_re", "a2_im", "a3_re", "a3_im"], rows)
    found, chain = model_params.compose(model_params.load_columns(tmp_path / "blocks.dat", 6))
    assert np.allclose(found, freq)
    assert np.allclose(chain, -2400j)


def test_short_or_garbled_data_fails(tmp_path):
    path = tmp_path / "noise.dat"
    write_data(path, ["density"], [[1e3, 1e-8]] * 3)
    with pytest.raises(MeasureError, match="fewer than"):
        model_params.load_columns(path, 1)
    path.write_text("frequency density\n1e3 1e-8\n2e3 nan\n")
    with pytest.raises(MeasureError, match="finite"):
        model_params.load_columns(path, 1, minimum=1)
    path.write_text("frequency density\n1e3 1e-8 5\n")
    with pytest.raises(MeasureError, match="columns"):
        model_params.load_columns(path, 1, minimum=1)
    path.write_text("frequency density\n1e3 volts\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_params.load_columns(path, 1, minimum=1)
    with pytest.raises(MeasureError, match="no data file"):
        model_params.load_columns(tmp_path / "absent.dat", 1)


def transfer(slope, vlim, offset=0.003):
    """The limit deck's five outputs for a tanh chain with an output offset."""
    def vod(current_p, current_n):
        return offset + vlim * math.tanh(slope * (current_p - current_n) / vlim)
    half = 200e-6
    return {"vod_zero": vod(half, half), "vod_up": vod(half + 1e-6, half - 1e-6),
            "vod_down": vod(half - 1e-6, half + 1e-6), "vod_high": vod(400e-6, 0), "vod_low": vod(0, 400e-6)}


def test_limiter_from_the_dc_transfer():
    vlim, slope = model_params.limiter(transfer(2500, 0.2))
    assert slope == pytest.approx(2500, rel=1e-3)
    assert vlim == pytest.approx(0.2, rel=1e-3)


def test_inverted_transfer_fails():
    values = transfer(2500, 0.2)
    values["vod_up"], values["vod_down"] = values["vod_down"], values["vod_up"]
    with pytest.raises(MeasureError, match="slope"):
        model_params.limiter(values)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        model_params.environment()


def test_missing_netlist_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError, match="no file"):
        model_params.environment()


def test_parameter_file_reading(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# comment\nz_ohm 2500\n\nf1_hz 1e9\n")
    assert model_bench.read_parameters(path) == {"z_ohm": 2500.0, "f1_hz": 1e9}
    path.write_text("z_ohm 2500 ohm\n")
    with pytest.raises(MeasureError, match="not a name and a number"):
        model_bench.read_parameters(path)
    path.write_text("z_ohm many\n")
    with pytest.raises(MeasureError, match="not a name and a number"):
        model_bench.read_parameters(path)


def known_output(freq, roll_off_hz=None):
    """7 pA/rtHz with fk of 30 MHz and fc of 2.3 GHz behind the model's poles at 1.6 GHz and 200 kHz high-pass."""
    shape = 1 + 30e6 / freq + model_fit.rising_shape(freq, 2.3e9)
    output = 7e-12 * model_fit.model_response(freq, 1.6e9, 1.6e9, 2e5) * np.sqrt(shape)
    if roll_off_hz:
        output = output / np.sqrt(1 + (freq / roll_off_hz) ** 2)
    return output


def test_noise_fit_follows_a_known_output_density():
    freq = np.logspace(3, math.log10(20e9), 141)
    noise = model_params.fit_noise(freq, known_output(freq), 3e-7, 1.6e9, 1.6e9, 2e5)
    assert noise["flicker"] == pytest.approx(30e6, rel=1e-6)
    assert noise["corner"] == pytest.approx(2.3e9, rel=1e-6)


def test_noise_fit_integrates_to_the_wide_sigma():
    # flicker of the model's four sources differs from 1/f, so S0 moves a little to keep the integral
    freq = np.logspace(3, math.log10(20e9), 141)
    wide = model_fit.integrate(known_output, 1e3, 20e9)
    noise = model_params.fit_noise(freq, known_output(freq), wide, 1.6e9, 1.6e9, 2e5)
    assert noise["white"] == pytest.approx(7e-12, rel=0.02)
    model = model_fit.model_output_noise(freq, noise["white"], 1.6e9, 1.6e9, 2e5, noise["flicker"], noise["corner"])
    assert model_fit.integrate(lambda f: np.interp(np.log(f), np.log(freq), model), 1e3, 20e9) == \
        pytest.approx(wide, rel=2e-3)
    assert noise["error_pct"] < 12


def test_noise_fit_reports_a_steeper_roll_off():
    # the same density behind a third pole at 3 GHz: the model can only follow it approximately
    freq = np.logspace(3, math.log10(20e9), 141)
    output = known_output(freq, 3e9)
    noise = model_params.fit_noise(freq, output, 3e-7, 1.6e9, 1.6e9, 2e5)
    assert noise["corner"] > 2.3e9
    assert noise["error_pct"] > 5


def write_noise(folder, top=20e9, wide=True, garble=False):
    freq = np.logspace(3, math.log10(top), 141)
    output = 2000 * known_output(freq)
    write_data(folder / "noise_density.dat", ["density"], np.column_stack([freq, output]))
    write_data(folder / "noise_z.dat", ["zmag"], [[f, 2000.0] for f in np.logspace(3, 9, 121)])
    if garble:
        (folder / "noise_density.dat").write_text("frequency density\n1e3 2e-8\n2e3 -\n")
    log = folder / "noise.log"
    log.write_text("onoise_total = 4.8e-4\n" + ("onoise_total_wide = 6.7e-4\n" if wide else ""))
    return log


def test_noise_figures_from_the_decks(tmp_path):
    noise = model_params.noise_figures(tmp_path, write_noise(tmp_path), 1.6e9, 1.6e9, 2e5)
    assert noise["sigma"] == pytest.approx(0.24e-6, rel=1e-9)
    assert noise["wide"] == pytest.approx(0.335e-6, rel=1e-9)
    assert noise["corner"] == pytest.approx(2.3e9, rel=1e-4)


@pytest.mark.parametrize("case, message", [({"wide": False}, "onoise_total_wide"),
                                           ({"top": 1e9}, "short of"),
                                           ({"garble": True}, "not a number")])
def test_bad_noise_output_fails(tmp_path, case, message):
    log = write_noise(tmp_path, **case)
    with pytest.raises(MeasureError, match=message):
        model_params.noise_figures(tmp_path, log, 1.6e9, 1.6e9, 2e5)


def test_missing_noise_file_fails(tmp_path):
    log = write_noise(tmp_path)
    (tmp_path / "noise_density.dat").unlink()
    with pytest.raises(MeasureError, match="no data file"):
        model_params.noise_figures(tmp_path, log, 1.6e9, 1.6e9, 2e5)


def test_wide_noise_below_the_1ghz_noise_fails(tmp_path):
    log = write_noise(tmp_path)
    log.write_text("onoise_total = 6.7e-4\nonoise_total_wide = 4.8e-4\n")
    with pytest.raises(MeasureError, match="exceeds"):
        model_params.noise_figures(tmp_path, log, 1.6e9, 1.6e9, 2e5)


def bench_result(record_sigma, wide, check_q):
    return {"prbs_sigma_ua": record_sigma, "sigma_wide_ua": wide, "noise_error_pct": 100 * abs(record_sigma - wide) / wide,
            "record_sensitivity_ua": 2.0, "record_check_q": check_q}


@pytest.mark.parametrize("record_sigma, wide, check_q, failures", [
    (0.35, 0.337, 6.1, 0), (0.50, 0.337, 6.0, 1), (0.337, 0.50, 6.0, 1), (0.34, 0.337, 5.2, 1), (0.34, 0.337, 6.8, 1),
    (0.50, 0.337, 4.0, 2)])
def test_bench_checks_noise_and_the_checked_record(record_sigma, wide, check_q, failures):
    assert len(model_bench.check_figures(bench_result(record_sigma, wide, check_q))) == failures


def fake_decks(folder, ran):
    """Stands in for ngspice: two poles at 1 and 2 GHz from 1 kohm times 2.5, fu of 200 kHz, a tanh limiter."""
    def run_decks(env, decks):
        ran.extend(decks)
        freq = np.logspace(6, math.log10(20e9), 200)
        z1 = 1000 / ((1 + 1j * freq / 1e9) * (1 + 1j * freq / 2e9))
        rows = [[f, z.real, z.imag, 2.5, 0.0, 1.0, 0.0] for f, z in zip(freq, z1)]
        write_data(folder / "blocks.dat", ["z1_re", "z1_im", "a2_re", "a2_im", "a3_re", "a3_im"], rows)
        logs = {"loop": folder / "loop.log", "limit": folder / "limit.log"}
        logs["loop"].write_text("fu_hz = 2e5\n")
        logs["limit"].write_text("".join(f"{name} = {value!r}\n" for name, value in transfer(2500, 0.2).items()))
        if "noise" in decks:
            logs["noise"] = write_noise(folder)
        return logs
    return run_decks


@pytest.mark.parametrize("noise", [False, True])
def test_noise_deck_only_where_asked(tmp_path, monkeypatch, noise):
    ran = []
    monkeypatch.setattr(model_params, "run_decks", fake_decks(tmp_path, ran))
    env = {"dir": tmp_path, "header": "header.spice", "netlist": "cells.spice", "corner": "tt"}
    values, _ = model_params.measure(env, noise=noise)
    receive = {"z_ohm", "f1_hz", "f2_hz", "fu_hz", "vlim_v"}
    noise_names = {"noise_a_rms", "noise_wide_a_rms", "noise_white_a_rthz", "noise_flicker_hz", "noise_corner_hz"}
    assert set(ran) == {"blocks", "loop", "limit"} | ({"noise"} if noise else set())
    assert set(values) == receive | (noise_names if noise else set())
    assert values["z_ohm"] == pytest.approx(2500, rel=1e-3)
    assert values["fu_hz"] == 2e5
    if noise:
        assert values["noise_a_rms"] == pytest.approx(0.24e-6, rel=1e-9)


@pytest.mark.parametrize("part", ["bandwidth", "records"])
def test_bench_outside_signoff_fails(monkeypatch, capsys, part):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([part]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().out


def test_unknown_bench_part_fails():
    with pytest.raises(SystemExit):
        model_bench.main(["sweep"])


def test_amplifier_load_is_rx_lim_without_rx_top():
    subckt, ports = model_params.lim_load()
    assert ports == ["outp", "outn", "tbp", "tbn", "iref_lim", "test", "vdd", "vss"]
    assert subckt.startswith(".subckt lim_load bp bn outp outn ")
    assert "rx_top" not in subckt.replace("* linear receiver", "")
    for name in ("xtrm1", "xtrm2", "xtsp", "xtsn", "xlbias", "xlim"):
        assert f"\n{name} " in subckt
    assert "limiting_amp" in model_params.lim_block()


def test_amplifier_load_without_rx_top_fails(tmp_path):
    path = tmp_path / "rx_lim.sp"
    path.write_text(".subckt rx_lim bp bn outp outn vdd vss\nxlim bp bn outp outn vdd vss limiting_amp\n.ends\n")
    with pytest.raises(MeasureError, match="one rx_top instance"):
        model_params.lim_load(path)
    with pytest.raises(MeasureError, match="no file"):
        model_params.lim_load(tmp_path / "absent.sp")


def amplifier_data(folder, gain=200.0, pole=3e9, corner=50e3, buffer=0.8, loaded=0.78):
    """lim_blocks.dat and lim_low.dat of an amplifier behind a buffer whose gain the termination moves."""
    def rows(freq):
        line = gain * buffer * model_fit.two_pole(freq, pole, pole) * model_fit.high_pass(freq, corner)
        return [[f, buffer, 0.0, z.real, z.imag, loaded, 0.0] for f, z in zip(freq, line)]
    write_data(folder / "lim_blocks.dat", ["a3_re", "a3_im", "alim_re", "alim_im", "ab_re", "ab_im"],
               rows(np.logspace(6, math.log10(20e9), 200)))
    write_data(folder / "lim_low.dat", ["a3_re", "a3_im", "alim_re", "alim_im"],
               [row[:5] for row in rows(np.logspace(1, math.log10(20e6), 127))])
    return (model_params.load_columns(folder / "lim_blocks.dat", 6),
            model_params.load_columns(folder / "lim_low.dat", 4))


DC = {"line_receive": 0.01, "in_receive": 1e-5, "line_zero": 0.002, "in_zero": 1e-4, "line_high": 0.24,
      "in_high": 0.13, "line_low": -0.238, "in_low": -0.131}


def test_amplifier_stage_from_known_responses(tmp_path):
    values, checks = model_params.lim_stage(*amplifier_data(tmp_path), DC)
    assert values["lim_gain"] == pytest.approx(200, rel=1e-3)
    assert values["lim_f0_hz"] == pytest.approx(3e9, rel=0.01)
    assert values["lim_q"] == pytest.approx(0.5, rel=0.01)
    assert values["lim_fu_hz"] == pytest.approx(50e3, rel=0.01)
    assert values["lim_vlim_v"] == pytest.approx(0.239, rel=1e-3)
    assert values["lim_offset_v"] == pytest.approx(0.01 / 200 - 1e-5, rel=1e-3)
    assert checks["lim_load_ratio"] == pytest.approx(0.78 / 0.8, rel=1e-6)
    assert checks["lim_alone_gain"] == pytest.approx(200 * 0.8 / 0.78, rel=1e-3)


@pytest.mark.parametrize("swap", [("line_high", "line_low"), ("in_high", "in_low"), ("line_zero", "line_high")])
def test_amplifier_transfer_out_of_order_fails(tmp_path, swap):
    dc = dict(DC)
    dc[swap[0]], dc[swap[1]] = dc[swap[1]], dc[swap[0]]
    with pytest.raises(MeasureError, match="does not rise"):
        model_params.lim_stage(*amplifier_data(tmp_path), dc)


def test_amplifier_without_high_pass_fails(tmp_path):
    with pytest.raises(MeasureError, match="never falls"):
        model_params.lim_stage(*amplifier_data(tmp_path, corner=1e-3), DC)


def test_amplifier_decks_only_where_asked(tmp_path, monkeypatch):
    ran = []
    receive = fake_decks(tmp_path, ran)

    def run_decks(env, decks):
        logs = receive(env, decks)
        amplifier_data(tmp_path)
        logs["lim_dc"] = tmp_path / "lim_dc.log"
        logs["lim_dc"].write_text("".join(f"{name} = {value!r}\n" for name, value in DC.items()))
        logs["lim_noise"] = tmp_path / "lim_noise.log"
        logs["lim_noise"].write_text("lim_onoise_total_wide = 0.0216\nlim_z_ohm = 4e5\n")
        return logs

    monkeypatch.setattr(model_params, "run_decks", run_decks)
    env = {"dir": tmp_path, "header": "header.spice", "netlist": "cells.spice", "corner": "tt"}
    values, _ = model_params.measure(env, noise=True, lim=True)
    assert set(ran) == {"blocks", "loop", "limit", "noise", "lim_dc", "lim_noise"}
    assert values["lim_noise_wide_a_rms"] == pytest.approx(0.054e-6, rel=1e-9)
    assert values["lim_noise_v_rthz"] >= 0
    assert values["lim_gain"] == pytest.approx(200, rel=1e-3)
    ran.clear()
    values, _ = model_params.measure(env, noise=False, lim=True)
    assert set(ran) == {"blocks", "loop", "limit", "lim_dc"}
    assert "lim_noise_wide_a_rms" not in values
