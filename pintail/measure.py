"""Figures of the channel's benches, computed from the waveforms that the decks write."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MIP_ELECTRONS = 24000
RESIDUE_DELAY = 50e-9

# bench timing and the injector's nominal unit (10.95 fF at 0.5 V), as the decks use them
CHARGE_START = 20e-9
LINEARITY_CHARGES = ["0.25", "0.5", "1", "2", "4", "6", "8", "10"]
NOISE_CAPACITANCES = {"5p": 5, "10p": 10, "20p": 20}
UNIT_MIP = 10.95e-15 * 0.5 / 3.84522e-15
STROBE_WINDOW = (-5e-9, 120e-9)

# supply ripple band, and the logic clock that a strip chip puts on its supply
RIPPLE_BAND = (10e3, 100e6)
RIPPLE_CLOCK = 40e6

# start-up cases, each with the time its settling is counted from (the ramp's end or the bias's arrival)
STARTUP_CASES = {"ramp_1us": 1e-6, "ramp_200us": 200e-6, "ramp_1ms": 1e-3, "ramp_10ms": 10e-3, "bias_late": 102e-6}

# injector after power-up: test-mode entry of each case, and the case whose code 7 it is held against;
# code 7 fires after the refresh, the hold and one lead period, and the series-gate nodes are read just before
POWERUP_CASES = {"op": (1e-6, None), "op_high": (1e-6, None), "ramp_1us": (301e-6, "op"), "ramp_200us": (500e-6, "op"),
                 "ramp_1ms": (1.3e-3, "op"), "ramp_10ms": (10.3e-3, "op"), "bias_late": (402e-6, "op"),
                 "dip": (612e-6, "op"),
                 "step": (611e-6, "op_high")}
POWERUP_FIRE_DELAY = 1.2e-6
POWERUP_NODES = [f"v(xdut.xinjector.bottom{unit})" for unit in ("0a", "1a", "1b", "2a", "2b", "2c", "2d")]

# the preamp's poly resistors in ngspice's noise listing, body and heads of each
PREAMP_RESISTORS = r"onoise_total_r\.xdut\.xpreamp\.\S+\.(rbody|rhead)"
SAMPLE_DELAY = 5e-9

# power-on reset bench: the ramp's rise end and fall start, the bias step, the supply dip, and the
# middles of the delay windows, from which the worse of two delays is picked
POR_RAMP = (1.5e-3, 2.2e-3)
POR_BIAS_STEP = 50e-6
POR_DIP = (400e-6, 411e-6)
POR_DELAY_MIDDLE = 60e-6
POR_READY_MIDDLE = 65e-6
POR_RAMP_COLUMNS = ["time", "v(vdd_ramp)", "v(xramp.vdd_ok)", "v(loop_rst_ramp)", "v(por_n_ramp)"]
POR_STEP_COLUMNS = ["time", "v(vdd_step)", "v(loop_rst_step)", "v(por_n_step)", "i(vstep_cell)"]


class MeasureError(Exception):
    pass


def read_table(path, columns=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name}: fewer than two rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: the time column does not rise")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path.name}: no column {name}")
    return table


def pulse(t, v, t_charge, polarity=-1):
    """Peak, peaking time from the charge and residue 50 ns after the peak, of one shaped pulse.

    polarity is the sign of the pulse against its baseline (-1: the channel's negative-going output).
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = t < t_charge
    if np.count_nonzero(before) < 2:
        raise MeasureError("no baseline before the charge")
    if t[-1] < t_charge:
        raise MeasureError("the record ends before the charge")
    baseline = float(np.mean(v[before][-max(2, np.count_nonzero(before) // 4):]))
    signal = polarity * (v - baseline)
    after = np.nonzero(~before)[0]
    index = after[np.argmax(signal[after])]
    peak = float(signal[index])
    if peak <= 0 or peak <= -float(np.min(signal[after])):
        raise MeasureError("no pulse of the given polarity")
    t_peak = float(t[index])
    if 0 < index < len(t) - 1:
        y0, y1, y2 = signal[index - 1:index + 2]
        bend = y0 - 2 * y1 + y2
        if bend < 0:
            shift = 0.5 * (y0 - y2) / bend
            step = 0.5 * (t[index + 1] - t[index - 1])
            t_peak += shift * step
            peak = float(y1 - 0.25 * (y0 - y2) * shift)
    t_residue = t_peak + RESIDUE_DELAY
    if t_residue > t[-1]:
        raise MeasureError("the record ends before the residue time")
    residue = float(np.interp(t_residue, t, signal))
    return {"baseline": baseline, "peak": peak, "peaking": t_peak - t_charge, "residue_pct": 100 * residue / peak}


def line_fit_error(x, y):
    """Largest deviation from a least-squares straight line, in % of the largest fitted value."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a line fit needs three or more points")
    slope, offset = np.polyfit(x, y, 1)
    fitted = slope * x + offset
    full_scale = float(np.max(np.abs(fitted)))
    if full_scale == 0:
        raise MeasureError("zero full scale")
    return float(100 * np.max(np.abs(y - fitted)) / full_scale)


def enc(noise_rms, peak, electrons):
    """Equivalent noise charge in electrons: output noise over the peak per electron."""
    if peak <= 0 or electrons <= 0 or noise_rms < 0:
        raise MeasureError("ENC needs a positive peak, charge and noise")
    return noise_rms * electrons / peak


def slope(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y):
        raise MeasureError("a slope needs two or more points")
    return float(np.polyfit(x, y, 1)[0])


def unity_crossings(frequency, gain):
    """Each falling unity crossing of a loop gain given as complex values (positive at low frequency
    for negative feedback), as (frequency, phase margin in degrees), both interpolated on log|T|."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * round(phase[0] / (2 * np.pi))
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls below one")
    found = []
    for index in crossings:
        m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = m0 / (m0 - m1)
        at = phase[index] + share * (phase[index + 1] - phase[index])
        f0, f1 = np.log(frequency[index]), np.log(frequency[index + 1])
        found.append((float(np.exp(f0 + share * (f1 - f0))), 180 + math.degrees(at)))
    return found


def phase_margin(frequency, gain):
    """Phase margin in degrees of a loop gain given as complex values (positive at low frequency
    for negative feedback). Every unity crossing counts, and the worst margin is returned."""
    return float(min(margin for _, margin in unity_crossings(frequency, gain)))


def crossover(frequency, gain):
    """Frequency of the unity crossing that has the worst phase margin."""
    return min(unity_crossings(frequency, gain), key=lambda crossing: crossing[1])[0]


def loop_gain_middlebrook(voltage_forward, voltage_back, current_forward, current_back):
    """Loop gain from Middlebrook's two injections: the voltage ratio Tv = -v_back/v_forward and the
    current ratio Ti = -i_back/i_forward, combined as T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    tv = -np.asarray(voltage_back, complex) / np.asarray(voltage_forward, complex)
    ti = -np.asarray(current_back, complex) / np.asarray(current_forward, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def settle_time(t, v, tolerance, final=None):
    """Time at which v last leaves a band of +-tolerance around its final value."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    final = v[-1] if final is None else final
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("still moving at the end of the record")
    return float(t[last + 1])


# figures of each bench, from the files its deck writes into the run folder


def _pulse_file(folder, name, **options):
    table = read_table(Path(folder) / name, ["time", "v(smp)"])
    return pulse(table["time"], table["v(smp)"], CHARGE_START, **options)


def number_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    words = path.read_text().split()
    try:
        value = float(words[0]) if len(words) == 1 else None
    except ValueError:
        value = None
    if value is None or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path.name}: not one positive number")
    return value


def bench_pulse(folder):
    figures = _pulse_file(folder, "pulse.dat")
    return {"peak_mv": 1e3 * figures["peak"], "peaking_ns": 1e9 * figures["peaking"],
            "residue_pct": figures["residue_pct"], "baseline_v": figures["baseline"]}


def linearity_peaks(folder):
    """Charges in MIP and their peaks, as the linearity bench wrote them."""
    peaks = [_pulse_file(folder, f"linearity_{charge}.dat")["peak"] for charge in LINEARITY_CHARGES]
    return [float(charge) for charge in LINEARITY_CHARGES], peaks


def bench_linearity(folder):
    charges, peaks = linearity_peaks(folder)
    return {"inl_pct": line_fit_error(charges, peaks), "peak_10mip_v": peaks[-1], "peak_1mip_mv": 1e3 * peaks[2]}


def bench_leakage(folder):
    clean = _pulse_file(folder, "leakage_0.dat")["peak"]
    leaky = _pulse_file(folder, "leakage_50n.dat")["peak"]
    return {"peak_drop_pct": 100 * (clean - leaky) / clean, "peak_leaky_mv": 1e3 * leaky}


def noise_share(path, pattern):
    """Share in percent of the output noise power from the devices whose listing name matches pattern.

    path is ngspice's `print all` of the integrated noise plot; each device's entry is its rms output
    noise, and the powers add.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    entries = {}
    for line in path.read_text().splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        name = words[0].strip().lower()
        try:
            entries[name] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path.name}: not a number for {name}") from None
    total = entries.get("onoise_total")
    if total is None or not math.isfinite(total) or total <= 0:
        raise MeasureError(f"{path.name}: no positive onoise_total")
    chosen = [value for name, value in entries.items() if re.fullmatch(pattern, name)]
    return 100 * sum(value ** 2 for value in chosen) / total ** 2


def bench_noise(folder):
    folder = Path(folder)
    figures, capacitances, charges = {}, [], []
    for name, picofarads in NOISE_CAPACITANCES.items():
        peak = _pulse_file(folder, f"noise_pulse_{name}.dat")["peak"]
        electrons = enc(number_file(folder / f"noise_rms_{name}.txt"), peak, MIP_ELECTRONS)
        figures[f"enc_{picofarads}pf_e"] = electrons
        capacitances.append(picofarads)
        charges.append(electrons)
    figures["enc_slope_e_per_pf"] = slope(capacitances, charges)
    figures["preamp_resistor_pct"] = noise_share(folder / "noise_devices_10p.txt", PREAMP_RESISTORS)
    return figures


def injection_peaks(folder):
    """Peak of each code 0 to 7, code 0 read at the other codes' mean peaking time, and the strip model's."""
    folder = Path(folder)
    strip = _pulse_file(folder, "injection_strip.dat")["peak"]
    fired = [_pulse_file(folder, f"injection_{code}.dat") for code in range(1, 8)]
    t_peak = CHARGE_START + float(np.mean([figures["peaking"] for figures in fired]))
    idle = read_table(folder / "injection_0.dat", ["time", "v(smp)"])
    before = idle["time"] < CHARGE_START
    zero = float(np.mean(idle["v(smp)"][before]) - np.interp(t_peak, idle["time"], idle["v(smp)"]))
    return [zero] + [figures["peak"] for figures in fired], strip


def bench_injection(folder):
    peaks, strip = injection_peaks(folder)
    return {"fullscale_err_pct": 100 * abs(peaks[7] - strip) / strip, "step_inl_pct": line_fit_error(range(8), peaks),
            "code7_mv": 1e3 * peaks[7], "strip_mv": 1e3 * strip}


def loop_file(path):
    """Frequency and loop gain from a record of Middlebrook's two ratios, tv and ti, as the stability decks write it."""
    table = read_table(path, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
    tv = table["tv_re"] + 1j * table["tv_im"]
    ti = table["ti_re"] + 1j * table["ti_im"]
    return table["frequency"], (tv * ti - 1) / (tv + ti + 2)


def bench_stability(folder):
    folder = Path(folder)
    preamp = loop_file(folder / "stability_preamp.dat")
    return {"pm_preamp_deg": phase_margin(*preamp),
            "fc_preamp_mhz": 1e-6 * crossover(*preamp),
            "pm_shaper_deg": phase_margin(*loop_file(folder / "stability_shaper.dat"))}


def startup_case(path, t_ref, tolerance=1e-3):
    """Settling after t_ref of the output, the preamp's offset and vfb, and the idle levels, from one case's record."""
    table = read_table(path, ["time", "v(smp)", "v(in)", "pre", "vfb", "vrep"])
    t = table["time"]
    if t[-1] <= t_ref:
        raise MeasureError(f"{Path(path).name}: ends before {1e6 * t_ref:g} us")
    settled = max(settle_time(t, table["v(smp)"], tolerance), settle_time(t, table["pre"] - table["v(in)"], tolerance),
                  settle_time(t, table["vfb"], tolerance))
    idle = t >= t_ref + 0.8 * (t[-1] - t_ref)
    if np.count_nonzero(idle) < 2:
        raise MeasureError(f"{Path(path).name}: no idle stretch at its end")
    return {"settle": max(0.0, settled - t_ref), "vfb_min": float(np.min(table["vfb"][idle])),
            "vrep_offset": float(np.mean(table["vrep"][idle] - table["v(in)"][idle]))}


def bench_startup(folder, tolerance=1e-3):
    figures, cases = {}, {}
    for name, t_ref in STARTUP_CASES.items():
        cases[name] = startup_case(Path(folder) / f"startup_{name}.dat", t_ref, tolerance)
        figures[f"settle_{name}_us"] = 1e6 * cases[name]["settle"]
    return {"settle_us": max(case["settle"] for case in cases.values()) * 1e6,
            "vfb_min_v": min(case["vfb_min"] for case in cases.values()),
            "vrep_offset_mv": 1e3 * cases["ramp_1us"]["vrep_offset"], **figures}


def at_frequency(frequency, values, target):
    """Value at one frequency, interpolated on a logarithmic frequency axis."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if len(frequency) < 2 or len(frequency) != len(values):
        raise MeasureError("a sweep needs two or more points")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"the sweep does not reach {target:g} Hz")
    return float(np.interp(math.log(target), np.log(frequency), values))


def ripple_charge(frequency, ratio, peak, electrons, band=RIPPLE_BAND, ripple=1e-3):
    """Equivalent input charge, in electrons, of a given supply ripple at each frequency of the band.

    ratio is |output/vdd| over the sweep, and peak the output's pulse height for the given charge.
    Returns the band's frequencies and their charges.
    """
    frequency, ratio = np.asarray(frequency, float), np.asarray(ratio, float)
    if len(frequency) != len(ratio) or len(frequency) < 2:
        raise MeasureError("a sweep needs two or more points")
    if peak <= 0 or electrons <= 0:
        raise MeasureError("the ripple charge needs a positive peak and charge")
    if np.any(ratio < 0) or not np.all(np.isfinite(ratio)):
        raise MeasureError("the supply transfer must be a finite magnitude")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasureError(f"the sweep does not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return frequency[inside], ratio[inside] * ripple * electrons / peak


def bench_supply(folder):
    folder = Path(folder)
    peak = _pulse_file(folder, "supply_pulse.dat")["peak"]
    table = read_table(folder / "supply_ac.dat", ["frequency", "smp", "fold", "pre"])
    frequency, charge = ripple_charge(table["frequency"], table["smp"], peak, MIP_ELECTRONS)
    worst = int(np.argmax(charge))
    return {"worst_e_per_mv": float(charge[worst]), "worst_hz": float(frequency[worst]),
            "e_per_mv_40mhz": at_frequency(frequency, charge, RIPPLE_CLOCK),
            "fold_40mhz": at_frequency(table["frequency"], table["fold"], RIPPLE_CLOCK),
            "pre_40mhz": at_frequency(table["frequency"], table["pre"], RIPPLE_CLOCK),
            "peak_mv": 1e3 * peak}


def powerup_case(path, t_entry):
    """Code 7's peak, and the lowest series-gate node just before it fires, after an entry at t_entry."""
    table = read_table(path, ["time", "v(smp)", "v(por_n)", "v(vdd)"] + POWERUP_NODES)
    t = table["time"]
    t_fire = t_entry + POWERUP_FIRE_DELAY
    if t[0] >= t_entry - 10e-9:
        raise MeasureError(f"{Path(path).name}: starts after test-mode entry")
    ready = np.interp(t_entry, t, table["v(por_n)"]) > 0.5 * np.interp(t_entry, t, table["v(vdd)"])
    if not ready:
        raise MeasureError(f"{Path(path).name}: test mode entered while the reset still holds the controller")
    # baseline from just before the fire, after the entry's own ramps
    near = t >= t_fire - 50e-9
    peak = pulse(t[near], table["v(smp)"][near], t_fire)["peak"]
    node = min(float(np.interp(t_fire - 10e-9, t, table[name])) for name in POWERUP_NODES)
    return peak, node


def bench_inj_powerup(folder):
    peaks, figures = {}, {}
    for name, (t_entry, _) in POWERUP_CASES.items():
        peaks[name], figures[f"node_{name}_v"] = powerup_case(Path(folder) / f"inj_powerup_{name}.dat", t_entry)
    for name, (_, reference) in POWERUP_CASES.items():
        if reference is not None:
            figures[f"diff_{name}_pct"] = 100 * abs(peaks[name] - peaks[reference]) / peaks[reference]
    worst = max(value for key, value in figures.items() if key.startswith("diff_"))
    return {"peak_diff_pct": worst, "peak_op_mv": 1e3 * peaks["op"], "peak_op_high_mv": 1e3 * peaks["op_high"], **figures}


def _rising_edges(t, level):
    high = level > 0.5 * (np.max(level) + np.min(level))
    if np.max(level) - np.min(level) < 0.5:
        return np.array([])
    return t[1:][high[1:] & ~high[:-1]]


def _falling_edges(t, level):
    return _rising_edges(t, -np.asarray(level, float))


def testmode(t, v, flag, enable, clock=None, polarity=-1):
    """Strobes with rising peaks, and the largest hit-polarity excursion outside every strobe, in MIP.

    A code-k strobe injects k nominal units of UNIT_MIP each, and the first strobe after inj_en rises
    carries code 0. With a clock, the sampling capacitor is read SAMPLE_DELAY after each falling edge,
    when the switch has opened, so the switch's own glitches are not taken for pulses.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    strobes = _rising_edges(t, np.asarray(flag, float))
    enables = _rising_edges(t, np.asarray(enable, float))
    if clock is not None:
        instants = _falling_edges(t, clock) + SAMPLE_DELAY
        instants = instants[instants <= t[-1]]
        if len(instants) < 16:
            raise MeasureError("fewer than 16 clock edges")
        t, v = instants, np.interp(instants, t, v)
    if len(enables) == 0:
        raise MeasureError("inj_en never rises")
    if len(strobes) < 8:
        raise MeasureError(f"{len(strobes)} flagged strobes, eight expected")
    idle = t < enables[0] - 5e-9
    if np.count_nonzero(idle) < 2 or t[idle][-1] - t[0] < 20e-9:
        raise MeasureError("no idle stretch before inj_en rises")
    baseline = float(np.mean(v[idle][len(v[idle]) // 2:]))
    signal = polarity * (v - baseline)
    peaks = []
    for start in strobes[:8]:
        inside = (t >= start + STROBE_WINDOW[0]) & (t <= start + STROBE_WINDOW[1])
        before = (t >= start - 30e-9) & (t < start + STROBE_WINDOW[0])
        local = float(np.mean(signal[before])) if np.any(before) else 0.0
        peaks.append(float(np.max(signal[inside])) - local)
    step = (peaks[7] - peaks[0]) / 7
    if step <= 0:
        raise MeasureError("the strobe peaks do not rise")
    good = int(peaks[0] < 0.5 * step) + sum(int(peaks[code] - peaks[code - 1] > 0.5 * step) for code in range(1, 8))
    outside = np.ones_like(t, dtype=bool)
    for start in strobes:
        outside &= ~((t >= start + STROBE_WINDOW[0]) & (t <= start + STROBE_WINDOW[1]))
    outside &= t >= enables[0]
    stray = max(0.0, float(np.max(signal[outside]))) if np.any(outside) else 0.0
    volts_per_mip = step / UNIT_MIP
    return {"strobes_ok": good, "stray_mip": stray / volts_per_mip, "peaks": peaks}


def bench_testmode(folder):
    table = read_table(Path(folder) / "testmode.dat", ["time", "v(smp)", "flag", "enable", "clock"])
    figures = testmode(table["time"], table["v(smp)"], table["flag"], table["enable"], table["clock"])
    return {"strobes_ok": figures["strobes_ok"], "stray_mip": figures["stray_mip"], "code7_mv": 1e3 * figures["peaks"][7]}


def crossings(t, v, reference, rising, start=0.0, stop=math.inf):
    """Times at which v crosses reference (a number or a waveform) in one direction, between start and stop."""
    t = np.asarray(t, float)
    difference = np.asarray(v, float) - np.broadcast_to(np.asarray(reference, float), t.shape)
    if not rising:
        difference = -difference
    before, after = difference[:-1], difference[1:]
    found = np.nonzero((before < 0) & (after >= 0))[0]
    times = t[found] + (t[found + 1] - t[found]) * before[found] / (before[found] - after[found])
    return times[(times >= start) & (times <= stop)]


def first_crossing(t, v, reference, rising, start=0.0, stop=math.inf, what="signal"):
    times = crossings(t, v, reference, rising, start, stop)
    if len(times) == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {edge} between {start * 1e6:.1f} and {min(stop, t[-1]) * 1e6:.1f} us")
    return float(times[0])


def farther(values, middle):
    """The value farther from middle."""
    return max(values, key=lambda value: abs(value - middle))


def fall_time(t, v, supply, start):
    """10 to 90% fall time of v against the supply, for the first fall through half supply after start."""
    middle = first_crossing(t, v, 0.5 * supply, False, start, what="the fall")
    high = crossings(t, v, 0.9 * supply, False, start, middle)
    if len(high) == 0:
        raise MeasureError("no 90% crossing before the fall's middle")
    low = first_crossing(t, v, 0.1 * supply, False, middle, what="the fall's tail")
    return low - high[-1]


def por(ramp_table, step_table):
    """Figures of the power-on reset from its two runs: the slow ramp, and the bias step and dip."""
    t = ramp_table["time"]
    ramp, ok = ramp_table["v(vdd_ramp)"], ramp_table["v(xramp.vdd_ok)"]
    loop_ramp, ready_ramp = ramp_table["v(loop_rst_ramp)"], ramp_table["v(por_n_ramp)"]

    # trip levels: the last rise of vdd_ok before the top, the first fall after the ramp turns down
    rises = crossings(t, ok, 0.5 * ramp, True, 0, POR_RAMP[0])
    if len(rises) == 0:
        raise MeasureError("vdd_ok does not rise on the ramp")
    t_trip = float(rises[-1])
    if len(crossings(t, ok, 0.5 * ramp, False, t_trip, POR_RAMP[1])):
        raise MeasureError("vdd_ok falls again before the ramp turns down")
    t_fall = first_crossing(t, ok, 0.5 * ramp, False, POR_RAMP[1], what="vdd_ok")
    trip_rise = float(np.interp(t_trip, t, ramp))
    trip_fall = float(np.interp(t_fall, t, ramp))

    # delays on the ramp, from the trip, and on the settled supply, from the bias step
    release_ramp = first_crossing(t, loop_ramp, 0.5 * ramp, False, t_trip, POR_RAMP[1], "loop_rst on the ramp")
    ready_ramp_at = first_crossing(t, ready_ramp, 0.5 * ramp, True, release_ramp, POR_RAMP[1], "por_n on the ramp")

    t = step_table["time"]
    supply, loop, ready = step_table["v(vdd_step)"], step_table["v(loop_rst_step)"], step_table["v(por_n_step)"]
    release = first_crossing(t, loop, 0.5 * supply, False, POR_BIAS_STEP, POR_DIP[0], "loop_rst after the bias step")
    ready_at = first_crossing(t, ready, 0.5 * supply, True, release, POR_DIP[0], "por_n after the bias step")
    delays = [release_ramp - t_trip, release - POR_BIAS_STEP]
    readies = [ready_ramp_at - release_ramp, ready_at - release]

    # idle supply current, from 10 us after por_n rises to the dip
    idle = (t >= ready_at + 10e-6) & (t <= POR_DIP[0])
    if np.count_nonzero(idle) < 3 or t[idle][-1] - t[idle][0] < 20e-6:
        raise MeasureError("no idle stretch before the dip")
    current = step_table["i(vstep_cell)"][idle]
    idle_amps = float(np.trapezoid(current, t[idle]) / (t[idle][-1] - t[idle][0]))

    # dip: both outputs asserted inside it, then both delays again from its end
    dip = (t >= POR_DIP[0]) & (t <= POR_DIP[1])
    asserted = bool(np.any(loop[dip] > 0.5 * supply[dip]) and np.any(ready[dip] < 0.5 * supply[dip]))
    restarted = False
    if asserted:
        release_again = first_crossing(t, loop, 0.5 * supply, False, POR_DIP[1], what="loop_rst after the dip")
        ready_again = first_crossing(t, ready, 0.5 * supply, True, release_again, what="por_n after the dip")
        restarted = (release_again - POR_DIP[1] > 0.5 * delays[1]) and (ready_again - release_again > 0.5 * readies[1])

    return {"trip_rise_v": trip_rise, "trip_fall_v": trip_fall, "hysteresis_v": trip_rise - trip_fall,
            "delay_us": 1e6 * farther(delays, POR_DELAY_MIDDLE),
            "ready_delay_us": 1e6 * farther(readies, POR_READY_MIDDLE),
            "release_fall_ns": 1e9 * fall_time(t, loop, supply, POR_BIAS_STEP),
            "idle_ua": 1e6 * idle_amps, "dip_restart": int(asserted and restarted),
            "delay_supply_us": 1e6 * delays[0], "delay_bias_us": 1e6 * delays[1]}


def bench_por(folder):
    folder = Path(folder)
    return por(read_table(folder / "por_ramp.dat", POR_RAMP_COLUMNS), read_table(folder / "por_step.dat", POR_STEP_COLUMNS))


BENCHES = {"pulse": bench_pulse, "linearity": bench_linearity, "leakage": bench_leakage, "noise": bench_noise,
           "injection": bench_injection, "stability": bench_stability, "startup": bench_startup,
           "testmode": bench_testmode, "supply": bench_supply, "inj_powerup": bench_inj_powerup, "por": bench_por}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m pintail.measure {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
