"""Fits and measurements of the real-number model: poles, bandwidth, noise shape, limiter, eye."""

import math

import numpy as np

from figures import MeasureError

RESPONSIVITY_A_PER_W = 0.37
REFERENCE_HZ = 10e6
Q_TARGET = 6.0


def two_pole(freq, f1, f2):
    """Complex response of two real poles, unity at DC."""
    s = 1j * np.asarray(freq, dtype=float)
    return 1.0 / ((1 + s / f1) * (1 + s / f2))


def high_pass(freq, fu):
    s = 1j * np.asarray(freq, dtype=float)
    return s / (s + fu)


def check_curve(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 10:
        raise MeasureError(f"{name}: frequency and value columns do not match or are too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: value is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{name}: frequencies do not rise")
    return freq, values


def value_at(freq, magnitude, at):
    """Magnitude at one frequency, interpolated in dB over log frequency."""
    freq, magnitude = check_curve(freq, np.abs(magnitude), "response")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"response does not cover {at:g} Hz")
    level = np.interp(math.log10(at), np.log10(freq), 20 * np.log10(magnitude))
    return 10 ** (level / 20)


def falls_to(freq, magnitude, drop_db, reference=REFERENCE_HZ):
    """First frequency above the reference where the magnitude has fallen drop_db below its value there."""
    freq, magnitude = check_curve(freq, np.abs(magnitude), "response")
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    level = 20 * np.log10(magnitude)
    edge = 20 * math.log10(value_at(freq, magnitude, reference)) - drop_db
    above = np.nonzero((freq > reference) & (level < edge))[0]
    if len(above) == 0:
        raise MeasureError(f"response never falls {drop_db:g} dB below its {reference:g} Hz value")
    k = above[0]
    if freq[k - 1] < reference:
        raise MeasureError(f"response is {drop_db:g} dB down at its reference frequency")
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = level[k - 1], level[k]
    return 10 ** (x0 + (edge - y0) * (x1 - x0) / (y1 - y0))


def bandwidth(freq, magnitude, reference=REFERENCE_HZ):
    return falls_to(freq, magnitude, 3.0, reference)


def high_pass_corner(freq, magnitude, reference=REFERENCE_HZ, drop_db=3.0):
    """Highest frequency below the reference where the magnitude has fallen drop_db below its value there."""
    freq, magnitude = check_curve(freq, np.abs(magnitude), "response")
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    level = 20 * np.log10(magnitude)
    edge = 20 * math.log10(value_at(freq, magnitude, reference)) - drop_db
    below = np.nonzero((freq < reference) & (level < edge))[0]
    if len(below) == 0:
        raise MeasureError(f"response never falls {drop_db:g} dB below its {reference:g} Hz value at low frequency")
    k = below[-1]
    if freq[k + 1] > reference:
        raise MeasureError(f"response is {drop_db:g} dB down at its reference frequency")
    x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
    y0, y1 = level[k], level[k + 1]
    return 10 ** (x0 + (edge - y0) * (x1 - x0) / (y1 - y0))


def two_pole_edge(ratio, drop_db):
    """Frequency, in units of the lower pole, where poles at 1 and ratio have fallen drop_db."""
    loss = 10 ** (drop_db / 10)
    a = 1 / ratio ** 2
    b = 1 + a
    u = (-b + math.sqrt(b * b - 4 * a * (1 - loss))) / (2 * a)
    return math.sqrt(u)


def fit_two_poles(freq, response, reference=REFERENCE_HZ, steep_db=10.0):
    """Two real poles with the response's -3 dB frequency and its ratio of the -steep_db to the -3 dB frequency.

    A response that falls faster than two equal poles can gets two equal poles at its -3 dB frequency.
    """
    f3 = falls_to(freq, response, 3.0, reference)
    target = falls_to(freq, response, steep_db, reference) / f3

    def spread(ratio):
        return two_pole_edge(ratio, steep_db) / two_pole_edge(ratio, 3.0)

    ratio = 1.0
    if target > spread(1.0):
        low, high = 1.0, 1e6
        if target >= spread(high):
            raise MeasureError(f"the response falls too slowly for two poles (ratio {target:g})")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if spread(middle) < target:
                low = middle
            else:
                high = middle
        ratio = math.sqrt(low * high)
    f1 = f3 / two_pole_edge(ratio, 3.0)
    return f1, f1 * ratio


def second_order(freq, f0, q):
    """Complex response of a pole pair at f0 with quality q, unity at DC; q up to 0.5 is two real poles."""
    x = np.asarray(freq, dtype=float) / f0
    return 1.0 / (1 - x * x + 1j * x / q)


def second_order_edge(q, drop_db):
    """Frequency, in units of f0, where the pole pair has fallen drop_db."""
    loss = 10 ** (drop_db / 10)
    b = 2 - 1 / q ** 2
    return math.sqrt((b + math.sqrt(b * b - 4 * (1 - loss))) / 2)


def fit_second_order(freq, response, reference=REFERENCE_HZ, steep_db=10.0):
    """Pole pair with the response's -3 dB frequency and its ratio of the -steep_db to the -3 dB frequency.

    Real poles (q up to 0.5) follow a response as slow as two poles, and a complex pair one that falls faster.
    """
    f3 = falls_to(freq, response, 3.0, reference)
    target = falls_to(freq, response, steep_db, reference) / f3

    def spread(q):
        return second_order_edge(q, steep_db) / second_order_edge(q, 3.0)

    low, high = 0.02, 2.0
    if not spread(high) < target < spread(low):
        raise MeasureError(f"the response's ratio of its {steep_db:g} to its 3 dB frequency ({target:g}) is out of "
                           f"reach of a pole pair")
    for _ in range(200):
        middle = (low + high) / 2
        if spread(middle) > target:
            low = middle
        else:
            high = middle
    q = (low + high) / 2
    return f3 / second_order_edge(q, 3.0), q


# the model makes its 1/f part from one first-order filtered source a decade, weighted to sum to fk/f
FLICKER_CORNERS_HZ = (1e5, 1e6, 1e7, 1e8)
FLICKER_WEIGHT = 2 * math.log(10) / math.pi
STEP_S = 20e-12
WIDE_HZ = 20e9


def second_order_step(f0, q, step=STEP_S):
    """phi and gamma of the model's exact step of the pole pair, state (y, y'/w0), input held over the step."""
    w = 2 * math.pi * f0 * step
    m = np.array([[0.0, w, 0.0], [-w, -w / q, w], [0.0, 0.0, 0.0]])
    term, total = np.eye(3), np.eye(3)
    for k in range(1, 41):
        term = term @ m / k
        total = total + term
    return total[:2, :2], total[:2, 2]


def second_order_stepped(freq, f0, q, step=STEP_S):
    """Magnitude of the model's stepped pole pair."""
    phi, gamma = second_order_step(f0, q, step)
    z = np.exp(2j * math.pi * np.asarray(freq, dtype=float) * step)
    det = (z - phi[0, 0]) * (z - phi[1, 1]) - phi[0, 1] * phi[1, 0]
    return np.abs(((z - phi[1, 1]) * gamma[0] + phi[0, 1] * gamma[1]) / det)


def model_response(freq, f1, f2, fu, step=STEP_S):
    """Magnitude of the model's stepped poles and offset-loop high-pass, unity in the passband."""
    z = np.exp(-2j * math.pi * np.asarray(freq, dtype=float) * step)
    poles = 1.0
    for pole in (f1, f2):
        decay = math.exp(-2 * math.pi * pole * step)
        poles = poles * (1 - decay) / (1 - decay * z)
    return np.abs(poles * high_pass(freq, fu))


def rising_shape(freq, corner, step=STEP_S):
    """Density of the model's differenced white samples over S0, (f/fc)^2 well below the step rate."""
    f = np.asarray(freq, dtype=float)
    return (np.sin(math.pi * f * step) / (math.pi * step * corner)) ** 2


def model_noise_shape(freq, flicker, corner, step=STEP_S):
    """Input noise density of the model over S0, each part as the model builds it."""
    f = np.asarray(freq, dtype=float)
    excess = sum(1 / (fi * (1 + (f / fi) ** 2)) for fi in FLICKER_CORNERS_HZ)
    return 1 + flicker * FLICKER_WEIGHT * excess + rising_shape(f, corner, step)


def fit_noise_shape(freq, density, low=1e6, high=WIDE_HZ, step=STEP_S):
    """Input noise density S0 (1 + fk/f + (f/fc)^2), fitted in relative terms from low to high.

    density is the current noise in A/rtHz that the model's input must carry, so the f-squared column is the
    model's own differenced samples. Returns sqrt(S0), fk and fc; fk is 0 when the density shows no excess at
    low frequency.
    """
    freq, density = check_curve(freq, density, "noise density")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")
    used = (freq >= low) & (freq <= high)
    if np.count_nonzero(used) < 5:
        raise MeasureError(f"too few noise points between {low:g} and {high:g} Hz")
    f, s = freq[used] / 1e9, density[used] ** 2
    scale = np.median(s)
    rows = np.column_stack([np.ones_like(f), 1 / f, rising_shape(freq[used], 1e9, step)]) / (s / scale)[:, None]
    (white, flicker, rising), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
    if flicker < 0:
        (white, rising), *_ = np.linalg.lstsq(rows[:, [0, 2]], np.ones_like(f), rcond=None)
        flicker = 0.0
    if white <= 0 or rising <= 0:
        raise MeasureError(f"noise density does not fit white plus f-squared (S0 {white:g}, S2 {rising:g})")
    return math.sqrt(white * scale), 1e9 * flicker / white, 1e9 * math.sqrt(white / rising)


def model_output_noise(freq, white, f1, f2, fu, flicker, corner, step=STEP_S):
    """Output density of the model, input-referred through its passband gain, in A/rtHz."""
    return white * model_response(freq, f1, f2, fu, step) * np.sqrt(model_noise_shape(freq, flicker, corner, step))


def integrate(density, low, high, points=4000):
    """rms of a density from low to high, trapezoids on a log grid."""
    f = np.logspace(math.log10(low), math.log10(high), points)
    power = np.asarray(density(f)) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))


def noise_white_level(sigma, f1, f2, fu, flicker, corner, low=1e3, high=WIDE_HZ, step=STEP_S):
    """sqrt(S0) that gives sigma when the model's noise passes its poles and high-pass from low to high."""
    if min(sigma, f1, f2, fu, corner) <= 0 or flicker < 0:
        raise MeasureError("noise, poles and corners must be positive")
    unit = integrate(lambda f: model_output_noise(f, 1.0, f1, f2, fu, flicker, corner, step), low, high)
    return sigma / unit


def amplifier_response(freq, f0, q, fu, step=STEP_S):
    """Magnitude of the model's amplifier, its stepped pole pair and its high-pass, unity in the passband."""
    return second_order_stepped(freq, f0, q, step) * np.abs(high_pass(freq, fu))


def amplifier_noise_level(target, z_ohm, chain, amplifier, low=1e3, high=WIDE_HZ, step=STEP_S):
    """White voltage density at the amplifier's input that brings the model's noise behind it to target.

    chain holds the model's noise parameters (white, f1, f2, fu, flicker, corner) and amplifier its pole pair and
    high-pass (f0, q, fu). target is the limiting-amplifier version's output noise from low to high over its
    transimpedance at 10 MHz. Returns the density in V/rtHz and the chain's share of target, both in A; a chain that
    already exceeds target gets no noise of its own.
    """
    white, f1, f2, fu, flicker, corner = chain
    if target <= 0 or z_ohm <= 0:
        raise MeasureError("the amplifier's noise target and the transimpedance must be positive")

    def behind(f):
        return amplifier_response(f, *amplifier, step)

    carried = integrate(lambda f: model_output_noise(f, white, f1, f2, fu, flicker, corner, step) * behind(f), low, high)
    own = max(target ** 2 - carried ** 2, 0.0)
    return z_ohm * math.sqrt(own) / integrate(behind, low, high), carried


def noise_fit_error(freq, target, model, low=1e6, high=WIDE_HZ):
    """Largest relative distance of two noise densities from low to high."""
    freq, target = check_curve(freq, target, "noise density")
    used = (freq >= low) & (freq <= high)
    if np.count_nonzero(used) < 5 or np.any(target[used] <= 0):
        raise MeasureError("too few or non-positive noise points to compare")
    return float(np.max(np.abs(np.asarray(model)[used] / target[used] - 1)))


def limit_level(saturated, slope, current):
    """vlim of v = vlim tanh(slope i / vlim) that passes through (current, saturated)."""
    linear = slope * current
    if saturated <= 0 or linear <= 0:
        raise MeasureError("the large-signal output and the small-signal slope must be positive")
    if saturated >= linear:
        raise MeasureError(f"no limiting: {saturated:g} V at {current:g} A against {linear:g} V from the slope")
    low, high = saturated, saturated * 1e3
    for _ in range(200):
        middle = (low + high) / 2
        if middle * math.tanh(linear / middle) < saturated:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sine_amplitude(sums):
    """Amplitude of a sine plus a constant, least squares from the sums that the model bench prints.

    sums holds n, s, c, ss, sc, cc, v, vs, vc (s and c the sine and cosine of the drive, v the output).
    """
    n, s, c, ss, sc, cc, v, vs, vc = (float(sums[name]) for name in ("n", "s", "c", "ss", "sc", "cc", "v", "vs", "vc"))
    normal = np.array([[ss, sc, s], [sc, cc, c], [s, c, n]])
    if n < 10 or abs(np.linalg.det(normal)) < 1e-12 * max(n, 1) ** 3:
        raise MeasureError("sine sums are too few or singular")
    a, b, _ = np.linalg.solve(normal, np.array([vs, vc, v]))
    return math.hypot(a, b)


def bw_error_pct(model_hz, chain_hz):
    """Distance of the model's bandwidth from the transistor chain's, in percent of the chain's."""
    if model_hz <= 0 or chain_hz <= 0:
        raise MeasureError("bandwidths must be positive")
    return 100 * abs(model_hz - chain_hz) / chain_hz


def optical_dbm(current_a):
    """Optical power of a photocurrent swing, constant-envelope DPSK at 0.37 A/W."""
    if current_a <= 0:
        raise MeasureError("photocurrent must be positive")
    return 10 * math.log10(current_a / RESPONSIVITY_A_PER_W / 1e-3)


def record_sensitivity(amplitude, eye, target=Q_TARGET):
    """Amplitude at which the eye reaches Q = target, with its levels scaled by amplitude and its spread held."""
    opening = eye["high"] - eye["low"]
    spread = eye["sigma1"] + eye["sigma0"]
    if amplitude <= 0 or not math.isfinite(opening) or opening <= 0:
        raise MeasureError(f"the eye at {amplitude:g} A is closed, so no amplitude for Q = {target:g} follows")
    if not math.isfinite(spread) or spread <= 0:
        raise MeasureError(f"the eye has no spread, so no amplitude for Q = {target:g} follows")
    return amplitude * target * spread / opening


def eye_at_best_phase(phases):
    """Eye at the sampling phase of the largest Q.

    phases maps a phase index to n1, sum1, square1, n0, sum0, square0 and errors (sums of v_od at that phase
    for ones and for zeros). Q is (mean1 - mean0) / (sigma1 + sigma0).
    """
    best = None
    for phase, row in phases.items():
        n1, n0 = row["n1"], row["n0"]
        if n1 < 2 or n0 < 2:
            raise MeasureError(f"phase {phase}: too few ones or zeros")
        mean1, mean0 = row["sum1"] / n1, row["sum0"] / n0
        sigma1 = math.sqrt(max(row["square1"] / n1 - mean1 ** 2, 0.0))
        sigma0 = math.sqrt(max(row["square0"] / n0 - mean0 ** 2, 0.0))
        spread = sigma1 + sigma0
        q = (mean1 - mean0) / spread if spread > 0 else (math.inf if mean1 > mean0 else -math.inf)
        if best is None or q > best["q"]:
            best = {"phase": phase, "q": q, "high": mean1, "low": mean0, "sigma1": sigma1, "sigma0": sigma0,
                    "errors": row["errors"], "bits": n1 + n0}
    if best is None:
        raise MeasureError("no eye phases")
    return best
