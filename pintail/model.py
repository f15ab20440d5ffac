"""Behavioural model of the pintail-front channel.

The channel is a chain of four parts, each with its own equation below: the preamp's charge gain
and rise, the feedback transistor Mf, the CR-RC shaper and the buffer. Parameters come in one dict,
which the model bench fits from block runs at one corner (see pintail/model_bench.py). The set
stored in pintail/data/model_tt.json is the bench's fit at tt and says which run made it.
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy import integrate, optimize, signal

ELECTRON = 1.602176634e-19
MIP_CHARGE = 24000 * ELECTRON

# strip model of the benches: 1 ns edges, 3 ns flat top
CHARGE_EDGE = 1e-9
CHARGE_TOP = 3e-9

STORED_PARAMS = Path(__file__).with_name("data") / "model_tt.json"


class ModelError(Exception):
    pass


def load_params(path=None):
    """Read a stored parameter set (JSON, as the model bench writes it)."""
    path = Path(path or STORED_PARAMS)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter set")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter set ({error})") from None
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return params


# every parameter that a full set holds, with its unit
PARAMETERS = {
    "inverse_gain_f": "F", "open_loop_gain": "",
    "rise_s": "s", "rise_s_per_f": "s/F", "settle_zero_s": "s", "settle_pole_s": "s",
    "mf_current_a": "A", "mf_forward_v": "V", "mf_reverse_v": "V",
    "shaper_gain": "", "shaper_cr_s": "s", "shaper_rc_s": "s", "shaper_amp_s": "s", "shaper_compression_per_v": "1/V",
    "shaper_compression_per_v2": "1/V^2",
    "buffer_gain": "", "buffer_transfer_v": "table of [V, V]", "buffer_offset_v": "V",
    "buffer_pole_s": "s", "buffer_settle_s": "s", "buffer_settle_share": "",
    "noise_white_v2_hz": "V^2/Hz", "noise_flicker_v2": "V^2", "noise_input_f": "F", "noise_parallel_a2_hz": "A^2/Hz",
    "shaper_noise_v2_hz": "table of [Hz, V^2/Hz]",
}


# Preamp

def charge_gain(params, cdet):
    """Volts at ``pre`` per coulomb of input charge, with a finite open-loop gain A.

    Q / V = C_f + (C_f + C_in + C_det) / A

    The fit cannot tell C_f from C_in, so it holds C_0 = C_f + (C_f + C_in) / A and
    1/G = C_0 + C_det / A.
    """
    return 1.0 / (params["inverse_gain_f"] + cdet / params["open_loop_gain"])


def rise_time(params, cdet):
    """Closed-loop rise of the preamp, tau_r = tau_0 + k C_det.

    The loop's bandwidth is gm C_f / (C_tot C_L), so the rise grows linearly with the strip.
    """
    return params["rise_s"] + params["rise_s_per_f"] * cdet


def preamp_system(params, cdet):
    """Rise network from held charge to ``pre``, as (zeros, poles, gain) in s.

    H(s) = G (1 + s tau_z) / ((1 + s tau_r)(1 + s tau_p))

    The pole-zero pair (tau_z close to tau_p) is the slow settling that the shaper's input
    current draws from the preamp's output.
    """
    tau_r = rise_time(params, cdet)
    tau_z = params["settle_zero_s"]
    tau_p = params["settle_pole_s"]
    gain = charge_gain(params, cdet) * tau_z / (tau_r * tau_p)
    return [-1 / tau_z], [-1 / tau_r, -1 / tau_p], gain


# Feedback transistor

def feedback_current(params, v):
    """Current through Mf against the preamp's output step v (V), in its weak-inversion law.

    I_f(v) = I_0 (exp(v / V_a) - exp(-v / V_b))

    The forward term opens Mf exponentially for a large hit and for leakage in the hit's
    polarity. The reverse term carries the other polarity.
    """
    forward = np.exp(np.minimum(v / params["mf_forward_v"], 60.0))
    reverse = np.exp(np.minimum(-v / params["mf_reverse_v"], 60.0))
    return params["mf_current_a"] * (forward - reverse)


def feedback_conductance(params):
    """Small-signal conductance of Mf at idle, g_f = I_0 (1/V_a + 1/V_b)."""
    return params["mf_current_a"] * (1 / params["mf_forward_v"] + 1 / params["mf_reverse_v"])


def feedback_time(params, cdet=10e-12):
    """Feedback time constant, tau_f = 1 / (G g_f)."""
    return 1.0 / (charge_gain(params, cdet) * feedback_conductance(params))


def leakage_step(params, current):
    """Static step at ``pre`` that carries a leakage current through Mf: I_f(v) = I_leak."""
    if current == 0:
        return 0.0
    low, high = (0.0, 1.0) if current > 0 else (-1.0, 0.0)
    return float(_solve(lambda v: feedback_current(params, v) - current, low, high))


def _solve(function, low, high):
    if function(low) * function(high) > 0:
        raise ModelError("the leakage is beyond what Mf can carry")
    return optimize.brentq(function, low, high, xtol=1e-9)


# Shaper and buffer

def shaper_system(params):
    """CR-RC shaper with its amplifier's own pole, (zeros, poles, gain) in s.

    H(s) = -A_s s tau_1 / ((1 + s tau_1)(1 + s tau_2)(1 + s tau_a))

    tau_1 = R1 C1 is the differentiator, tau_2 = R2 C2 the integrator and tau_a the amplifier.
    """
    tau_1, tau_2, tau_a = params["shaper_cr_s"], params["shaper_rc_s"], params["shaper_amp_s"]
    gain = -params["shaper_gain"] / (tau_2 * tau_a)
    return [0.0], [-1 / tau_1, -1 / tau_2, -1 / tau_a], gain


def shaper_compression(params, y):
    """Output of the shaper's amplifier against its linear swing y: y + c_2 y^2 + c_3 y^3.

    The output stage's sink leaves saturation near the bottom of the swing, so large pulses come
    out short of their linear height.
    """
    return y + params["shaper_compression_per_v"] * y ** 2 + params["shaper_compression_per_v2"] * y ** 3


def buffer_static(params, x):
    """Follower's static transfer about the shaper's idle level, read from its table.

    The follower is linear (gain b_1) until its sink leaves saturation near the bottom of the
    swing, and the knee is too sharp for a short polynomial, so the swept transfer is kept as a
    table of [input, output] steps from idle and read between points.
    """
    table = np.asarray(params["buffer_transfer_v"], float)
    x = np.asarray(x, float)
    if np.any(x < table[0, 0]) or np.any(x > table[-1, 0]):
        raise ModelError("the shaper swings beyond the buffer's swept range")
    return np.interp(x, table[:, 0], table[:, 1])


def buffer_system(params):
    """Follower and sampling switch into 1 pF, with unity gain at DC.

    H(s) = (1 - beta) / (1 + s tau_b) + beta / ((1 + s tau_b)(1 + s tau_s))
    """
    tau_b, tau_s, share = params["buffer_pole_s"], params["buffer_settle_s"], params["buffer_settle_share"]
    numerator = [(1 - share) * tau_s, 1.0]
    denominator = np.polymul([tau_b, 1.0], [tau_s, 1.0])
    return signal.tf2zpk(numerator, denominator)


# Time response

def charge_current(t, charge, start=20e-9):
    """Trapezoidal current of the strip model that delivers ``charge`` (C)."""
    height = charge / (CHARGE_EDGE + CHARGE_TOP)
    times = start + np.array([0.0, CHARGE_EDGE, CHARGE_EDGE + CHARGE_TOP, 2 * CHARGE_EDGE + CHARGE_TOP])
    return np.interp(t, times, [0.0, height, height, 0.0], left=0.0, right=0.0)


def filter_zpk(system, u, step):
    """Response of a continuous (zeros, poles, gain) system to samples u at a fixed step (hold)."""
    discrete = signal.cont2discrete(signal.zpk2tf(*system), step, method="zoh")
    numerator = np.atleast_1d(np.squeeze(discrete[0]))
    return signal.lfilter(numerator, discrete[1], u)


def held_charge(params, current, step, cdet=10e-12, leakage=0.0):
    """Charge held on the feedback, dq/dt = i_in - I_f(G q) + I_leak, from the idle point.

    With leakage the idle point is the q at which Mf carries it, so q starts there.
    """
    gain = charge_gain(params, cdet)
    start = leakage_step(params, leakage) / gain
    drive = (np.asarray(current, float) + leakage).tolist()
    scale, forward, reverse = params["mf_current_a"], gain / params["mf_forward_v"], gain / params["mf_reverse_v"]
    charge = np.empty(len(drive))
    q = start
    for index, value in enumerate(drive):
        charge[index] = q
        q += step * (value - scale * (math.exp(min(q * forward, 60.0)) - math.exp(min(-q * reverse, 60.0))))
    return charge - start


def response(params, current, step, cdet=10e-12, leakage=0.0, stages=False):
    """Output at the sampling capacitor, relative to its idle level, for an input current record."""
    charge = held_charge(params, current, step, cdet, leakage)
    zeros, poles, gain = preamp_system(params, cdet)
    pre = filter_zpk((zeros, poles, gain), charge, step)
    shaped = shaper_compression(params, filter_zpk(shaper_system(params), pre, step))
    out = filter_zpk(buffer_system(params), buffer_static(params, shaped), step)
    if stages:
        return {"pre": pre, "sh": shaped, "out": out}
    return out


def pulse_peak(params, charge=MIP_CHARGE, cdet=10e-12, leakage=0.0, step=0.05e-9, length=300e-9):
    """Magnitude and time of the output peak for one hit (the channel's pulses are negative)."""
    t = np.arange(0.0, length, step)
    out = response(params, charge_current(t, charge), step, cdet, leakage)
    index = int(np.argmax(np.abs(out)))
    return float(abs(out[index])), float(t[index] - 20e-9)


def nonlinearity(params, mips=(0.25, 0.5, 1, 2, 4, 6, 8, 10), cdet=10e-12):
    """Largest peak deviation from a straight-line fit over the charges, in % of the largest peak."""
    peaks = np.array([pulse_peak(params, m * MIP_CHARGE, cdet)[0] for m in mips])
    line = np.polyval(np.polyfit(mips, peaks, 1), mips)
    return float(100 * np.max(np.abs(peaks - line)) / peaks[-1]), peaks


def pileup(params, rate=1e6, length=300e-6, charge=MIP_CHARGE, cdet=10e-12, step=0.1e-9):
    """Largest change of the peaks from the first, in %, for hits at a fixed rate."""
    t = np.arange(0.0, length, step)
    hits = np.arange(20e-9, length - 0.5 / rate, 1 / rate)
    current = np.zeros_like(t)
    for start in hits:
        current += charge_current(t, charge, start)
    out = response(params, current, step, cdet)
    window = int(round(0.5 / rate / step))
    peaks = np.array([np.max(np.abs(out[int(start / step):int(start / step) + window])) for start in hits])
    return float(100 * np.max(np.abs(peaks - peaks[0])) / peaks[0]), peaks


# Noise

def input_noise(params, frequency, cdet):
    """Input-referred current noise density of the preamp, A^2/Hz.

    S_i(f) = (2 pi f)^2 (C_det + C_x)^2 (e_w^2 + e_f^2 / f) + i_p^2

    The series terms are the input device's white and 1/f voltage noise across the total
    input capacitance, and i_p^2 the parallel noise (Mf and the bias at the input).
    """
    omega = 2 * np.pi * frequency
    series = params["noise_white_v2_hz"] + params["noise_flicker_v2"] / frequency
    return omega ** 2 * (cdet + params["noise_input_f"]) ** 2 * series + params["noise_parallel_a2_hz"]


def shaper_noise(params, frequency):
    """Shaper's own noise at its output, in V^2/Hz, from the table of its block run.

    The amplifier's input noise, R1, R2 and the bias lines each see another gain, and no short
    formula follows their sum within 30%, so the density is kept as measured (10 points a decade)
    and read between points on log scales. Below the table it stays flat, and above it falls
    off as 1/f^2.
    """
    table = np.asarray(params["shaper_noise_v2_hz"], float)
    frequency = np.asarray(frequency, float)
    log_f, log_s = np.log(table[:, 0]), np.log(table[:, 1])
    density = np.exp(np.interp(np.log(frequency), log_f, log_s))
    above = frequency > table[-1, 0]
    density[above] = table[-1, 1] * (table[-1, 0] / frequency[above]) ** 2
    return density


def _frequency_response(system, frequency):
    return signal.freqs_zpk(*system, worN=2 * np.pi * frequency)[1]


def enc_e(params, cdet, frequency=None):
    """ENC in electrons at strip capacitance cdet (farads), from the noise densities and the shaping.

    ENC^2 = [ int S_i(f) |T(f)|^2 df + int S_s(f) |H_b(f)|^2 b_1^2 df ] / (P q)^2

    T is the model's transfer from input current to the output, and P its peak per coulomb.
    """
    if frequency is None:
        frequency = np.logspace(2, 10, 801)
    transfer = _input_transfer(params, frequency, cdet)
    buffer = np.abs(_frequency_response(buffer_system(params), frequency)) * params["buffer_gain"]
    variance = integrate.trapezoid(input_noise(params, frequency, cdet) * np.abs(transfer) ** 2, frequency)
    variance += integrate.trapezoid(shaper_noise(params, frequency) * buffer ** 2, frequency)
    return math.sqrt(variance) / (peak_gain(params, cdet) * ELECTRON)


def _input_transfer(params, frequency, cdet):
    omega = 2 * np.pi * frequency
    held = 1.0 / (1j * omega + 1.0 / feedback_time(params, cdet))
    preamp = _frequency_response(preamp_system(params, cdet), frequency)
    shaper = _frequency_response(shaper_system(params), frequency)
    buffer = _frequency_response(buffer_system(params), frequency)
    return held * preamp * shaper * buffer * params["buffer_gain"]


def peak_gain(params, cdet):
    """Small-signal output peak per coulomb of input charge at strip capacitance cdet."""
    return pulse_peak(params, 0.01 * MIP_CHARGE, cdet)[0] / (0.01 * MIP_CHARGE)


def enc_parts(params, cdet):
    """ENC of the preamp's series and parallel noise and of the shaper's own, each in electrons."""
    silent = {"noise_white_v2_hz": 0.0, "noise_flicker_v2": 0.0, "noise_parallel_a2_hz": 0.0,
              "shaper_noise_v2_hz": [[1.0, 1e-60], [1e10, 1e-60]]}
    parts = {}
    for name, keep in (("series", ("noise_white_v2_hz", "noise_flicker_v2")), ("parallel", ("noise_parallel_a2_hz",)),
                       ("shaper", ("shaper_noise_v2_hz",))):
        quiet = dict(params, **{key: value for key, value in silent.items() if key not in keep})
        parts[name] = enc_e(quiet, cdet)
    return parts


# Fits from block runs

def fit_feedback(current, step):
    """I_0, V_a and V_b of the weak-inversion law from a static sweep of leakage against the step at pre."""
    current, step = np.asarray(current, float), np.asarray(step, float)
    if len(current) < 5 or np.ptp(current) <= 0:
        raise ModelError("the static sweep has too few points")
    slope = np.polyfit(step[np.abs(step) < 0.01], current[np.abs(step) < 0.01], 1)[0] if np.count_nonzero(np.abs(step) < 0.01) >= 2 else 1e-8

    def residual(x):
        trial = {"mf_current_a": math.exp(x[0]), "mf_forward_v": math.exp(x[1]), "mf_reverse_v": math.exp(x[2])}
        return (feedback_current(trial, step) - current) / (np.abs(current) + 0.05e-9)

    start = [math.log(max(slope * 0.04, 1e-12)), math.log(0.04), math.log(0.04)]
    result = optimize.least_squares(residual, start, x_scale=1.0)
    return {"mf_current_a": math.exp(result.x[0]), "mf_forward_v": math.exp(result.x[1]),
            "mf_reverse_v": math.exp(result.x[2])}, float(np.max(np.abs(result.fun)))


def fit_preamp(t, pre, cdet, base):
    """Charge gain, rise and settling pair at one strip capacitance, from a 1 MIP record at ``pre``.

    ``base`` holds the feedback law, so the fit sees the same decay as the model.
    Returns (inverse gain, rise, settle zero, settle pole).
    """
    step = t[1] - t[0]
    current = charge_current(t, MIP_CHARGE)
    top = float(np.max(pre))
    if top <= 0:
        raise ModelError("the preamp record does not rise")

    def trial(x):
        inverse, rise, zero, pole = math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), math.exp(x[3])
        params = dict(base, inverse_gain_f=inverse, open_loop_gain=1e30, rise_s=rise, rise_s_per_f=0.0,
                      settle_zero_s=zero, settle_pole_s=pole)
        charge = held_charge(params, current, step, cdet)
        return filter_zpk(preamp_system(params, cdet), charge, step)

    start = [math.log(MIP_CHARGE / top), math.log(3e-9), math.log(12e-9), math.log(10e-9)]
    result = optimize.least_squares(lambda x: (trial(x) - pre) / top, start, diff_step=1e-4)
    inverse, rise, zero, pole = (math.exp(value) for value in result.x)

    # the two poles are interchangeable in H(s); the rise is the faster one
    rise, pole = min(rise, pole), max(rise, pole)
    return (inverse, rise, zero, pole), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_gain_line(capacitances, inverse_gains, rises):
    """1/G = C_0 + C_det / A and tau_r = tau_0 + k C_det, by least squares over the strips."""
    slope, intercept = np.polyfit(capacitances, inverse_gains, 1)
    if slope <= 0:
        raise ModelError("the charge gain does not fall with the strip capacitance")
    rise_slope, rise_intercept = np.polyfit(capacitances, rises, 1)
    return {"inverse_gain_f": float(intercept), "open_loop_gain": float(1 / slope),
            "rise_s": float(rise_intercept), "rise_s_per_f": float(rise_slope)}


def fit_shaper(t, inputs, outputs, small=1):
    """CR-RC constants from the small drive, then the compression from the larger ones.

    ``inputs`` and ``outputs`` map each drive's size to its record at the shaper's input and output,
    as steps from idle.
    """
    step = t[1] - t[0]
    top = float(np.max(np.abs(outputs[small])))
    large = [size for size in inputs if size != small]
    if not large:
        raise ModelError("the shaper needs a large drive for its compression")

    def linear(x, u):
        params = {"shaper_gain": math.exp(x[0]), "shaper_cr_s": math.exp(x[1]), "shaper_rc_s": math.exp(x[2]),
                  "shaper_amp_s": math.exp(x[3])}
        return filter_zpk(shaper_system(params), u, step), params

    bend = {"shaper_compression_per_v": 0.0, "shaper_compression_per_v2": 0.0}
    x = [math.log(5.0), math.log(15e-9), math.log(5e-9), math.log(2e-9)]
    for _ in range(3):
        def residual(x):
            return (shaper_compression(bend, linear(x, inputs[small])[0]) - outputs[small]) / top
        result = optimize.least_squares(residual, x, diff_step=1e-4)
        x = result.x
        swings = np.concatenate([linear(x, inputs[size])[0] for size in large])
        measured = np.concatenate([outputs[size] for size in large])
        basis = np.column_stack([swings ** 2, swings ** 3])
        second, third = np.linalg.lstsq(basis, measured - swings, rcond=None)[0]
        bend = {"shaper_compression_per_v": float(second), "shaper_compression_per_v2": float(third)}
    params = dict(linear(x, inputs[small])[1], **bend)
    return params, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_buffer(sweep_in, sweep_out, t, step_in, step_out, step=0.01):
    """Static transfer from a sweep (steps from idle), its slope at idle, then the output's poles from a small step."""
    sweep_in, sweep_out = np.asarray(sweep_in, float), np.asarray(sweep_out, float)
    if len(sweep_in) < 10 or sweep_in[0] > -0.5 or sweep_in[-1] < 0.02:
        raise ModelError("the buffer sweep does not cover the output swing")
    points = np.arange(math.ceil(sweep_in[0] / step) * step, sweep_in[-1] + 1e-9, step)
    table = np.column_stack([points, np.interp(points, sweep_in, sweep_out)])
    near = np.abs(sweep_in) <= 0.02
    static = {"buffer_transfer_v": table.tolist(),
              "buffer_gain": float(np.polyfit(sweep_in[near], sweep_out[near], 1)[0])}
    dt = t[1] - t[0]
    drive = buffer_static(static, step_in)
    top = float(np.max(np.abs(step_out)))

    def residual(x):
        params = dict(static, buffer_pole_s=math.exp(x[0]), buffer_settle_s=math.exp(x[1]),
                      buffer_settle_share=1 / (1 + math.exp(-x[2])))
        return (filter_zpk(buffer_system(params), drive, dt) - step_out) / top

    result = optimize.least_squares(residual, [math.log(1e-9), math.log(10e-9), 0.0], diff_step=1e-4)
    static.update(buffer_pole_s=math.exp(result.x[0]), buffer_settle_s=math.exp(result.x[1]),
                  buffer_settle_share=float(1 / (1 + math.exp(-result.x[2]))))
    return static, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_input_noise(frequency, spectra, band=(3e5, 3e8)):
    """e_w^2, e_f^2, C_x and i_p^2 from input-referred current noise at several strips.

    ``spectra`` maps each strip capacitance (F) to its density in A/sqrt(Hz).
    """
    keep = (frequency >= band[0]) & (frequency <= band[1])
    f = frequency[keep]

    def residual(x):
        params = {"noise_white_v2_hz": math.exp(x[0]), "noise_flicker_v2": math.exp(x[1]),
                  "noise_input_f": math.exp(x[2]), "noise_parallel_a2_hz": math.exp(x[3])}
        return np.concatenate([np.log(input_noise(params, f, cdet)) - np.log(density[keep] ** 2)
                               for cdet, density in spectra.items()])

    start = [math.log(3e-18), math.log(1e-12), math.log(3e-12), math.log(1e-27)]
    result = optimize.least_squares(residual, start)
    params = {"noise_white_v2_hz": math.exp(result.x[0]), "noise_flicker_v2": math.exp(result.x[1]),
              "noise_input_f": math.exp(result.x[2]), "noise_parallel_a2_hz": math.exp(result.x[3])}
    return params, float(np.sqrt(np.mean(result.fun ** 2)))


def shaper_noise_table(frequency, density, per_decade=10):
    """Resample the shaper's output density (V/sqrt(Hz)) to a table of [f, V^2/Hz] rows."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 10 or np.any(density <= 0):
        raise ModelError("the shaper's noise record is too short or not positive")
    decades = math.log10(frequency[-1] / frequency[0])
    points = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), int(round(decades * per_decade)) + 1)
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density ** 2)))
    return [[float(f), float(v)] for f, v in zip(points, values)]


# Figures for the datasheet

def figures(params, cdet=10e-12):
    peak, time = pulse_peak(params, MIP_CHARGE, cdet)
    return {
        "peak_1mip_mv": 1e3 * peak,
        "peaking_ns": 1e9 * time,
        "charge_gain_mv_per_fc": 1e3 * charge_gain(params, cdet) * 1e-15,
        "open_loop_gain": params["open_loop_gain"],
        "tau_cr_ns": 1e9 * params["shaper_cr_s"],
        "tau_rc_ns": 1e9 * params["shaper_rc_s"],
        "tau_rise_ns": 1e9 * rise_time(params, cdet),
        "tau_feedback_us": 1e6 * feedback_time(params, cdet),
        "enc_10pf_e": enc_e(params, cdet),
    }


# Plots from the stored set

def plot(params, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    note = f"model, {params.get('corner', '')} set of pintail/data (make model-params)"
    step = 0.05e-9
    t = np.arange(0.0, 150e-9, step)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for cdet in (5e-12, 10e-12, 20e-12):
        out = response(params, charge_current(t, MIP_CHARGE), step, cdet)
        axes.plot(1e9 * t, 1e3 * out, label=f"{cdet * 1e12:.0f} pF")
    axes.set(xlabel="time (ns)", ylabel="output (mV)", title="1 MIP response")
    axes.legend()
    axes.text(0.01, 0.01, note, transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "model_response.png")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    capacitances = np.linspace(0, 25e-12, 26)
    axes.plot(1e12 * capacitances, [enc_e(params, c) for c in capacitances])
    axes.axhline(1500, color="grey", linestyle=":")
    axes.set(xlabel="detector capacitance (pF)", ylabel="ENC (e)", title="ENC against detector capacitance")
    axes.text(0.01, 0.01, note, transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "model_enc.png")

    drop, peaks = pileup(params)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(np.arange(len(peaks)), 100 * (peaks / peaks[0] - 1))
    axes.set(xlabel="hit (1 us apart)", ylabel="peak change (%)", title=f"1 MIP at 1 MHz: largest change {drop:.2f}%")
    axes.text(0.01, 0.01, note, transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "model_pileup.png")
    plt.close("all")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Draw the model's response, ENC and pile-up from a stored set.")
    parser.add_argument("--params", default=None, help="parameter set (default: the stored tt set)")
    parser.add_argument("--out", default="doc/img", help="folder for the PNGs")
    options = parser.parse_args(argv)
    params = load_params(options.params)
    for name, value in figures(params).items():
        print(f"{name} = {value:.6g}")
    plot(params, options.out)


if __name__ == "__main__":
    main()
