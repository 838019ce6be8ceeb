#!/usr/bin/env python3
"""The real-number model against the transistor chain at the corner in the environment.

The bandwidth part runs the model's sine sweep against a transistor .ac of the chain; the records part fits the
model's noise and runs its PRBS records. Both do so for the linear version and for the limiting-amplifier version,
whose figures start with lim_ (chain_lim_ for its transistors). Names that start with chain_ are transistor figures;
the others come from a run of the model or from its parameters.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from figures import MeasureError  # noqa: E402
from model_params import deck_head, environment, load_columns, run_decks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "rx_model.sv", ROOT / "model" / "model_bench.sv"]
Q_TARGET = model_fit.Q_TARGET
NOISE_TOLERANCE_PCT = 10.0
CHECK_TOLERANCE_PCT = 10.0
PRBS_BITS = 2 ** 15 + 65
LIMIT_CURRENT = 400e-6
SWEEP_HZ = [10e6] + list(np.logspace(8, math.log10(5e9), 71))

RECEIVER_AC = """iiref vdd iref 50u
{receiver}
vtest test 0 0
vswap swap 0 0
vclk clk 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
ipdp vdd inp dc 0 ac 0.5
ipdn inn vdd dc 0 ac 0.5
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f
rload outp outn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
op
ac dec 100 1meg 20g
let zmag = mag(v(outp) - v(outn))
wrdata {name}.dat zmag
.endc
.end
"""

LIM_RECEIVER_AC = """iireflim vdd iref_lim 50u
x1 inp inn outp outn tbp tbn iref iref_lim test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_lim
ctbp tbp 0 0.5p
ctbn tbn 0 0.5p
"""


def run(command, log, cwd):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command[:3]))} failed, see {log}")
    return Path(log).read_text(errors="replace")


def parameters(env, noise):
    """Receive-mode parameters from block simulations, the limiting amplifier's among them, with the noise shape
    where the part runs noise.

    The model stays in receive mode in both parts, so neither simulates the test-mode parameters.
    """
    folder = env["dir"]
    path = folder / "model_params.txt"
    command = ["python3", "scripts/model_params.py", "--out", str(path), "--lim"] + ([] if noise else ["--no-noise"])
    run(command, folder / "model_params.log", ROOT)
    return path, read_parameters(path)


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a name and a number: {line[:60]!r}") from None
    return values


def parse_sweep(text, kind="sine"):
    """Frequencies and gains of the sweep's lines of one kind: sine for the buffer's output, line for the amplifier's."""
    names = ("n", "s", "c", "ss", "sc", "cc", "v", "vs", "vc")
    freq, gain = [], []
    for line in text.splitlines():
        if not line.startswith(kind + " "):
            continue
        words = line.split()
        if len(words) != 11:
            raise MeasureError(f"sweep line has {len(words)} fields: {line[:60]!r}")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"sweep line is not numeric: {line[:60]!r}") from None
        freq.append(numbers[0])
        gain.append(model_fit.sine_amplitude(dict(zip(names, numbers[1:]))))
    if "model_bench_done" not in text:
        raise MeasureError("the model sweep did not finish")
    if len(freq) != len(SWEEP_HZ):
        raise MeasureError(f"the model sweep gave {len(freq)} of {len(SWEEP_HZ)} {kind} frequencies")
    order = np.argsort(freq)
    return np.array(freq)[order], np.array(gain)[order]


def parse_record(text, kind="phase"):
    """Eye at the best phase from the record's lines of one kind: phase for the buffer's output, linephase for the
    amplifier's output before its limit, with the errors of the limited line."""
    names = ("n1", "sum1", "square1", "n0", "sum0", "square0", "errors")
    phases = {}
    for line in text.splitlines():
        if not line.startswith(kind + " "):
            continue
        words = line.split()
        if len(words) != 9:
            raise MeasureError(f"record line has {len(words)} fields: {line[:60]!r}")
        try:
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise MeasureError(f"record line is not numeric: {line[:60]!r}") from None
        phases[int(words[1])] = dict(zip(names, numbers))
    if "model_bench_done" not in text:
        raise MeasureError("the model record did not finish")
    if len(phases) != 80:
        raise MeasureError(f"the model record gave {len(phases)} of 80 {kind} lines")
    return model_fit.eye_at_best_phase(phases)


def build(folder):
    image = folder / "model_bench.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], folder / "iverilog.log", folder)
    return image


def model_run(image, params_file, seed, name, folder, *plusargs):
    """One run of the model, each after the one before, so a bench takes one core."""
    log = folder / f"model_{name}.log"
    command = ["vvp", "-n", str(image), f"+model_params={params_file}", f"+seed={seed}", *plusargs]
    with open(log, "w") as output:
        code = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code != 0 or "FATAL" in text or "ERROR" in text:
        raise MeasureError(f"the model's {name} run failed, see {log}")
    return text


def measure_bandwidth(env, seed):
    folder = env["dir"]
    params_file, _ = parameters(env, noise=False)

    # the model's sine sweep
    sweep_file = folder / "sweep_hz.txt"
    sweep_file.write_text("".join(f"{f:.9e}\n" for f in SWEEP_HZ))
    sweep = model_run(build(folder), params_file, seed, "sweep", folder, f"+sweep={sweep_file}")
    freq, gain = parse_sweep(sweep)
    model_bw = model_fit.bandwidth(freq, gain)
    model_z = model_fit.value_at(freq, gain, model_fit.REFERENCE_HZ)
    lim_freq, lim_gain = parse_sweep(sweep, "line")
    lim_bw = model_fit.bandwidth(lim_freq, lim_gain)
    lim_z = model_fit.value_at(lim_freq, lim_gain, model_fit.REFERENCE_HZ)

    # transistor chain, then the limiting-amplifier version
    linear = RECEIVER_AC.format(
        receiver="x1 inp inn outp outn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_top", name="chain")
    limited = RECEIVER_AC.format(receiver=LIM_RECEIVER_AC.rstrip("\n"), name="chain_lim")
    run_decks(env, {
        "chain": deck_head("transimpedance of the whole receiver on transistors, photodiode model and 100 ohm line",
                           env) + linear,
        "chain_lim": deck_head("transimpedance of the limiting-amplifier version on transistors, photodiode model and "
                               "100 ohm line", env, lim=True) + limited,
    })
    chain = load_columns(folder / "chain.dat", 1)
    chain_bw = model_fit.bandwidth(chain[:, 0], chain[:, 1])
    chain_z = model_fit.value_at(chain[:, 0], chain[:, 1], model_fit.REFERENCE_HZ)
    chain_lim = load_columns(folder / "chain_lim.dat", 1)
    chain_lim_bw = model_fit.bandwidth(chain_lim[:, 0], chain_lim[:, 1])
    chain_lim_z = model_fit.value_at(chain_lim[:, 0], chain_lim[:, 1], model_fit.REFERENCE_HZ)

    return {
        "bw_error_pct": model_fit.bw_error_pct(model_bw, chain_bw),
        "bw_mhz": model_bw / 1e6,
        "z_dbohm": 20 * math.log10(model_z),
        "chain_bw_mhz": chain_bw / 1e6,
        "chain_z_dbohm": 20 * math.log10(chain_z),
        "lim_bw_error_pct": model_fit.bw_error_pct(lim_bw, chain_lim_bw),
        "lim_bw_mhz": lim_bw / 1e6,
        "lim_z_dbohm": 20 * math.log10(lim_z),
        "chain_lim_bw_mhz": chain_lim_bw / 1e6,
        "chain_lim_z_dbohm": 20 * math.log10(chain_lim_z),
    }


def measure_records(env, seed):
    folder = env["dir"]
    params_file, params = parameters(env, noise=True)
    missing = [name for name in ("noise_a_rms", "noise_wide_a_rms", "z_ohm", "lim_gain", "lim_noise_wide_a_rms")
               if name not in params]
    if missing:
        raise MeasureError(f"{params_file} lacks {', '.join(missing)}")
    sigma = params["noise_a_rms"]
    sensitivity = Q_TARGET * sigma
    image = build(folder)

    # a record at the specification's estimate, then one at the amplitude it gives for Q = 6, then the limiter
    # the first record gives the limiting-amplifier version's eye too, whose levels before the limit scale alike
    first = model_run(image, params_file, seed, "record", folder, "+prbs=15", f"+bits={PRBS_BITS}",
                      f"+amplitude={sensitivity:.9g}", "+noise=1")
    eye = parse_record(first)
    lim_eye = parse_record(first, "linephase")
    needed = model_fit.record_sensitivity(sensitivity, eye)
    lim_needed = model_fit.record_sensitivity(sensitivity, lim_eye)
    check = parse_record(model_run(image, params_file, seed, "check", folder, "+prbs=15", f"+bits={PRBS_BITS}",
                                   f"+amplitude={needed:.9g}", "+noise=1"))
    limit = parse_record(model_run(image, params_file, seed, "limit", folder, "+prbs=7", "+bits=1334",
                                   f"+amplitude={LIMIT_CURRENT:.9g}", "+noise=0"))
    wide = params["noise_wide_a_rms"]
    record_sigma = (eye["sigma1"] + eye["sigma0"]) / 2 / params["z_ohm"]
    lim_wide = params["lim_noise_wide_a_rms"]
    lim_sigma = (lim_eye["sigma1"] + lim_eye["sigma0"]) / 2 / (params["z_ohm"] * params["lim_gain"])

    return {
        "sigma_ua": sigma * 1e6,
        "sigma_wide_ua": wide * 1e6,
        "noise_above_1g_pct": 100 * (wide ** 2 - sigma ** 2) / wide ** 2,
        "sensitivity_ua": sensitivity * 1e6,
        "sensitivity_dbm": model_fit.optical_dbm(sensitivity),
        "prbs_bits": eye["bits"],
        "prbs_q": eye["q"],
        "prbs_errors": eye["errors"],
        "prbs_phase_ps": (eye["phase"] + 0.5) * 20.0,
        "prbs_sigma_ua": record_sigma * 1e6,
        "noise_error_pct": 100 * abs(record_sigma - wide) / wide,
        "record_sensitivity_ua": needed * 1e6,
        "record_sensitivity_dbm": model_fit.optical_dbm(needed),
        "record_check_q": check["q"],
        "record_check_errors": check["errors"],
        "limit_high_mv": limit["high"] * 1e3,
        "limit_low_mv": limit["low"] * 1e3,
        "lim_prbs_q": lim_eye["q"],
        "lim_prbs_errors": lim_eye["errors"],
        "lim_prbs_phase_ps": (lim_eye["phase"] + 0.5) * 20.0,
        "lim_prbs_sigma_ua": lim_sigma * 1e6,
        "chain_lim_sigma_wide_ua": lim_wide * 1e6,
        "lim_noise_error_pct": 100 * abs(lim_sigma - lim_wide) / lim_wide,
        "lim_record_sensitivity_ua": lim_needed * 1e6,
        "lim_record_sensitivity_dbm": model_fit.optical_dbm(lim_needed),
    }


def check_figures(result):
    """The model's own checks: its record noise against the transistor's, and the checked record amplitude."""
    failed = []
    if not result["noise_error_pct"] <= NOISE_TOLERANCE_PCT:
        failed.append(f"the record's noise {result['prbs_sigma_ua']:.3g} uA is {result['noise_error_pct']:.1f}% from "
                      f"the transistor's {result['sigma_wide_ua']:.3g} uA to 20 GHz, more than {NOISE_TOLERANCE_PCT:g}%")
    miss = 100 * abs(result["record_check_q"] - Q_TARGET) / Q_TARGET
    if not miss <= CHECK_TOLERANCE_PCT:
        failed.append(f"the record at {result['record_sensitivity_ua']:.3g} uA gives Q {result['record_check_q']:.2f}, "
                      f"{miss:.1f}% from {Q_TARGET:g}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["bandwidth", "records"],
                        help="the sine sweep against the chain's .ac, or the noise fit and the PRBS records")
    args = parser.parse_args(argv)
    try:
        env = environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        measure = measure_bandwidth if args.part == "bandwidth" else measure_records
        result = measure(env, seed)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    # the rows model_noise and model_record_check judge these, so a miss keeps every other figure
    if args.part == "records":
        for message in check_figures(result):
            print(f"miss: {message}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
