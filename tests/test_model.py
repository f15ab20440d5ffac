import json
import math

import numpy as np
import pytest

from pintail import model, model_bench

# a plausible set, close to the tt fit, so every equation can be run without a simulator
BASE = {
    "inverse_gain_f": 440e-15, "open_loop_gain": 800.0,
    "rise_s": 0.7e-9, "rise_s_per_f": 100.0, "settle_zero_s": 17e-9, "settle_pole_s": 20e-9,
    "mf_current_a": 1e-9, "mf_forward_v": 0.047, "mf_reverse_v": 0.1,
    "shaper_gain": 16.0, "shaper_cr_s": 16e-9, "shaper_rc_s": 6e-9, "shaper_amp_s": 0.6e-9, "shaper_compression_per_v": 0.08,
    "shaper_compression_per_v2": 0.0,
    "buffer_gain": 0.8, "buffer_offset_v": -0.28,
    "buffer_transfer_v": [[-0.9, -0.6], [-0.7, -0.555], [-0.6, -0.48], [0.0, 0.0], [0.1, 0.08]],
    "buffer_pole_s": 1.8e-9, "buffer_settle_s": 90e-9, "buffer_settle_share": 0.08,
    "noise_white_v2_hz": 2.6e-18, "noise_flicker_v2": 2e-11, "noise_input_f": 1.2e-12, "noise_parallel_a2_hz": 1.4e-25,
    "shaper_noise_v2_hz": [[100.0, 1e-12], [1e6, 3e-14], [1e8, 1e-14], [1e10, 1e-18]],
}
STEP = 0.05e-9


def ideal(**changes):
    """A channel with ideal parts: instant preamp, equal CR and RC, no Mf decay, linear stages."""
    params = dict(BASE, open_loop_gain=1e30, rise_s=1e-13, rise_s_per_f=0.0, settle_zero_s=20e-9, settle_pole_s=20e-9,
                  mf_current_a=1e-30, shaper_cr_s=10e-9, shaper_rc_s=10e-9, shaper_amp_s=1e-13,
                  shaper_compression_per_v=0.0, shaper_compression_per_v2=0.0, buffer_gain=1.0, buffer_transfer_v=[[-1.0, -1.0], [1.0, 1.0]], buffer_pole_s=1e-13,
                  buffer_settle_share=0.0, noise_flicker_v2=0.0, noise_parallel_a2_hz=0.0,
                  shaper_noise_v2_hz=[[1.0, 1e-60], [1e10, 1e-60]])
    params.update(changes)
    return params


# Equations against known answers

def test_charge_gain_follows_finite_open_loop_gain():
    assert model.charge_gain(BASE, 10e-12) == pytest.approx(1 / (440e-15 + 10e-12 / 800))
    assert model.charge_gain(BASE, 20e-12) < model.charge_gain(BASE, 5e-12)
    assert model.charge_gain(dict(BASE, open_loop_gain=1e30), 20e-12) == pytest.approx(1 / 440e-15)


def test_cr_rc_peak_and_its_time():
    # equal constants: a step of 1 V gives -A (t/tau) exp(-t/tau), so -A/e at t = tau
    params = ideal(shaper_gain=4.0)
    t = np.arange(0, 100e-9, STEP)
    out = model.filter_zpk(model.shaper_system(params), np.ones_like(t), STEP)
    assert out.min() == pytest.approx(-4.0 / math.e, rel=2e-3)
    assert t[np.argmin(out)] == pytest.approx(10e-9, abs=0.2e-9)


def test_pulse_peak_of_an_ideal_channel():
    # a hit of Q steps pre by Q/C0, which the CR-RC turns into a peak A Q / (C0 e) about tau after the charge;
    # tau is long here, so the 5 ns charge costs under 0.1%
    params = ideal(shaper_gain=4.0, shaper_cr_s=100e-9, shaper_rc_s=100e-9)
    peak, time = model.pulse_peak(params, model.MIP_CHARGE, length=400e-9)
    assert peak == pytest.approx(4.0 * model.MIP_CHARGE / 440e-15 / math.e, rel=1e-3)
    assert time == pytest.approx(100e-9 + 2.5e-9, abs=1e-9)


def test_feedback_law_and_time_constant():
    assert model.feedback_current(BASE, 0.0) == pytest.approx(0.0, abs=1e-18)
    dv = 1e-6
    slope = (model.feedback_current(BASE, dv) - model.feedback_current(BASE, -dv)) / (2 * dv)
    assert slope == pytest.approx(model.feedback_conductance(BASE), rel=1e-6)
    assert model.feedback_time(BASE, 10e-12) == pytest.approx(1 / (model.charge_gain(BASE, 10e-12) * slope), rel=1e-6)

    # the forward term opens Mf: 100 mV of step carries far more than 100 mV worth of its idle conductance
    assert model.feedback_current(BASE, 0.1) > 2 * 0.1 * model.feedback_conductance(BASE)
    assert model.feedback_current(BASE, -0.1) < 0


def test_leakage_step_carries_the_leakage():
    for current in (1e-9, 50e-9):
        v = model.leakage_step(BASE, current)
        assert v > 0
        assert model.feedback_current(BASE, v) == pytest.approx(current, rel=1e-6)
    assert model.leakage_step(BASE, 50e-9) > model.leakage_step(BASE, 1e-9)


def test_held_charge_decays_with_the_feedback_time():
    params = dict(BASE, mf_current_a=20e-9)
    t = np.arange(0, 2e-6, 1e-9)
    charge = model.held_charge(params, model.charge_current(t, 0.01 * model.MIP_CHARGE), 1e-9)
    tau = model.feedback_time(params, 10e-12)
    later = charge[np.searchsorted(t, 1.5e-6)]
    early = charge[np.searchsorted(t, 0.5e-6)]
    assert later / early == pytest.approx(math.exp(-1e-6 / tau), rel=0.01)


def test_leakage_in_the_hit_polarity_lowers_the_peak():
    clean = model.pulse_peak(BASE, model.MIP_CHARGE)[0]
    leaky = model.pulse_peak(BASE, model.MIP_CHARGE, leakage=50e-9)[0]
    assert leaky < clean


def test_no_pileup_with_feedback_open_and_linear_stages():
    params = dict(BASE, mf_current_a=1e-30, shaper_compression_per_v=0.0, shaper_compression_per_v2=0.0, buffer_transfer_v=[[-1.0, -0.8], [1.0, 0.8]])
    drop, peaks = model.pileup(params, length=20e-6)
    assert len(peaks) == 20
    assert drop < 0.05


def test_pileup_grows_with_rate():
    slow = model.pileup(BASE, rate=0.2e6, length=40e-6)[0]
    fast = model.pileup(BASE, rate=2e6, length=40e-6)[0]
    assert fast > slow


def test_nonlinearity_from_the_compression():
    flat = model.nonlinearity(ideal())[0]
    bent = model.nonlinearity(ideal(shaper_compression_per_v=0.3))[0]
    assert flat < 0.05
    assert bent > 1.0


def test_enc_of_white_series_noise_through_cr_rc():
    # ENC^2 = e^2 e_n^2 C^2 / (8 tau q^2) for a CR-RC with equal constants tau
    white = 4e-18
    params = ideal(noise_white_v2_hz=white, noise_input_f=0.0)
    expected = math.e * math.sqrt(white) * 10e-12 / math.sqrt(8 * 10e-9) / model.ELECTRON
    frequency = np.logspace(2, 11, 2001)
    assert model.enc_e(params, 10e-12, frequency) == pytest.approx(expected, rel=0.02)


def test_enc_series_share_scales_with_total_capacitance():
    params = ideal(noise_flicker_v2=2e-11, noise_input_f=2e-12)
    ratio = model.enc_e(params, 20e-12) / model.enc_e(params, 5e-12)
    assert ratio == pytest.approx(22 / 7, rel=1e-3)


def test_enc_parts_add_in_quadrature():
    parts = model.enc_parts(BASE, 10e-12)
    total = model.enc_e(BASE, 10e-12)
    assert math.sqrt(sum(value ** 2 for value in parts.values())) == pytest.approx(total, rel=1e-3)
    assert min(parts.values()) > 0


# Fits recover the parameters of synthetic records

def test_fit_feedback_recovers_the_law():
    step = np.linspace(-0.04, 0.2, 120)
    current = model.feedback_current(BASE, step)
    fitted, misfit = model.fit_feedback(current, step)
    for key in ("mf_current_a", "mf_forward_v", "mf_reverse_v"):
        assert fitted[key] == pytest.approx(BASE[key], rel=0.01)
    assert misfit < 1e-3


def test_fit_preamp_recovers_gain_and_rise():
    t = np.arange(0, 390e-9, STEP)
    record = model.response(BASE, model.charge_current(t, model.MIP_CHARGE), STEP, stages=True)["pre"]
    (inverse, rise, zero, pole), misfit = model.fit_preamp(t, record, 10e-12, BASE)
    assert inverse == pytest.approx(1 / model.charge_gain(BASE, 10e-12), rel=0.005)
    assert rise == pytest.approx(model.rise_time(BASE, 10e-12), rel=0.05)
    assert misfit < 1e-3


def test_fit_gain_line_recovers_open_loop_gain():
    capacitances = [5e-12, 10e-12, 20e-12]
    inverse = [1 / model.charge_gain(BASE, c) for c in capacitances]
    rises = [model.rise_time(BASE, c) for c in capacitances]
    fitted = model.fit_gain_line(capacitances, inverse, rises)
    assert fitted["open_loop_gain"] == pytest.approx(800, rel=1e-6)
    assert fitted["rise_s_per_f"] == pytest.approx(100, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.fit_gain_line(capacitances, inverse[::-1], rises)


def test_fit_shaper_recovers_its_constants_and_compression():
    t = np.arange(0, 390e-9, STEP)
    shape = 0.0095 * np.clip((t - 20e-9) / 5e-9, 0, 1)
    bent = dict(BASE, shaper_compression_per_v2=0.05)
    inputs = {size: size * shape for size in (1, 5, 10)}
    outputs = {size: model.shaper_compression(bent, model.filter_zpk(model.shaper_system(bent), u, STEP))
               for size, u in inputs.items()}
    fitted, misfit = model.fit_shaper(t, inputs, outputs)
    for key in ("shaper_gain", "shaper_cr_s", "shaper_rc_s"):
        assert fitted[key] == pytest.approx(BASE[key], rel=0.02)
    assert fitted["shaper_compression_per_v"] == pytest.approx(0.08, rel=0.05)
    assert fitted["shaper_compression_per_v2"] == pytest.approx(0.05, rel=0.1)
    with pytest.raises(model.ModelError, match="large drive"):
        model.fit_shaper(t, {1: inputs[1]}, {1: outputs[1]})


def test_fit_buffer_recovers_gain_knee_and_poles():
    sweep = np.linspace(-0.85, 0.1, 200)
    out = model.buffer_static(BASE, sweep)
    t = np.arange(0, 95e-9, STEP)
    drive = np.where(t > 20e-9, -0.01, 0.0)
    record = model.filter_zpk(model.buffer_system(BASE), model.buffer_static(BASE, drive), STEP)
    fitted, misfit = model.fit_buffer(sweep, out, t, drive, record)
    assert fitted["buffer_gain"] == pytest.approx(0.8, rel=1e-3)
    assert model.buffer_static(fitted, -0.7) == pytest.approx(-0.555, abs=1e-3)
    assert fitted["buffer_pole_s"] == pytest.approx(1.8e-9, rel=0.05)
    with pytest.raises(model.ModelError, match="beyond"):
        model.buffer_static(fitted, -0.95)
    with pytest.raises(model.ModelError, match="cover"):
        model.fit_buffer(sweep[sweep > -0.3], out[sweep > -0.3], t, drive, record)


def test_fit_input_noise_recovers_densities():
    frequency = np.logspace(2, 10, 161)
    spectra = {c: np.sqrt(model.input_noise(BASE, frequency, c)) for c in (5e-12, 10e-12, 20e-12)}
    fitted, misfit = model.fit_input_noise(frequency, spectra)
    for key in ("noise_white_v2_hz", "noise_flicker_v2", "noise_input_f"):
        assert fitted[key] == pytest.approx(BASE[key], rel=0.02)
    assert misfit < 1e-3


def test_shaper_noise_table_reads_back():
    frequency = np.logspace(2, 10, 161)
    density = 1e-7 * (1 + 1e6 / frequency)
    table = model.shaper_noise_table(frequency, density)
    assert len(table) == 81
    assert model.shaper_noise({"shaper_noise_v2_hz": table}, np.array([3e5]))[0] == pytest.approx((1e-7 * (1 + 1e6 / 3e5)) ** 2, rel=0.01)
    with pytest.raises(model.ModelError):
        model.shaper_noise_table(frequency[:5], density[:5])


# Garbled, truncated and missing inputs fail

def write(path, text):
    path.write_text(text)
    return path


def test_read_columns_rejects_garbled_and_truncated_tables(tmp_path):
    good = " time v(pre)\n 0 1\n 1e-9 2\n 2e-9 3\n"
    t, pre = model_bench.read_columns(write(tmp_path / "good.dat", good), ["time", "v(pre)"])
    assert list(pre) == [1, 2, 3]
    cases = {
        "short.dat": " time v(pre)\n 0 1\n 1e-9\n 2e-9 3\n",
        "word.dat": " time v(pre)\n 0 1\n 1e-9 abc\n 2e-9 3\n",
        "nan.dat": " time v(pre)\n 0 1\n 1e-9 nan\n 2e-9 3\n",
        "order.dat": " time v(pre)\n 0 1\n 2e-9 2\n 1e-9 3\n",
        "empty.dat": "",
    }
    for name, text in cases.items():
        with pytest.raises(model_bench.BenchError):
            model_bench.read_columns(write(tmp_path / name, text), ["time", "v(pre)"])
    with pytest.raises(model_bench.BenchError, match="no column"):
        model_bench.read_columns(write(tmp_path / "other.dat", good), ["time", "v(sh)"])
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.read_columns(tmp_path / "absent.dat", ["time"])


def test_record_cut_short_fails():
    t = np.arange(0, 200e-9, STEP)
    with pytest.raises(model_bench.BenchError, match="covers"):
        model_bench.uniform(t, np.zeros_like(t), STEP, 390e-9)


def test_fit_fails_on_a_folder_with_a_missing_block_run(tmp_path):
    with pytest.raises(model_bench.BenchError, match="preamp_static_low.dat: missing"):
        model_bench.fit(tmp_path)


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1


def test_stored_set_loads_and_garbled_set_fails(tmp_path):
    params = model.load_params()
    assert model.enc_e(params, 10e-12) > model.enc_e(params, 1e-12)
    with pytest.raises(model.ModelError):
        model.load_params(write(tmp_path / "bad.json", "{ not json"))
    partial = {key: value for key, value in BASE.items() if key != "shaper_gain"}
    with pytest.raises(model.ModelError, match="shaper_gain"):
        model.load_params(write(tmp_path / "partial.json", json.dumps(partial)))
