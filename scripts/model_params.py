#!/usr/bin/env python3
"""Receive-mode parameters of the real-number model, from block simulations at the corner in the environment."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from figures import MeasureError, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMIT_CURRENT = 400e-6

RECEIVE = """vtest test 0 0
vswap swap 0 0
vclk clk 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
"""

PHOTODIODES = """ipdp vdd inp dc {dc_p} ac 0.5
ipdn inn vdd dc {dc_n} ac 0.5
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f
"""


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "corner": "SIGNOFF_CORNER"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name, "")
        if not value:
            raise MeasureError(f"{name} is not set; run inside a signoff command bench")
        found[key] = value
    for key in ("header", "netlist"):
        if not Path(found[key]).is_file():
            raise MeasureError(f"no file {found[key]}")
    found["dir"] = Path(found["dir"])
    return found


def deck_head(title, env, top=True, lim=False):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}"]
    if top:
        lines.append(f".include {ROOT / 'spice' / 'rx_top.sp'}")
    if lim:
        lines.append(f".include {ROOT / 'spice' / 'rx_lim.sp'}")
    return "\n".join(lines) + "\n\nvdd vdd 0 {vdd}\n"


def lim_load(path=ROOT / "spice" / "rx_lim.sp"):
    """rx_lim without rx_top, as a subcircuit on bp and bn: the termination, the test pads and the amplifier."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt rx_lim ")]
    top = [line for line in lines if line.split()[:1] and line.split()[-1] == "rx_top"]
    if len(header) != 1 or len(top) != 1:
        raise MeasureError(f"{path}: expected one .subckt rx_lim and one rx_top instance")
    ports = header[0].split()[2:]
    inner = top[0].split()[1:-1]
    if "bp" not in inner or "bn" not in inner:
        raise MeasureError(f"{path}: the rx_top instance does not drive bp and bn")
    kept = [line for line in lines if line not in header and line not in top and line.strip().lower() != ".ends"]
    used = " ".join(line for line in kept if not line.lstrip().startswith("*")).split()
    wanted = [port for port in ports if port in used]
    return "\n".join([f".subckt lim_load bp bn {' '.join(wanted)}", *kept, ".ends"]) + "\n", wanted


def run_decks(env, decks):
    """Run the decks one after another and return each log; any ngspice failure stops the run."""
    folder = env["dir"]
    logs = {}
    for name, text in decks.items():
        deck = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        deck.write_text(text)
        with log.open("w") as output:
            code = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT).returncode
        if code != 0:
            raise MeasureError(f"ngspice failed on {name}.sp, see {log}")
        text = log.read_text(errors="replace")
        for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
            if marker in text:
                raise MeasureError(f"{log}: {marker}")
        logs[name] = log
    return logs


LIM_BLOCK = """
* buffer driven by a copy of the post-amplifier output, into the limiting-amplifier version's termination, test pads
* and amplifier, which drives the line
iiref4 vdd iref4 50u
xbias4 iref4 vbn4 ibin4 ibota4 ibdac4 vdd 0 bias
e4p b4p 0 o2p 0 1
e4n b4n 0 o2n 0 1
xbuf4 b4p b4n bp bn vbn4 vdd 0 tia_buffer
xcmp4 bp bn 0 0 0 q4 vdd 0 comparator
cwbp bp 0 20f
cwbn bn 0 20f
iireflim vdd iref_lim 50u
xload bp bn {nodes} lim_load
rlim lp ln 100
ctbp tbp 0 0.5p
ctbn tbn 0 0.5p
"""

LIM_PORTS = {"outp": "lp", "outn": "ln", "tbp": "tbp", "tbn": "tbn", "iref_lim": "iref_lim", "test": "0",
             "vdd": "vdd", "vss": "0"}


def lim_block():
    subckt, ports = lim_load()
    unknown = [port for port in ports if port not in LIM_PORTS]
    if unknown:
        raise MeasureError(f"spice/rx_lim.sp: no bench node for {', '.join(unknown)}")
    return subckt + LIM_BLOCK.format(nodes=" ".join(LIM_PORTS[port] for port in ports))


def blocks_deck(env, lim=False):
    """Each signal-path block with its real neighbours; the next block's input copies the previous output.

    With lim, a fourth copy of the buffer drives the limiting amplifier as rx_lim places it, and a second .ac
    from 10 Hz finds the amplifier's high-pass corner.
    """
    extra = lim_block() if lim else ""
    saved = " bp bn lp ln" if lim else ""
    lim_control = """let alim = (v(lp) - v(ln))/(v(o2p) - v(o2n))
let alim_re = real(alim)
let alim_im = imag(alim)
let ab = (v(bp) - v(bn))/(v(o2p) - v(o2n))
let ab_re = real(ab)
let ab_im = imag(ab)
wrdata lim_blocks.dat a3_re a3_im alim_re alim_im ab_re ab_im
ac dec 20 10 20meg
let a3 = (v(outp) - v(outn))/(v(o2p) - v(o2n))
let alim = (v(lp) - v(ln))/(v(o2p) - v(o2n))
let a3_re = real(a3)
let a3_im = imag(a3)
let alim_re = real(alim)
let alim_im = imag(alim)
wrdata lim_low.dat a3_re a3_im alim_re alim_im
""" if lim else ""
    return deck_head("signal-path blocks of the receiver with their neighbours, for the model's gain and poles", env, top=False) + f"""
* input stage, photodiode model at its inputs, post-amplifier as its load
iiref1 vdd iref1 50u
xbias1 iref1 vbn1 ibin1 ibota1 ibdac1 vdd 0 bias
xin inp inn inp inn o1p o1n snkp snkn ibin1 vdd 0 tia_input
xpost1 o1p o1n l1p l1n vbn1 vdd 0 tia_post
xdac inp inn 0 0 0 0 0 ibdac1 vdd 0 idac
* sinks at zero correction, the same bias as in test mode
xloop sense sense snkp snkn vdd ibota1 vdd 0 offset_loop
vsense sense 0 {{vdd-0.2}}
cwip inp 0 10f
cwin inn 0 10f
cw1p o1p 0 8f
cw1n o1n 0 8f
{PHOTODIODES.format(dc_p=0, dc_n=0)}
* post-amplifier driven by a copy of the stage output, buffer and line as its load
iiref2 vdd iref2 50u
xbias2 iref2 vbn2 ibin2 ibota2 ibdac2 vdd 0 bias
e2p b1p 0 o1p 0 1
e2n b1n 0 o1n 0 1
xpost2 b1p b1n o2p o2n vbn2 vdd 0 tia_post
xbuf2 o2p o2n l2p l2n vbn2 vdd 0 tia_buffer
cw2p o2p 0 10f
cw2n o2n 0 10f
cl2p l2p 0 20f
cl2n l2n 0 20f
rl2 l2p l2n 100

* buffer driven by a copy of the post-amplifier output, into the 100 ohm line and the comparator
iiref3 vdd iref3 50u
xbias3 iref3 vbn3 ibin3 ibota3 ibdac3 vdd 0 bias
e3p b2p 0 o2p 0 1
e3n b2n 0 o2n 0 1
xbuf3 b2p b2n outp outn vbn3 vdd 0 tia_buffer
xcmp outp outn 0 0 0 q3 vdd 0 comparator
cwop outp 0 20f
cwon outn 0 20f
rload outp outn 100
{extra}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save o1p o1n o2p o2n outp outn{saved}
op
ac dec 50 1meg 20g
let z1 = v(o1p) - v(o1n)
let a2 = (v(o2p) - v(o2n))/(v(o1p) - v(o1n))
let a3 = (v(outp) - v(outn))/(v(o2p) - v(o2n))
let z1_re = real(z1)
let z1_im = imag(z1)
let a2_re = real(a2)
let a2_im = imag(a2)
let a3_re = real(a3)
let a3_im = imag(a3)
wrdata blocks.dat z1_re z1_im a2_re a2_im a3_re a3_im
{lim_control}echo "blocks_done = 1"
.endc
.end
"""


def noise_deck(env):
    return deck_head("input-referred noise density of the receiver, photodiode model and 100 ohm line", env) + f"""iiref vdd iref 50u
x1 inp inn outp outn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_top
{RECEIVE}
{PHOTODIODES.format(dc_p=0, dc_n=0)}
rload outp outn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* 1 GHz for the specification's sigma, 20 GHz for the model
noise v(outp,outn) ipdp dec 20 1k 1g
setplot noise2
let total = onoise_total
echo "onoise_total = $&total"
noise v(outp,outn) ipdp dec 20 1k 20g
setplot noise3
let density = onoise_spectrum
wrdata noise_density.dat density
setplot noise4
let total_wide = onoise_total
echo "onoise_total_wide = $&total_wide"
ac dec 20 1k 1g
let zmag = mag(v(outp) - v(outn))
wrdata noise_z.dat zmag
.endc
.end
"""


def loop_deck(env):
    return deck_head("loop gain of the offset loop, broken at the ota inputs", env, top=False) + f"""iiref vdd iref 50u
xbias iref vbn ibin ibota ibdac vdd 0 bias
xin inp inn inp inn o1p o1n snkp snkn ibin vdd 0 tia_input
xpost o1p o1n o2p o2n vbn vdd 0 tia_post
xbuf o2p o2n outp outn vbn vdd 0 tia_buffer
xloop sensep sensen snkp snkn test ibota vdd 0 offset_loop
xdac inp inn dac3 dac2 dac1 dac0 dac_en ibdac vdd 0 idac
xcmp outp outn clk swap test q vdd 0 comparator
cwip inp 0 10f
cwin inn 0 10f
cw1p o1p 0 8f
cw1n o1n 0 8f
cw2p o2p 0 10f
cw2n o2n 0 10f
cwop outp 0 20f
cwon outn 0 20f
cwsp snkp 0 5f
cwsn snkn 0 5f

vsnp sensep outp dc 0 ac 0
vsnn sensen outn dc 0 ac 0
isnp 0 sensep dc 0 ac 0
isnn 0 sensen dc 0 ac 0

ipdp vdd inp 0
ipdn vdd inn 0
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f
rload outp outn 100
{RECEIVE}
.control
set num_threads=1
save outp outn sensep sensen vsnp#branch vsnn#branch
op
set loop_xp = sensep
set loop_xn = sensen
set loop_yp = outp
set loop_yn = outn
set loop_vp = vsnp
set loop_vn = vsnn
set loop_ip = isnp
set loop_in = isnn
set loop_points = 40
set loop_start = 1
set loop_stop = 100meg
.include {ROOT / 'benches' / 'loop_gain.inc'}
let fu = loop_fc
echo "fu_hz = $&fu"
.endc
.end
"""


def limit_deck(env):
    """DC transfer in test mode, loop open and sinks at their fixed bias, about a mean of 200 uA on each input."""
    half = LIMIT_CURRENT / 2
    cases = [("zero", half, half), ("up", half + 1e-6, half - 1e-6), ("down", half - 1e-6, half + 1e-6),
             ("high", LIMIT_CURRENT, 0.0), ("low", 0.0, LIMIT_CURRENT)]
    steps = []
    for name, current_p, current_n in cases:
        steps.append(f"alter ipdp dc = {current_p:.9g}\nalter ipdn dc = {current_n:.9g}\nop\n"
                     f"let vod_{name} = v(outp) - v(outn)\necho \"vod_{name} = $&vod_{name}\"")
    return deck_head("large-signal DC transfer of the receiver in test mode", env) + f"""iiref vdd iref 50u
x1 inp inn outp outn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_top
vtest test 0 {{vdd}}
vswap swap 0 0
vclk clk 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
ipdp vdd inp {half:.9g}
ipdn vdd inn {half:.9g}
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f
rload outp outn 100

.control
set num_threads=1
save outp outn
""" + "\n".join(steps) + "\n.endc\n.end\n"


LIM_RECEIVER = """iiref vdd iref 50u
iireflim vdd iref_lim 50u
x1 inp inn outp outn tbp tbn iref iref_lim test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_lim
ctbp tbp 0 0.5p
ctbn tbn 0 0.5p
rload outp outn 100
"""


def lim_dc_deck(env):
    """The limiting-amplifier version at DC: its residual offset in receive mode, then its limit in test mode.

    Test mode opens the front loop and holds the amplifier's own, so +-400 uA about a mean of 200 uA on each
    input drives the amplifier far into its limit.
    """
    half = LIMIT_CURRENT / 2
    cases = [("zero", half, half), ("high", LIMIT_CURRENT, 0.0), ("low", 0.0, LIMIT_CURRENT)]
    steps = []
    for name, current_p, current_n in cases:
        steps.append(f"alter ipdp dc = {current_p:.9g}\nalter ipdn dc = {current_n:.9g}\nop\n"
                     f"let line_{name} = v(outp) - v(outn)\nlet in_{name} = v(x1.bp) - v(x1.bn)\n"
                     f"echo \"line_{name} = $&line_{name}\"\necho \"in_{name} = $&in_{name}\"")
    return deck_head("the limiting-amplifier version at DC, receive mode and then test mode", env, lim=True) + f"""{LIM_RECEIVER}{RECEIVE}ipdp vdd inp {half:.9g}
ipdn vdd inn {half:.9g}
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

.control
set num_threads=1
save outp outn x1.bp x1.bn vdd
op
let line_receive = v(outp) - v(outn)
let in_receive = v(x1.bp) - v(x1.bn)
echo "line_receive = $&line_receive"
echo "in_receive = $&in_receive"
let supply = v(vdd)
alter vtest dc = $&supply
""" + "\n".join(steps) + "\n.endc\n.end\n"


def lim_noise_deck(env):
    return deck_head("output noise of the limiting-amplifier version to 20 GHz, photodiode model and 100 ohm line", env,
                     lim=True) + f"""{LIM_RECEIVER}{RECEIVE}
{PHOTODIODES.format(dc_p=0, dc_n=0)}
.control
set num_threads=1
op
noise v(outp,outn) ipdp dec 20 1k 20g
setplot noise2
let total_wide = onoise_total
echo "lim_onoise_total_wide = $&total_wide"
ac lin 1 10meg 10meg
let z = mag(v(outp) - v(outn))
echo "lim_z_ohm = $&z"
.endc
.end
"""


def load_columns(path, columns, minimum=10):
    """Columns of a wrdata file written with one scale and a header line of names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if len(header) != columns + 1:
        raise MeasureError(f"{path}: header has {len(header)} names, not {columns + 1}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]!r}") from None
        if len(values) != columns + 1:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, not {columns + 1}")
        rows.append(values)
    if len(rows) < minimum:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {minimum}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value is not finite")
    return data


def compose(blocks):
    """Frequencies and the composed transimpedance of the three blocks."""
    freq = blocks[:, 0]
    z1 = blocks[:, 1] + 1j * blocks[:, 2]
    a2 = blocks[:, 3] + 1j * blocks[:, 4]
    a3 = blocks[:, 5] + 1j * blocks[:, 6]
    return freq, z1 * a2 * a3


def limiter(values):
    """vlim of the tanh limiter from the DC transfer at i_d of 0, +-2 uA and +-400 uA."""
    zero = values["vod_zero"]
    slope = (values["vod_up"] - values["vod_down"]) / 4e-6
    if slope <= 0:
        raise MeasureError(f"DC transfer slope {slope:g} ohm is not positive")
    high, low = values["vod_high"] - zero, zero - values["vod_low"]
    if high <= 0 or low <= 0:
        raise MeasureError("the DC transfer does not rise from -400 to +400 uA")
    return model_fit.limit_level((high + low) / 2, slope, LIMIT_CURRENT), slope


def fit_noise(freq, output, wide, f1, f2, fu):
    """Model noise whose output density follows the transistor's, with output given in A/rtHz over |Z(10 MHz)|.

    The shape is fitted to what the model's input must carry behind its own poles and high-pass, and S0 is
    scaled so that the model's output integrates to wide from 1 kHz to 20 GHz.
    """
    response = model_fit.model_response(freq, f1, f2, fu)
    _, flicker, corner = model_fit.fit_noise_shape(freq, np.asarray(output) / response)
    white = model_fit.noise_white_level(wide, f1, f2, fu, flicker, corner)
    model = model_fit.model_output_noise(freq, white, f1, f2, fu, flicker, corner)
    error = model_fit.noise_fit_error(freq, np.asarray(output), model)
    return {"white": white, "flicker": flicker, "corner": corner, "error_pct": 100 * error}


def noise_figures(folder, log, f1, f2, fu):
    """Transistor sigma to 1 GHz and to 20 GHz over |Z(10 MHz)|, and the model noise fitted to the wide density."""
    density = load_columns(folder / "noise_density.dat", 1)
    transfer = load_columns(folder / "noise_z.dat", 1)
    if density[-1, 0] < 0.99 * model_fit.WIDE_HZ:
        raise MeasureError(f"the noise density stops at {density[-1, 0]:g} Hz, short of {model_fit.WIDE_HZ:g} Hz")
    totals = read_figures(log, ["onoise_total", "onoise_total_wide"])
    z10 = model_fit.value_at(transfer[:, 0], transfer[:, 1], model_fit.REFERENCE_HZ)
    sigma, wide = totals["onoise_total"] / z10, totals["onoise_total_wide"] / z10
    if not 0 < sigma <= wide:
        raise MeasureError(f"noise to 1 GHz ({sigma:g} A) is not positive or exceeds the noise to 20 GHz ({wide:g} A)")
    noise = fit_noise(density[:, 0], density[:, 1] / z10, wide, f1, f2, fu)
    return {"sigma": sigma, "wide": wide, "z_ohm": z10, **noise}


def lim_stage(lim_blocks, lim_low, dc):
    """The limiting amplifier as the model places it behind the linear line.

    Its response is the limiting-amplifier version's line over the linear line, both driven by copies of one
    post-amplifier output, so the termination and the amplifier's load on the buffer are in it. Gain and pole pair
    come from the sweep from 1 MHz, the high-pass corner from the sweep from 10 Hz, the limit and the residual
    offset from the DC runs.
    """
    values, checks = {}, {}
    freq, ratio = lim_ratio(lim_blocks)
    gain = model_fit.value_at(freq, np.abs(ratio), model_fit.REFERENCE_HZ)
    f0, q = model_fit.fit_second_order(freq, ratio)
    low_freq, low_ratio = lim_ratio(lim_low)
    corner = model_fit.high_pass_corner(low_freq, low_ratio)
    for name in ("line_high", "line_zero", "line_low"):
        if name not in dc:
            raise MeasureError(f"the DC runs give no {name}")
    if not dc["line_high"] > dc["line_zero"] > dc["line_low"]:
        raise MeasureError("the amplifier's DC transfer does not rise from -400 to +400 uA")
    if not dc["in_high"] > dc["in_low"]:
        raise MeasureError("the amplifier's input does not rise from -400 to +400 uA")
    saturated = (dc["line_high"] - dc["line_low"]) / 2
    vlim = model_fit.limit_level(saturated, gain, (dc["in_high"] - dc["in_low"]) / 2)
    offset = dc["line_receive"] / gain - dc["in_receive"]
    values.update({"lim_gain": gain, "lim_f0_hz": f0, "lim_q": q, "lim_fu_hz": corner, "lim_vlim_v": vlim,
                   "lim_offset_v": offset})

    # the buffer's gain into the termination and the amplifier over its gain into the line
    a3 = lim_blocks[:, 1] + 1j * lim_blocks[:, 2]
    loaded = lim_blocks[:, 5] + 1j * lim_blocks[:, 6]
    checks["lim_load_ratio"] = model_fit.value_at(freq, np.abs(loaded / a3), model_fit.REFERENCE_HZ)
    checks["lim_alone_gain"] = model_fit.value_at(freq, np.abs(ratio * a3 / loaded), model_fit.REFERENCE_HZ)
    return values, checks


def lim_ratio(data):
    """Frequencies and the line of the limiting-amplifier version over the linear line, from a3 and alim columns."""
    a3 = data[:, 1] + 1j * data[:, 2]
    alim = data[:, 3] + 1j * data[:, 4]
    if np.any(np.abs(a3) == 0):
        raise MeasureError("the linear buffer's response has a zero")
    return data[:, 0], alim / a3


def measure(env, noise=True, lim=False):
    decks = {"blocks": blocks_deck(env, lim), "loop": loop_deck(env), "limit": limit_deck(env)}
    if noise:
        decks["noise"] = noise_deck(env)
    if lim:
        decks["lim_dc"] = lim_dc_deck(env)
        if noise:
            decks["lim_noise"] = lim_noise_deck(env)
    logs = run_decks(env, decks)
    folder = env["dir"]

    # gain and poles, composed from the blocks
    freq, chain = compose(load_columns(folder / "blocks.dat", 6))
    z_ohm = model_fit.value_at(freq, np.abs(chain), model_fit.REFERENCE_HZ)
    f1, f2 = model_fit.fit_two_poles(freq, chain)

    # high-pass corner
    fu = read_figures(logs["loop"], ["fu_hz"])["fu_hz"]
    if not 1e3 < fu < 10e6:
        raise MeasureError(f"offset loop unity-gain frequency {fu:g} Hz is outside 1 kHz to 10 MHz")

    # limiting
    vlim, slope = limiter(read_figures(logs["limit"], ["vod_zero", "vod_up", "vod_down", "vod_high", "vod_low"]))
    values = {"z_ohm": z_ohm, "f1_hz": f1, "f2_hz": f2, "fu_hz": fu, "vlim_v": vlim}
    checks = {"limit_slope_ohm": slope}

    # limiting amplifier
    if lim:
        dc = read_figures(logs["lim_dc"], ["line_receive", "in_receive", "line_zero", "in_zero", "line_high",
                                           "in_high", "line_low", "in_low"])
        lim_values, lim_checks = lim_stage(load_columns(folder / "lim_blocks.dat", 6),
                                           load_columns(folder / "lim_low.dat", 4), dc)
        values.update(lim_values)
        checks.update(lim_checks)
        if noise:
            totals = read_figures(logs["lim_noise"], ["lim_onoise_total_wide", "lim_z_ohm"])
            if not totals["lim_onoise_total_wide"] > 0 or not totals["lim_z_ohm"] > 0:
                raise MeasureError("the limiting-amplifier version's noise or transimpedance is not positive")
            values["lim_noise_wide_a_rms"] = totals["lim_onoise_total_wide"] / totals["lim_z_ohm"]
            checks["lim_z_ohm"] = totals["lim_z_ohm"]
    if not noise:
        return values, checks

    # noise level and shape
    fitted = noise_figures(folder, logs["noise"], f1, f2, fu)
    values.update({"noise_a_rms": fitted["sigma"], "noise_wide_a_rms": fitted["wide"],
                   "noise_white_a_rthz": fitted["white"], "noise_flicker_hz": fitted["flicker"],
                   "noise_corner_hz": fitted["corner"]})
    checks.update({"noise_z_ohm": fitted["z_ohm"], "noise_fit_error_pct": fitted["error_pct"]})

    # the amplifier's own noise, whatever the limiting-amplifier version holds beyond the chain's noise behind it
    if lim:
        target = values["lim_noise_wide_a_rms"]
        own, carried = model_fit.amplifier_noise_level(
            target, z_ohm, (fitted["white"], f1, f2, fu, fitted["flicker"], fitted["corner"]),
            (values["lim_f0_hz"], values["lim_q"], values["lim_fu_hz"]))
        values["lim_noise_v_rthz"] = own
        checks["lim_noise_own_pct"] = 100 * (1 - (carried / target) ** 2)
    return values, checks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="parameter file to write")
    parser.add_argument("--no-noise", action="store_true",
                        help="gain, poles, high-pass corner and limiter only, without the noise deck and its fit")
    parser.add_argument("--lim", action="store_true",
                        help="the limiting amplifier too, from rx_lim; the netlist must hold lim_bias and limiting_amp")
    args = parser.parse_args()
    try:
        env = environment()
        values, checks = measure(env, noise=not args.no_noise, lim=args.lim)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    lines = [f"# receive mode at {env['corner']}, written by scripts/model_params.py from block simulations"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    args.out.write_text("\n".join(lines) + "\n")
    for name, value in {**values, **checks}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
