import math

import numpy as np
import pytest

from pintail import measure


def crrc(t, t0, tau, amplitude):
    x = np.clip((t - t0) / tau, 0, None)
    return amplitude * x * np.exp(1 - x)


def write(path, names, columns):
    rows = ["  ".join(names)] + ["  ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# pulse figures

def test_pulse_known_answer():
    t = np.arange(0, 200e-9, 0.05e-9)
    v = 0.65 - crrc(t, 20e-9, 9e-9, 0.05)
    figures = measure.pulse(t, v, 20e-9)
    assert figures["peak"] == pytest.approx(0.05, rel=1e-3)
    assert figures["peaking"] == pytest.approx(9e-9, rel=1e-2)
    expected = (59 / 9) * math.exp(1 - 59 / 9) * 100
    assert figures["residue_pct"] == pytest.approx(expected, rel=1e-2)
    assert figures["baseline"] == pytest.approx(0.65)


def test_pulse_doubled_amplitude_and_time():
    t = np.arange(0, 300e-9, 0.05e-9)
    small = measure.pulse(t, 0.6 - crrc(t, 20e-9, 9e-9, 0.05), 20e-9)
    large = measure.pulse(t, 0.6 - crrc(t, 20e-9, 18e-9, 0.10), 20e-9)
    assert large["peak"] == pytest.approx(2 * small["peak"], rel=1e-3)
    assert large["peaking"] == pytest.approx(2 * small["peaking"], rel=1e-2)


def test_pulse_wrong_polarity_fails():
    t = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.pulse(t, 0.6 + crrc(t, 20e-9, 9e-9, 0.05), 20e-9)


def test_pulse_positive_polarity():
    t = np.arange(0, 200e-9, 0.1e-9)
    figures = measure.pulse(t, 0.6 + crrc(t, 20e-9, 9e-9, 0.05), 20e-9, polarity=1)
    assert figures["peak"] == pytest.approx(0.05, rel=1e-3)


def test_pulse_short_record_fails():
    t = np.arange(0, 40e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.pulse(t, 0.6 - crrc(t, 20e-9, 9e-9, 0.05), 20e-9)


def test_pulse_no_baseline_fails():
    t = np.arange(20e-9, 200e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.pulse(t, 0.6 - crrc(t, 20e-9, 9e-9, 0.05), 20e-9)


# straight-line fit

def test_line_fit_exact_line_is_zero():
    x = [0.25, 0.5, 1, 2, 4, 6, 8, 10]
    assert measure.line_fit_error(x, [0.05 * value + 0.001 for value in x]) == pytest.approx(0, abs=1e-9)


def test_line_fit_one_point_off():
    x = np.array([0.25, 0.5, 1, 2, 4, 6, 8, 10])
    y = 0.05 * x
    y[5] *= 1.05
    error = measure.line_fit_error(x, y)
    assert 0.8 < error < 2.5
    y_double = 0.05 * x
    y_double[5] *= 1.10
    assert measure.line_fit_error(x, y_double) == pytest.approx(2 * error, rel=0.05)


def test_line_fit_order_free():
    x = np.array([0.25, 0.5, 1, 2, 4, 6, 8, 10])
    y = 0.05 * x + 0.002 * x ** 2
    order = np.argsort(-x)
    assert measure.line_fit_error(x, y) == pytest.approx(measure.line_fit_error(x[order], y[order]))


def test_line_fit_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.line_fit_error([1, 2], [1, 2])


# ENC and slope

def test_enc_known_answer():
    assert measure.enc(1e-3, 0.05, 24000) == pytest.approx(480)
    assert measure.enc(2e-3, 0.05, 24000) == pytest.approx(960)


def test_enc_rejects_bad_peak():
    with pytest.raises(measure.MeasureError):
        measure.enc(1e-3, -0.05, 24000)


def test_slope_sign():
    assert measure.slope([5, 10, 20], [900, 1200, 1800]) == pytest.approx(60)
    assert measure.slope([20, 10, 5], [1800, 1200, 900]) == pytest.approx(60)
    assert measure.slope([5, 10, 20], [1800, 1500, 900]) == pytest.approx(-60)


# phase margin and Middlebrook's loop gain

def integrator_with_pole(frequency, crossing, pole):
    s = 2j * np.pi * frequency
    w = 2 * np.pi * crossing
    p = 2 * np.pi * pole
    gain = w * math.sqrt(1 + (w / p) ** 2)
    return gain / (s * (1 + s / p))


def test_phase_margin_known_answers():
    f = np.logspace(3, 11, 4000)
    assert measure.phase_margin(f, integrator_with_pole(f, 1e8, 1e8)) == pytest.approx(45, abs=0.1)
    assert measure.phase_margin(f, integrator_with_pole(f, 1e8, 1e8 * math.sqrt(3))) == pytest.approx(60, abs=0.1)


def test_phase_margin_positive_feedback_is_not_a_margin():
    f = np.logspace(3, 11, 4000)
    assert measure.phase_margin(f, -integrator_with_pole(f, 1e8, 1e8)) != pytest.approx(45, abs=5)


def two_crossings(first_phase, second_phase):
    f = np.logspace(3, 9, 601)
    decade = np.log10(f)
    magnitude = 10 ** np.interp(decade, [3, 5, 6, 7, 9], [2, -0.5, 0.5, -0.5, -2])
    phase = np.where(decade < 5.5, first_phase, second_phase)
    return f, magnitude * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    assert measure.phase_margin(*two_crossings(-100, -150)) == pytest.approx(30)
    assert measure.phase_margin(*two_crossings(-150, -100)) == pytest.approx(30)


def test_crossover_known_answers():
    f = np.logspace(3, 11, 4000)
    assert measure.crossover(f, integrator_with_pole(f, 1e8, 1e8)) == pytest.approx(1e8, rel=0.01)
    assert measure.crossover(f, integrator_with_pole(f, 2e8, 1e9)) == pytest.approx(2e8, rel=0.01)


def test_crossover_is_the_worst_crossing_in_either_order():
    assert measure.crossover(*two_crossings(-100, -150)) == pytest.approx(10 ** 6.5, rel=0.01)
    assert measure.crossover(*two_crossings(-150, -100)) == pytest.approx(10 ** 4.6, rel=0.01)


def test_crossover_without_crossing_fails():
    f = np.logspace(3, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.crossover(f, integrator_with_pole(f, 1e8, 1e9))


def test_phase_margin_without_crossing_fails():
    f = np.logspace(3, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, integrator_with_pole(f, 1e8, 1e9))


def test_middlebrook_recovers_the_loop_gain():
    f = np.logspace(3, 10, 300)
    s = 2j * np.pi * f
    amplifier = 1000 / (1 + s / (2 * np.pi * 1e5))
    y_feedback = s * 0.4e-12 + 40e-9
    y_driver = s * 0.1e-12
    y_load = s * 12e-12
    true = amplifier * y_feedback / (y_feedback + y_driver + y_load)
    a, p, b = amplifier * y_feedback, y_feedback + y_driver, y_load
    # voltage injection: v_back = -(a + b)/p * v_forward; current injection: i_back = -(a + p)/b * i_forward
    ones = np.ones_like(f)
    measured = measure.loop_gain_middlebrook(ones, -(a + b) / p, ones, -(a + p) / b)
    assert np.allclose(measured, true, rtol=1e-9)
    assert not np.allclose(measure.loop_gain_middlebrook(ones, (a + b) / p, ones, (a + p) / b), true, rtol=0.1)


# settling

def test_settle_time_known_answer():
    t = np.linspace(0, 100e-6, 10001)
    v = 0.8 + 0.5 * np.exp(-t / 10e-6)
    expected = 10e-6 * math.log(0.5 / 1e-3)
    assert measure.settle_time(t, v, 1e-3, final=0.8) == pytest.approx(expected, rel=0.01)


def test_settle_time_still_moving_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t * 1e3, 1e-3, final=0.0)


# reading tables

def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    write(path, ["time", "v(smp)"], [[0, 1e-9, 2e-9], [0.6, 0.59, 0.58]])
    table = measure.read_table(path, ["time", "v(smp)"])
    assert table["v(smp)"][1] == pytest.approx(0.59)


def test_read_table_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat")


def test_read_table_garbled(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(smp)\n0 0.6\n1e-9 0.5x9\n2e-9 0.58\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_table_truncated_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(smp)\n0 0.6\n1e-9\n2e-9 0.58\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "run.dat"
    write(path, ["time", "v(smp)"], [[0, 1e-9, 2e-9], [0.6, 0.59, 0.58]])
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(pre)"])


def test_read_table_time_must_rise(tmp_path):
    path = tmp_path / "run.dat"
    write(path, ["time", "v(smp)"], [[0, 2e-9, 1e-9], [0.6, 0.59, 0.58]])
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


# supply ripple

RIPPLE_FREQUENCY = np.logspace(4, 8, 161)


def band_pass(frequency, gain, centre):
    x = frequency / centre
    return gain * x / np.sqrt((1 - x ** 2) ** 2 + x ** 2)


def test_ripple_charge_known_answer():
    # 2 of ripple gain and 50 mV per MIP: 1 mV is 0.04 MIP, 960 e
    ratio = np.full_like(RIPPLE_FREQUENCY, 2.0)
    frequency, charge = measure.ripple_charge(RIPPLE_FREQUENCY, ratio, 0.05, 24000)
    assert charge == pytest.approx(960, rel=1e-9)
    assert frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(1e8)


def test_ripple_charge_keeps_only_the_band():
    frequency = np.logspace(3, 9, 241)
    kept, charge = measure.ripple_charge(frequency, np.ones_like(frequency), 0.05, 24000)
    assert kept[0] == pytest.approx(1e4) and kept[-1] == pytest.approx(1e8)
    assert len(kept) == 161


def test_ripple_charge_short_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.ripple_charge(np.logspace(4, 7, 121), np.ones(121), 0.05, 24000)
    with pytest.raises(measure.MeasureError):
        measure.ripple_charge(np.logspace(5, 8, 121), np.ones(121), 0.05, 24000)


def test_ripple_charge_bad_inputs_fail():
    ratio = np.ones_like(RIPPLE_FREQUENCY)
    with pytest.raises(measure.MeasureError):
        measure.ripple_charge(RIPPLE_FREQUENCY, ratio, -0.05, 24000)
    with pytest.raises(measure.MeasureError):
        measure.ripple_charge(RIPPLE_FREQUENCY, -ratio, 0.05, 24000)
    with pytest.raises(measure.MeasureError):
        measure.ripple_charge(RIPPLE_FREQUENCY, ratio[:-1], 0.05, 24000)


def test_at_frequency_log_interpolation():
    frequency = np.array([1e6, 1e8])
    assert measure.at_frequency(frequency, np.array([1.0, 3.0]), 1e7) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.at_frequency(frequency, np.array([1.0, 3.0]), 2e8)


def write_supply(folder, ratio, peak=0.05):
    t = np.arange(0, 150e-9, 0.05e-9)
    write(folder / "supply_pulse.dat", ["time", "v(smp)"], [t, 0.62 - crrc(t, 20e-9, 9e-9, peak)])
    fold = np.full_like(RIPPLE_FREQUENCY, 0.8)
    pre = 2e6 / RIPPLE_FREQUENCY
    write(folder / "supply_ac.dat", ["frequency", "smp", "fold", "pre"], [RIPPLE_FREQUENCY, ratio, fold, pre])


@pytest.mark.parametrize("centre", [1e6, 3e7])
def test_supply_bench_finds_the_worst(tmp_path, centre):
    # a band-pass of gain 5 beside a lower one, in either order: 5 mV a mV at 50 mV per MIP is 2400 e
    other = 4e7 / centre * 1e6
    write_supply(tmp_path, np.maximum(band_pass(RIPPLE_FREQUENCY, 5, centre), band_pass(RIPPLE_FREQUENCY, 2, other)))
    figures = measure.bench_supply(tmp_path)
    assert figures["worst_hz"] == pytest.approx(centre, rel=0.03)
    assert figures["worst_e_per_mv"] == pytest.approx(2400, rel=0.01)
    assert figures["peak_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["fold_40mhz"] == pytest.approx(0.8)
    assert figures["pre_40mhz"] == pytest.approx(0.05, rel=2e-3)


def test_supply_bench_scales_with_the_peak(tmp_path):
    ratio = np.full_like(RIPPLE_FREQUENCY, 0.5)
    write_supply(tmp_path, ratio, peak=0.05)
    small = measure.bench_supply(tmp_path)
    write_supply(tmp_path, ratio, peak=0.10)
    large = measure.bench_supply(tmp_path)
    assert small["e_per_mv_40mhz"] == pytest.approx(240, rel=1e-3)
    assert large["e_per_mv_40mhz"] == pytest.approx(120, rel=1e-3)


def test_supply_bench_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_supply(tmp_path)
    write_supply(tmp_path, np.ones_like(RIPPLE_FREQUENCY))
    text = (tmp_path / "supply_ac.dat").read_text().splitlines()
    text[20] = text[20].replace("e", "x", 1)
    (tmp_path / "supply_ac.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_supply(tmp_path)
    (tmp_path / "supply_ac.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_supply(tmp_path)


# injector after power-up

def write_powerup(folder, name, peak, node=1.8, t_fire=None, delay=16e-9, ready=True):
    t_entry = measure.POWERUP_CASES[name][0]
    t_fire = t_entry + measure.POWERUP_FIRE_DELAY if t_fire is None else t_fire
    t = np.concatenate([np.linspace(0, t_entry - 100e-9, 50), np.arange(t_entry - 100e-9, t_fire + 150e-9, 0.1e-9)[1:]])
    v = 0.65 - crrc(t, t_fire, delay, peak)
    supply = np.full_like(t, 1.8)
    released = np.where(t > t_entry / 2, 1.8, 0.0) if ready else np.zeros_like(t)
    level = np.full_like(t, node)
    write(folder / f"inj_powerup_{name}.dat", ["time", "v(smp)", "v(por_n)", "v(vdd)"] + measure.POWERUP_NODES,
          [t, v, released, supply] + [level] * 7)


def write_powerup_cases(folder, peaks):
    for name in measure.POWERUP_CASES:
        write_powerup(folder, name, peaks.get(name, 0.5))


def test_powerup_known_answer(tmp_path):
    write_powerup_cases(tmp_path, {"ramp_1ms": 0.45, "op_high": 0.6, "step": 0.57})
    write_powerup(tmp_path, "ramp_10ms", 0.5, node=0.56)
    figures = measure.bench_inj_powerup(tmp_path)
    assert figures["diff_ramp_1ms_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["diff_step_pct"] == pytest.approx(5, rel=1e-3)
    assert figures["diff_ramp_1us_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["peak_diff_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["peak_op_mv"] == pytest.approx(500, rel=1e-3)
    assert figures["peak_op_high_mv"] == pytest.approx(600, rel=1e-3)
    assert figures["node_ramp_10ms_v"] == pytest.approx(0.56)
    assert figures["node_op_v"] == pytest.approx(1.8)


def test_powerup_step_is_held_against_its_own_reference(tmp_path):
    # the step is right against op_high and 20% off op, so a mix-up shows
    write_powerup_cases(tmp_path, {"op_high": 0.6, "step": 0.6})
    assert measure.bench_inj_powerup(tmp_path)["diff_step_pct"] == pytest.approx(0, abs=1e-3)


def test_powerup_difference_is_a_magnitude_and_the_worst_wins(tmp_path):
    write_powerup_cases(tmp_path, {"dip": 0.55, "ramp_200us": 0.48})
    figures = measure.bench_inj_powerup(tmp_path)
    assert figures["diff_dip_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["diff_ramp_200us_pct"] == pytest.approx(4, rel=1e-3)
    assert figures["peak_diff_pct"] == pytest.approx(10, rel=1e-3)
    write_powerup_cases(tmp_path, {"dip": 0.48, "ramp_200us": 0.55})
    figures = measure.bench_inj_powerup(tmp_path)
    assert figures["diff_dip_pct"] == pytest.approx(4, rel=1e-3)
    assert figures["peak_diff_pct"] == pytest.approx(10, rel=1e-3)


def test_powerup_node_is_the_lowest(tmp_path):
    write_powerup_cases(tmp_path, {})
    path = tmp_path / "inj_powerup_ramp_1us.dat"
    lines = path.read_text().splitlines()
    rows = [lines[0]] + [" ".join(line.split()[:-1] + ["6.0e-01"]) for line in lines[1:]]
    path.write_text("\n".join(rows) + "\n")
    assert measure.bench_inj_powerup(tmp_path)["node_ramp_1us_v"] == pytest.approx(0.6)


def test_powerup_fire_before_the_release_fails(tmp_path):
    write_powerup_cases(tmp_path, {})
    write_powerup(tmp_path, "dip", 0.5, ready=False)
    with pytest.raises(measure.MeasureError, match="reset"):
        measure.bench_inj_powerup(tmp_path)


def test_powerup_pulse_before_its_fire_fails(tmp_path):
    write_powerup_cases(tmp_path, {})
    t_entry = measure.POWERUP_CASES["ramp_1ms"][0]
    write_powerup(tmp_path, "ramp_1ms", 0.5, t_fire=t_entry + measure.POWERUP_FIRE_DELAY - 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.bench_inj_powerup(tmp_path)


def test_powerup_wrong_polarity_fails(tmp_path):
    write_powerup_cases(tmp_path, {"ramp_1us": -0.5})
    with pytest.raises(measure.MeasureError):
        measure.bench_inj_powerup(tmp_path)


def test_powerup_missing_or_garbled_fails(tmp_path):
    write_powerup_cases(tmp_path, {})
    (tmp_path / "inj_powerup_step.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_inj_powerup(tmp_path)
    (tmp_path / "inj_powerup_step.dat").write_text("time v(smp)\n0 x\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_inj_powerup(tmp_path)


def test_powerup_record_cut_before_the_fire_fails(tmp_path):
    write_powerup_cases(tmp_path, {})
    path = tmp_path / "inj_powerup_ramp_10ms.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_inj_powerup(tmp_path)
