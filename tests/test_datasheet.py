import numpy as np
import pytest

from pintail import datasheet, measure

T = np.arange(0, 150e-9, 0.05e-9)


def crrc(amplitude, tau=9e-9, baseline=0.6):
    x = np.clip((T - measure.CHARGE_START) / tau, 0, None)
    return baseline - amplitude * x * np.exp(1 - x)


def write_table(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def test_spice_number():
    assert datasheet.spice_number("-0.7n") == pytest.approx(-0.7e-9)
    assert datasheet.spice_number("2u") == pytest.approx(2e-6)
    assert datasheet.spice_number("0") == 0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("abc")


def test_leakage_limit_both_signs():
    currents = [-2e-9, -1e-9, 0, 100e-9, 200e-9]
    drops = [100, 30, 0, 4, 16]
    hit = datasheet.leakage_limit(currents, drops, 1)
    assert hit[0] == pytest.approx(150e-9)
    assert hit[1:] == (100e-9, 200e-9)
    reverse = datasheet.leakage_limit(currents, drops, -1)
    assert reverse[0] == pytest.approx(-1e-9 / 3)
    assert reverse[1:] == (0, -1e-9)


def test_leakage_limit_not_reached_or_no_zero():
    assert datasheet.leakage_limit([0, 50e-9], [0, 3], 1) is None
    with pytest.raises(datasheet.DatasheetError):
        datasheet.leakage_limit([10e-9, 50e-9], [1, 3], 1)


def write_sweep(folder, peak_of):
    for text in datasheet.LEAKAGE_CURRENTS:
        current = datasheet.spice_number(text)
        amplitude = peak_of(current)
        smp = crrc(amplitude) if amplitude else np.full_like(T, 0.65)
        write_table(folder / f"leakage_sweep_{text}.dat",
                    {"time": T, "v(smp)": smp, "v(in)": np.full_like(T, 0.64), "pre": np.full_like(T, 0.7)})


def test_leakage_sweep_dead_channel(tmp_path):
    write_sweep(tmp_path, lambda current: 0 if current < -1.5e-9 else 0.05 * (1 - 0.16e6 * abs(current)))
    points = {current: (drop, dead) for current, drop, dead, _ in datasheet.leakage_sweep(tmp_path)}
    assert points[0] == (pytest.approx(0, abs=1e-9), False)
    assert points[-2e-9] == (100, True)
    assert points[500e-9][0] == pytest.approx(8, rel=1e-3)
    figures = datasheet.leakage_figures(tmp_path)
    assert figures["drop_hit_50na_pct"] == pytest.approx(0.8, rel=1e-3)
    assert figures["drop_reverse_50na_pct"] == 100
    assert figures["hit_limit_na"] == pytest.approx(625, rel=1e-3)
    assert -2 < figures["reverse_limit_na"] < -1


def test_leakage_sweep_missing_point_fails(tmp_path):
    write_sweep(tmp_path, lambda current: 0.05)
    (tmp_path / "leakage_sweep_-0.3n.dat").unlink()
    with pytest.raises(datasheet.DatasheetError, match="-0.3n.dat: missing"):
        datasheet.leakage_sweep(tmp_path)


def write_power(folder, **currents):
    t = np.linspace(0, 1e-6, 1001)
    columns = {"time": t, "source": np.full_like(t, 1.8), "supply": np.full_like(t, currents.pop("supply"))}
    columns.update({block: np.full_like(t, currents[block]) for block in datasheet.BLOCKS})
    write_table(folder / "power_split.dat", columns)


def test_power_split(tmp_path):
    write_power(tmp_path, supply=1e-3, preamp=700e-6, fbbias=30e-6, shaper=140e-6, buffer=120e-6, injector=0,
                por=0.5e-6)
    powers = datasheet.power_split(tmp_path)
    assert powers["total"] == pytest.approx(1.8)
    assert powers["preamp"] == pytest.approx(1.26)
    assert powers["por"] == pytest.approx(0.9e-3)
    assert powers["reference"] == pytest.approx(0.0171)


def test_power_split_not_adding_up_fails(tmp_path):
    write_power(tmp_path, supply=0.9e-3, preamp=700e-6, fbbias=30e-6, shaper=140e-6, buffer=120e-6, injector=0,
                por=0.5e-6)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_split(tmp_path)
    (tmp_path / "power_split.dat").write_text("time source\n0 1.8\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_split(tmp_path)


def test_plots_fail_without_runs(tmp_path, capsys):
    assert datasheet.main(["plots", str(tmp_path), str(tmp_path / "img"), "enc"]) == 1
    assert "no run" in capsys.readouterr().err
    assert not (tmp_path / "img" / "enc.png").exists()


def write_supply(folder, ratio):
    write_table(folder / "supply_pulse.dat", {"time": T, "v(smp)": crrc(0.05)})
    frequency = np.logspace(4, 8, 161)
    write_table(folder / "supply_ac.dat", {"frequency": frequency, "smp": ratio(frequency),
                                           "fold": np.full_like(frequency, 0.9), "pre": np.full_like(frequency, 0.02)})


def test_supply_points_known_answer(tmp_path):
    write_supply(tmp_path, lambda frequency: 0.1 * frequency / frequency[-1])
    frequency, charge = datasheet.supply_points(tmp_path)
    assert frequency[0] == pytest.approx(1e4)
    # 0.1 of 1 mV at the top against 50 mV for 24000 e
    assert charge[-1] == pytest.approx(48, rel=1e-3)
    assert charge[0] == pytest.approx(48e-4, rel=1e-3)


def test_supply_points_missing_sweep_fails(tmp_path):
    write_supply(tmp_path, lambda frequency: 0.1 + 0 * frequency)
    (tmp_path / "supply_ac.dat").unlink()
    with pytest.raises(datasheet.DatasheetError, match="supply_ac.dat: missing"):
        datasheet.supply_points(tmp_path)


def write_bias_range(folder, peaks=(0.0475, 0.0493, 0.0504), powers=(1.42e-3, 1.76e-3, 2.10e-3), noise=2.5e-3):
    for text, peak, power in zip(datasheet.BIAS_REFERENCES, peaks, powers):
        write_table(folder / f"bias_pulse_{text}.dat", {"time": T, "v(smp)": crrc(peak)})
        (folder / f"bias_power_{text}.txt").write_text(f"{power:.9e}\n")
        (folder / f"bias_noise_{text}.txt").write_text(f"{noise:.9e}\n")


def test_bias_range_known_answer(tmp_path):
    write_bias_range(tmp_path)
    figures = datasheet.bias_range(tmp_path)
    assert figures["power_8u_mw"] == pytest.approx(1.42)
    assert figures["power_12u_mw"] == pytest.approx(2.10)
    assert figures["peak_10u_mv"] == pytest.approx(49.3, rel=1e-3)
    assert figures["enc_10u_e"] == pytest.approx(2.5e-3 * 24000 / 0.0493, rel=1e-3)


def test_bias_range_keeps_each_reference_apart(tmp_path):
    # a smaller peak at 8 uA must give the larger ENC there, not at 12 uA
    write_bias_range(tmp_path, peaks=(0.025, 0.05, 0.1))
    figures = datasheet.bias_range(tmp_path)
    assert figures["enc_8u_e"] == pytest.approx(2 * figures["enc_10u_e"], rel=1e-3)
    assert figures["enc_12u_e"] == pytest.approx(figures["enc_10u_e"] / 2, rel=1e-3)


def test_bias_range_missing_or_garbled_fails(tmp_path):
    write_bias_range(tmp_path)
    (tmp_path / "bias_noise_12u.txt").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bias_range(tmp_path)
    write_bias_range(tmp_path)
    (tmp_path / "bias_power_8u.txt").write_text("1.4e-3 1.5e-3\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bias_range(tmp_path)
    write_bias_range(tmp_path, peaks=(-0.05, 0.05, 0.05))
    with pytest.raises((datasheet.DatasheetError, measure.MeasureError)):
        datasheet.bias_range(tmp_path)


# the stability sweep: an integrator with a second pole, crossing at 100 MHz, its pole set per strip

def write_stability(folder, pole_of, skip=None):
    frequency = np.logspace(3, 10, 281)
    s = 2j * np.pi * frequency
    w = 2 * np.pi * 1e8
    for text in datasheet.STABILITY_STRIPS:
        if text == skip:
            continue
        p = 2 * np.pi * pole_of(datasheet.spice_number(text))
        loop = w * np.sqrt(1 + (w / p) ** 2) / (s * (1 + s / p))
        # ideal break: the current ratio is huge, so the loop gain equals the voltage ratio
        write_table(folder / f"stability_sweep_{text}.dat",
                    {"frequency": frequency, "tv_re": loop.real, "tv_im": loop.imag,
                     "ti_re": np.full_like(frequency, 1e12), "ti_im": np.zeros_like(frequency)})


def test_stability_sweep_known_answers(tmp_path):
    # 45 degrees with no strip, 60 degrees from 1 pF on
    write_stability(tmp_path, lambda strip: 1e8 if strip < 0.5e-12 else 1e8 * np.sqrt(3))
    points = datasheet.stability_sweep(tmp_path)
    assert [strip for strip, _, _ in points] == pytest.approx([0, 0.5, 1, 2, 3, 5, 7, 10, 15, 20])
    assert points[0][1] == pytest.approx(45, abs=0.3)
    assert points[2][1] == pytest.approx(60, abs=0.3)
    assert points[0][2] == pytest.approx(1e8, rel=0.01)
    figures = datasheet.stability_figures(tmp_path)
    assert figures["pm_0pf_deg"] == pytest.approx(45, abs=0.3)
    assert figures["pm_0p5pf_deg"] == pytest.approx(60, abs=0.3)
    assert figures["fc_20pf_mhz"] == pytest.approx(100, rel=0.01)


def test_stability_sweep_missing_or_garbled_fails(tmp_path):
    write_stability(tmp_path, lambda strip: 1e8, skip="5p")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.stability_sweep(tmp_path)
    (tmp_path / "stability_sweep_5p.dat").write_text("frequency tv_re tv_im ti_re ti_im\n1e3 abc 0 1e12 0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.stability_sweep(tmp_path)
