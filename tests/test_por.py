import numpy as np
import pytest

from pintail import measure

SUPPLY = 1.8


def write(path, names, columns):
    rows = ["  ".join(names)] + ["  ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def ramp_record(trip_rise=1.30, trip_fall=1.22, delay=50e-6, ready=60e-6):
    t = np.arange(0, 3.7e-3, 0.5e-6)
    vdd = np.interp(t, [0, 1.5e-3, 2.2e-3, 3.7e-3], [0, SUPPLY, SUPPLY, 0])
    t_rise = np.interp(trip_rise, vdd[t < 1.5e-3], t[t < 1.5e-3])
    down = t > 2.2e-3
    t_fall = np.interp(-trip_fall, -vdd[down], t[down])
    ok = np.where((t >= t_rise) & (t < t_fall), vdd, 0.0)
    loop = np.where((t >= t_rise + delay) & (t < t_fall), 0.0, vdd)
    ready_n = np.where((t >= t_rise + delay + ready) & (t < t_fall), vdd, 0.0)
    return t, [vdd, ok, loop, ready_n]


def step_record(delay=55e-6, ready=65e-6, fall=150e-9, current=0.25e-6, restart=True, asserted=True):
    t = np.arange(0, 600e-6, 10e-9)
    vdd = np.interp(t, [0, 1e-6, 400e-6, 401e-6, 410e-6, 411e-6], [0, SUPPLY, SUPPLY, 1.0, 1.0, SUPPLY])
    release = measure.POR_BIAS_STEP + delay
    again = 411e-6 + (delay if restart else 2e-6)
    dip = (t >= 400.5e-6) & (t < 411e-6)
    span = fall / 0.8
    level = np.clip(1 - (t - release) / span, 0, 1)
    ready_n = (t >= release + ready)
    if asserted:
        level = np.where(dip, 1.0, level)
        level = np.where(t >= 411e-6, np.clip(1 - (t - again) / span, 0, 1), level)
        ready_n = np.where(t >= 400.5e-6, t >= again + ready, ready_n)
    supply_current = np.where(t > 150e-6, current, 5e-6)
    return t, [vdd, vdd * level, vdd * ready_n, supply_current]


def write_bench(folder, ramp=None, step=None):
    t, columns = ramp or ramp_record()
    write(folder / "por_ramp.dat", measure.POR_RAMP_COLUMNS, [t] + columns)
    t, columns = step or step_record()
    write(folder / "por_step.dat", measure.POR_STEP_COLUMNS, [t] + columns)


def test_por_known_answer(tmp_path):
    write_bench(tmp_path)
    figures = measure.bench_por(tmp_path)
    assert figures["trip_rise_v"] == pytest.approx(1.30, abs=2e-3)
    assert figures["trip_fall_v"] == pytest.approx(1.22, abs=2e-3)
    assert figures["hysteresis_v"] == pytest.approx(0.08, abs=3e-3)
    assert figures["delay_supply_us"] == pytest.approx(50, abs=1)
    assert figures["delay_bias_us"] == pytest.approx(55, abs=1)
    assert figures["ready_delay_us"] == pytest.approx(60, abs=1)
    assert figures["release_fall_ns"] == pytest.approx(150, abs=5)
    assert figures["idle_ua"] == pytest.approx(0.25, rel=1e-3)
    assert figures["dip_restart"] == 1


def test_por_delay_is_the_one_farther_from_the_middle(tmp_path):
    write_bench(tmp_path, ramp=ramp_record(delay=30e-6), step=step_record(delay=70e-6))
    assert measure.bench_por(tmp_path)["delay_us"] == pytest.approx(30, abs=1)
    write_bench(tmp_path, ramp=ramp_record(delay=70e-6), step=step_record(delay=30e-6))
    assert measure.bench_por(tmp_path)["delay_us"] == pytest.approx(30, abs=1)


def test_por_ready_delay_is_the_one_farther_from_the_middle(tmp_path):
    write_bench(tmp_path, ramp=ramp_record(ready=40e-6), step=step_record(ready=80e-6))
    assert measure.bench_por(tmp_path)["ready_delay_us"] == pytest.approx(40, abs=1)
    write_bench(tmp_path, ramp=ramp_record(ready=80e-6), step=step_record(ready=40e-6))
    assert measure.bench_por(tmp_path)["ready_delay_us"] == pytest.approx(40, abs=1)


def test_por_doubled_fall_and_current(tmp_path):
    write_bench(tmp_path, step=step_record(fall=300e-9, current=0.5e-6))
    figures = measure.bench_por(tmp_path)
    assert figures["release_fall_ns"] == pytest.approx(300, abs=5)
    assert figures["idle_ua"] == pytest.approx(0.5, rel=1e-3)


def test_por_swapped_trips_give_negative_hysteresis(tmp_path):
    write_bench(tmp_path, ramp=ramp_record(trip_rise=1.22, trip_fall=1.30))
    assert measure.bench_por(tmp_path)["hysteresis_v"] == pytest.approx(-0.08, abs=3e-3)


def test_por_dip_without_restart(tmp_path):
    write_bench(tmp_path, step=step_record(restart=False))
    assert measure.bench_por(tmp_path)["dip_restart"] == 0
    write_bench(tmp_path, step=step_record(asserted=False))
    assert measure.bench_por(tmp_path)["dip_restart"] == 0


def test_por_no_release_fails(tmp_path):
    t, (vdd, loop, ready_n, current) = step_record()
    write_bench(tmp_path, step=(t, [vdd, vdd.copy(), ready_n, current]))
    with pytest.raises(measure.MeasureError, match="loop_rst"):
        measure.bench_por(tmp_path)


def test_por_comparator_never_trips_fails(tmp_path):
    t, (vdd, ok, loop, ready_n) = ramp_record()
    write_bench(tmp_path, ramp=(t, [vdd, 0 * ok, loop, ready_n]))
    with pytest.raises(measure.MeasureError, match="vdd_ok"):
        measure.bench_por(tmp_path)


def test_por_missing_or_garbled_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "por_step.dat").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_por(tmp_path)
    write_bench(tmp_path)
    text = (tmp_path / "por_ramp.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "por_ramp.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.bench_por(tmp_path)
    write_bench(tmp_path)
    text = (tmp_path / "por_step.dat").read_text().replace("i(vstep_cell)", "i(vother)")
    (tmp_path / "por_step.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.bench_por(tmp_path)
