"""Model bench: block runs of the channel at one corner, the fit, and the model against the transistors."""

import json
import os
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from pintail import model
from pintail.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


class BenchError(Exception):
    pass


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        found[key] = Path(value)
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise BenchError(f"{found[key]}: missing")
    return found


def run_deck(name, place, params=None):
    """Write one block deck into the run folder with its includes resolved, and run ngspice on it."""
    text = (DECKS / f"{name}.sp").read_text()
    values = {"HEADER": place["header"], "NETLIST": place["netlist"], "ROOT": ROOT}
    values.update({key: value if isinstance(value, (str, Path)) else f"{value:.6g}" for key, value in (params or {}).items()})
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise BenchError(f"{name}.sp: a placeholder is left: " + text[text.index("@"):][:40])
    folder = place["dir"]
    deck = folder / f"model_{name}.sp"
    deck.write_text(text)
    simulate(deck, folder / f"model_{name}.log")
    return folder


def simulate(deck, log):
    """Run ngspice on a deck in its own folder, and fail on a non-zero exit or any error in the log."""
    folder = deck.parent
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    lines = [line for line in log.read_text(errors="replace").splitlines() if "error" in line.lower()]
    if result.returncode != 0 or lines:
        raise BenchError(f"{deck.name}: ngspice failed (exit {result.returncode}): " + " | ".join(lines[:5]))


def read_columns(path, names):
    """The named columns of an ngspice wrdata table (wr_singlescale, wr_vecnames)."""
    try:
        table = read_table(path, names)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return [table[name] for name in names]


def uniform(t, values, step, length):
    grid = np.arange(0.0, length, step)
    if t[0] > 0 or t[-1] < grid[-1]:
        raise BenchError(f"the record covers {t[0]:.3g} to {t[-1]:.3g} s, not 0 to {length:.3g} s")
    return grid, np.interp(grid, t, values)


def baseline(t, values, before=19e-9):
    idle = t < before
    if np.count_nonzero(idle) < 10:
        raise BenchError("no idle stretch before the step")
    return float(np.mean(values[idle]))


CAPACITANCES = {"5p": 5e-12, "10p": 10e-12, "20p": 20e-12}
SHAPER_DRIVES = (1, 5, 10)
STEP = 0.05e-9


def fit(folder):
    """Every parameter of the model from the block runs in ``folder``, and the fit's residuals."""
    folder = Path(folder)
    residuals = {}

    # feedback transistor: static leakage sweep
    low = read_columns(folder / "preamp_static_low.dat", ["i-sweep", "v(pre)"])
    high = read_columns(folder / "preamp_static_high.dat", ["i-sweep", "v(pre)"])
    current, pre = (np.concatenate(pair) for pair in zip(low, high))
    if np.any(np.diff(current) <= 0):
        raise BenchError("the two leakage sweeps overlap")
    idle = float(np.interp(0.0, current, pre))
    params, residuals["feedback"] = model.fit_feedback(current, pre - idle)

    # preamp: 1 MIP at three strips
    inverse, rises, zeros, poles = [], [], [], []
    for name, cdet in CAPACITANCES.items():
        t, pre = read_columns(folder / f"preamp_pulse_{name}.dat", ["time", "v(pre)"])
        level = baseline(t, pre)
        grid, record = uniform(t, pre - level, STEP, 390e-9)
        values, residuals[f"preamp_{name}"] = model.fit_preamp(grid, record, cdet, params)
        inverse.append(values[0] - cdet / 1e30)
        rises.append(values[1])
        zeros.append(values[2])
        poles.append(values[3])
    params.update(model.fit_gain_line(list(CAPACITANCES.values()), inverse, rises))
    params.update(settle_zero_s=zeros[1], settle_pole_s=poles[1])

    # shaper: the preamp's recorded step at 1, 5 and 10 MIP
    inputs, outputs = {}, {}
    for size in SHAPER_DRIVES:
        t, source, out = read_columns(folder / f"shaper_step_{size}.dat", ["time", "v(pre)", "v(sh)"])
        grid, inputs[size] = uniform(t, source - baseline(t, source), STEP, 390e-9)
        outputs[size] = uniform(t, out - baseline(t, out), STEP, 390e-9)[1]
    shaper, residuals["shaper"] = model.fit_shaper(grid, inputs, outputs)
    params.update(shaper)
    shaper_idle = baseline(t, out)

    # buffer: static sweep about the shaper's idle level, then a small step
    sweep, sampled = read_columns(folder / "buffer_static.dat", ["v-sweep", "v(smp)"])
    out_idle = float(np.interp(shaper_idle, sweep, sampled))
    t, source, out = read_columns(folder / "buffer_step.dat", ["time", "v(sh)", "v(smp)"])
    grid, drive = uniform(t, source - baseline(t, source), STEP, 95e-9)
    _, response = uniform(t, out - baseline(t, out), STEP, 95e-9)
    buffer, residuals["buffer"] = model.fit_buffer(sweep - shaper_idle, sampled - out_idle, grid, drive, response)
    params.update(buffer, buffer_offset_v=out_idle - shaper_idle)

    # noise densities
    spectra = {}
    for name, cdet in CAPACITANCES.items():
        frequency, density = read_columns(folder / f"preamp_noise_{name}.dat", ["frequency", "inoise_spectrum"])
        spectra[cdet] = density
    noise, residuals["input_noise"] = model.fit_input_noise(frequency, spectra)
    params.update(noise)
    frequency, density = read_columns(folder / "shaper_noise.dat", ["frequency", "onoise_spectrum"])
    params["shaper_noise_v2_hz"] = model.shaper_noise_table(frequency, density)
    return params, residuals, {"pre_idle_v": idle, "sh_idle_v": shaper_idle, "out_idle_v": out_idle}


def drive_source(t, step):
    """PWL source that replays the preamp's recorded step about pre_idle, times the deck's scale."""
    times = np.unique(np.concatenate([np.arange(0, 18e-9, 2e-9), np.arange(18e-9, 60e-9, 0.1e-9),
                                      np.arange(60e-9, 400e-9 + 1e-12, 2e-9)]))
    values = np.interp(times, t, step)
    points = [f"+ {time:.4g} {{pre_idle+scale*{value:.6g}}}" for time, value in zip(times, values)]
    return "Vstep step_source 0 PWL(\n" + "\n".join(points) + "\n+ ) AC 1\n"


def channel_peak(folder):
    t, sampled = read_columns(Path(folder) / "channel_pulse.dat", ["time", "v(smp)"])
    signal = baseline(t, sampled) - sampled
    return float(np.max(signal))


# largest rms misfit of a block's record, as a share of its peak, that the bench accepts
FIT_LIMITS = {"preamp_5p": 0.02, "preamp_10p": 0.02, "preamp_20p": 0.02, "shaper": 0.02, "buffer": 0.03,
              "feedback": 0.5, "input_noise": 0.5}


def measure(folder):
    """Fit the model in ``folder`` and compare it with the channel run; figures as a dict."""
    params, residuals, levels = fit(folder)
    for name, limit in FIT_LIMITS.items():
        if not residuals[name] <= limit:
            raise BenchError(f"the {name} fit misses its record by {residuals[name]:.3g} (at most {limit})")
    transistors = channel_peak(folder)
    figures = model.figures(params)
    peak = figures["peak_1mip_mv"] / 1e3
    figures.update({
        "peak_err_pct": 100 * abs(peak - transistors) / transistors,
        "channel_peak_mv": 1e3 * transistors,
        "pileup_drop_pct": model.pileup(params)[0],
        "inl_pct": model.nonlinearity(params)[0],
        "enc_5pf_e": model.enc_e(params, 5e-12),
        "enc_20pf_e": model.enc_e(params, 20e-12),
        "buffer_gain": params["buffer_gain"],
        "buffer_offset_mv": 1e3 * params["buffer_offset_v"],
    })
    params.update(levels)
    return figures, params


def main():
    try:
        place = environment()
        run_deck("preamp", place)
        t, pre = read_columns(place["dir"] / "preamp_pulse_10p.dat", ["time", "v(pre)"])
        idle = baseline(t, pre)
        drive = place["dir"] / "shaper_drive.inc"
        drive.write_text(drive_source(t, pre - idle))
        run_deck("shaper", place, {"PRE_IDLE": idle, "DRIVE": drive})
        t, _, out = read_columns(place["dir"] / "shaper_step_1.dat", ["time", "v(pre)", "v(sh)"])
        idle = baseline(t, out)
        run_deck("buffer", place, {"SH_IDLE": idle, "SWEEP_LOW": idle - 0.85, "SWEEP_HIGH": idle + 0.1})
        run_deck("channel", place)
        figures, params = measure(place["dir"])
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    (place["dir"] / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def store(run, target, corner="tt"):
    """Copy a run's fitted set to the stored one, with a line that says which run made it."""
    params = json.loads((Path(run) / "model_params.json").read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    date = datetime.now(timezone.utc).date().isoformat()
    params = {"source": f"generated by `make model-params`: model bench at {corner}, extracted core, "
                        f"commit {commit}{' with local changes' if dirty else ''}, {date}",
              "corner": corner, **params}
    Path(target).write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    if sys.argv[1:2] == ["store"]:
        store(sys.argv[2], sys.argv[3])
        sys.exit(0)
    sys.exit(main())
