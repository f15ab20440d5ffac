import math
import re
from pathlib import Path

import numpy as np
import pytest

from pintail import datasheet, measure

T = np.arange(0, 150e-9, 0.05e-9)


def crrc(amplitude, tau=9e-9, baseline=0.6):
    x = np.clip((T - measure.CHARGE_START) / tau, 0, None)
    return baseline - amplitude * x * np.exp(1 - x)


def write_pulse(folder, name, values):
    rows = [" time v(smp)"] + [f" {t:.9e} {v:.9e}" for t, v in zip(T, values)]
    (folder / name).write_text("\n".join(rows) + "\n")


def test_pulse_bench(tmp_path):
    write_pulse(tmp_path, "pulse.dat", crrc(0.05))
    figures = measure.bench_pulse(tmp_path)
    assert figures["peak_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["peaking_ns"] == pytest.approx(9, rel=1e-2)


def test_linearity_bench(tmp_path):
    for charge in measure.LINEARITY_CHARGES:
        amplitude = 0.05 * float(charge)
        if charge == "6":
            amplitude *= 1.02
        write_pulse(tmp_path, f"linearity_{charge}.dat", crrc(amplitude))
    figures = measure.bench_linearity(tmp_path)
    assert figures["peak_10mip_v"] == pytest.approx(0.5, rel=1e-3)
    assert 0.6 < figures["inl_pct"] < 1.2


def test_leakage_bench_sign(tmp_path):
    write_pulse(tmp_path, "leakage_0.dat", crrc(0.050))
    write_pulse(tmp_path, "leakage_50n.dat", crrc(0.045))
    assert measure.bench_leakage(tmp_path)["peak_drop_pct"] == pytest.approx(10, rel=1e-3)
    write_pulse(tmp_path, "leakage_0.dat", crrc(0.045))
    write_pulse(tmp_path, "leakage_50n.dat", crrc(0.050))
    assert measure.bench_leakage(tmp_path)["peak_drop_pct"] == pytest.approx(-11.11, rel=1e-3)


def write_noise_devices(path, total, entries):
    lines = [f"onoise_total = {total:.6e}"] + [f"onoise_total_{name} = {value:.6e}" for name, value in entries.items()]
    path.write_text("\n".join(lines) + "\n")


NOISE_DEVICES = {
    "r.xdut.xpreamp.xrs2.rbody": 3e-4,
    "r.xdut.xpreamp.xrs2.rbody_thermal": 3e-4,
    "r.xdut.xpreamp.xrs2.rhead": 4e-4,
    "r.xdut.xshaper.xr1_1.rbody": 1e-3,
    "m.xdut.xpreamp.xm1.msky130_fd_pr__nfet_01v8": 2e-3,
}


def test_noise_bench(tmp_path):
    for name, rms in {"5p": 1.8e-3, "10p": 2.4e-3, "20p": 3.6e-3}.items():
        write_pulse(tmp_path, f"noise_pulse_{name}.dat", crrc(0.048))
        (tmp_path / f"noise_rms_{name}.txt").write_text(f"{rms:.6E}\n")
    write_noise_devices(tmp_path / "noise_devices_10p.txt", 2.5e-3, NOISE_DEVICES)
    figures = measure.bench_noise(tmp_path)
    assert figures["enc_10pf_e"] == pytest.approx(1200, rel=1e-3)
    assert figures["enc_slope_e_per_pf"] == pytest.approx(60, rel=1e-3)
    # body and head of the preamp's resistor, 0.5 mV rms of 2.5 mV: 4% of the power
    assert figures["preamp_resistor_pct"] == pytest.approx(4, rel=1e-3)


def test_noise_share_silent_resistors(tmp_path):
    silent = {name: value for name, value in NOISE_DEVICES.items() if "xpreamp.xrs2" not in name}
    write_noise_devices(tmp_path / "devices.txt", 2.5e-3, silent)
    assert measure.noise_share(tmp_path / "devices.txt", measure.PREAMP_RESISTORS) == 0


def test_noise_share_garbled_or_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.noise_share(tmp_path / "devices.txt", measure.PREAMP_RESISTORS)
    (tmp_path / "devices.txt").write_text("onoise_total = 2.5e-3\nonoise_total_r.xdut.xpreamp.xr1.rbody = abc\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_share(tmp_path / "devices.txt", measure.PREAMP_RESISTORS)
    write_noise_devices(tmp_path / "devices.txt", 0.0, NOISE_DEVICES)
    with pytest.raises(measure.MeasureError):
        measure.noise_share(tmp_path / "devices.txt", measure.PREAMP_RESISTORS)


def test_noise_bench_garbled_rms_fails(tmp_path):
    for name in measure.NOISE_CAPACITANCES:
        write_pulse(tmp_path, f"noise_pulse_{name}.dat", crrc(0.048))
        (tmp_path / f"noise_rms_{name}.txt").write_text("nan\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(tmp_path)


def test_injection_bench(tmp_path):
    write_pulse(tmp_path, "injection_strip.dat", crrc(0.50))
    write_pulse(tmp_path, "injection_0.dat", crrc(0.0))
    for code in range(1, 8):
        write_pulse(tmp_path, f"injection_{code}.dat", crrc(0.55 * code / 7))
    figures = measure.bench_injection(tmp_path)
    assert figures["fullscale_err_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["step_inl_pct"] == pytest.approx(0, abs=1e-3)


def test_injection_bench_missing_code_fails(tmp_path):
    write_pulse(tmp_path, "injection_strip.dat", crrc(0.50))
    for code in range(0, 7):
        write_pulse(tmp_path, f"injection_{code}.dat", crrc(0.5 * code / 7))
    with pytest.raises(measure.MeasureError):
        measure.bench_injection(tmp_path)


def write_loop(path, frequency, tv, ti):
    rows = ["frequency tv_re tv_im ti_re ti_im"]
    rows += [f"{f:.9e} {a.real:.9e} {a.imag:.9e} {b.real:.9e} {b.imag:.9e}" for f, a, b in zip(frequency, tv, ti)]
    path.write_text("\n".join(rows) + "\n")


def test_stability_bench(tmp_path):
    f = np.logspace(3, 11, 2000)
    s = 2j * np.pi * f
    w, p = 2 * np.pi * 1e8, 2 * np.pi * 1e8 * math.sqrt(3)
    loop = w * math.sqrt(1 + (w / p) ** 2) / (s * (1 + s / p))
    # ideal break: the current ratio is huge, so T equals the voltage ratio
    for name in ("preamp", "shaper"):
        write_loop(tmp_path / f"stability_{name}.dat", f, loop, np.full_like(loop, 1e12))
    figures = measure.bench_stability(tmp_path)
    assert figures["pm_preamp_deg"] == pytest.approx(60, abs=0.2)
    assert figures["pm_shaper_deg"] == pytest.approx(60, abs=0.2)
    assert figures["fc_preamp_mhz"] == pytest.approx(100, rel=0.01)


def write_startup(folder, name, pre_tau, vfb_tau, vrep=0.8, vfb_final=0.2):
    t_ref = measure.STARTUP_CASES[name]
    t = np.concatenate([np.linspace(0, t_ref, 200, endpoint=False), t_ref + np.linspace(0, 300e-6, 6001)])
    after = np.clip(t - t_ref, 0, None)
    vfb = vfb_final + 0.3 * np.exp(-after / vfb_tau)
    smp = 0.6 - 0.6 * np.exp(-after / 5e-6)
    pre = 0.8 + 0.1 * np.exp(-after / pre_tau)
    rows = ["time v(smp) v(in) pre vfb vrep"]
    rows += [f"{a:.9e} {b:.9e} 0.8 {c:.9e} {d:.9e} {vrep:.9e}" for a, b, c, d in zip(t, smp, pre, vfb)]
    (folder / f"startup_{name}.dat").write_text("\n".join(rows) + "\n")


def write_startup_cases(folder, pre_tau=5e-6, vfb_tau=5e-6, **options):
    for name in measure.STARTUP_CASES:
        write_startup(folder, name, pre_tau, vfb_tau, **options)


def test_startup_bench_takes_the_slowest_signal(tmp_path):
    write_startup_cases(tmp_path)
    write_startup(tmp_path, "ramp_1ms", 20e-6, 10e-6)
    figures = measure.bench_startup(tmp_path)
    assert figures["settle_ramp_1ms_us"] == pytest.approx(20 * math.log(0.1 / 1e-3), rel=0.02)
    assert figures["settle_us"] == pytest.approx(20 * math.log(0.1 / 1e-3), rel=0.02)
    assert figures["vfb_min_v"] == pytest.approx(0.2, abs=1e-3)
    write_startup(tmp_path, "ramp_1ms", 5e-6, 20e-6)
    assert measure.bench_startup(tmp_path)["settle_us"] == pytest.approx(20 * math.log(0.3 / 1e-3), rel=0.02)


def test_startup_bench_counts_from_each_case_reference(tmp_path):
    # the same settling after a 10 ms ramp and after the late bias gives the same figure
    write_startup_cases(tmp_path)
    write_startup(tmp_path, "ramp_10ms", 10e-6, 5e-6)
    write_startup(tmp_path, "bias_late", 10e-6, 5e-6)
    figures = measure.bench_startup(tmp_path)
    assert figures["settle_ramp_10ms_us"] == pytest.approx(10 * math.log(0.1 / 1e-3), rel=0.02)
    assert figures["settle_bias_late_us"] == pytest.approx(10 * math.log(0.1 / 1e-3), rel=0.02)
    assert figures["settle_ramp_1us_us"] == pytest.approx(5 * math.log(0.6 / 1e-3), rel=0.02)


def test_startup_bench_worst_in_either_order(tmp_path):
    write_startup_cases(tmp_path)
    write_startup(tmp_path, "ramp_200us", 30e-6, 5e-6)
    write_startup(tmp_path, "bias_late", 15e-6, 5e-6)
    first = measure.bench_startup(tmp_path)["settle_us"]
    write_startup(tmp_path, "ramp_200us", 15e-6, 5e-6)
    write_startup(tmp_path, "bias_late", 30e-6, 5e-6)
    second = measure.bench_startup(tmp_path)["settle_us"]
    assert first == pytest.approx(30 * math.log(0.1 / 1e-3), rel=0.02)
    assert second == pytest.approx(first, rel=1e-3)


def test_startup_bench_lowest_vfb(tmp_path):
    write_startup_cases(tmp_path)
    write_startup(tmp_path, "ramp_200us", 5e-6, 5e-6, vfb_final=0.15)
    assert measure.bench_startup(tmp_path)["vfb_min_v"] == pytest.approx(0.15, abs=1e-3)


def test_startup_bench_replica_offset_sign(tmp_path):
    write_startup_cases(tmp_path, vrep=0.813)
    assert measure.bench_startup(tmp_path)["vrep_offset_mv"] == pytest.approx(13, abs=0.01)
    write_startup_cases(tmp_path, vrep=0.794)
    assert measure.bench_startup(tmp_path)["vrep_offset_mv"] == pytest.approx(-6, abs=0.01)


def test_startup_bench_without_replica_or_a_case_fails(tmp_path):
    write_startup_cases(tmp_path)
    path = tmp_path / "startup_ramp_1ms.dat"
    text = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in text) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(tmp_path)
    path.unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(tmp_path)


def test_startup_bench_record_ending_before_its_reference_fails(tmp_path):
    write_startup_cases(tmp_path)
    path = tmp_path / "startup_ramp_10ms.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(tmp_path)


def test_main_reports_missing_files(tmp_path, capsys):
    assert measure.main(["pulse", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    write_pulse(tmp_path, "pulse.dat", crrc(0.05))
    assert measure.main(["pulse", str(tmp_path)]) == 0
    assert "peak_mv = 50" in capsys.readouterr().out


def test_main_rejects_unknown_bench(tmp_path):
    assert measure.main(["nonesuch", str(tmp_path)]) == 2


def tran_stop(line):
    """Stop time in seconds of an ngspice tran line."""
    return datasheet.spice_number(line.split()[2])


def test_long_records_keep_every_time_step():
    """A deck that writes a transient longer than 1 us asks for 15 digits.

    wrdata prints 6 significant digits by default, so two steps closer than 10 ps at 10 us print the
    same time, and the measure then refuses the record (the time column does not rise).
    """
    decks = sorted(Path(__file__).resolve().parent.parent.glob("benches/**/*.sp"))
    assert decks
    short = []
    for deck in decks:
        text = deck.read_text()
        stops = [tran_stop(line) for line in text.splitlines() if re.match(r"\s*tran\s", line)]
        if "wrdata" in text and stops and max(stops) > 1e-6 and not re.search(r"^set numdgt=15$", text, re.M):
            short.append(deck.name)
    assert short == []
