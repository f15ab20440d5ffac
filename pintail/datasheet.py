"""Figures and plots of the datasheet, from the bench runs under build/datasheet."""

import io
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from pintail import measure
from pintail.measure import MeasureError, read_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low"]
CAPACITANCES = ["5p", "10p", "20p"]
LEAKAGE_LIMIT_PCT = 10
SUPPLY_LIMIT = 250
DEAD_SHARE = 0.02
BLOCKS = ["preamp", "fbbias", "shaper", "buffer", "injector", "por"]
IDLE_WINDOW = (500e-9, 1e-6)

# bias references of the bias_range deck, in its own spelling
BIAS_REFERENCES = ["8u", "10u", "12u"]

# the deck's sweep, in its own spelling, because the file names carry it
LEAKAGE_CURRENTS = ["-50n", "-20n", "-10n", "-5n", "-2n", "-1.5n", "-1n", "-0.7n", "-0.5n", "-0.3n", "-0.2n", "-0.1n",
                    "0", "5n", "10n", "20n", "50n", "100n", "150n", "200n", "250n", "300n", "400n", "500n", "700n",
                    "1u", "2u"]

# the stability sweep's strips, in the deck's spelling, with the rows' margins and the tester's strip
STABILITY_STRIPS = ["0p", "0.5p", "1p", "2p", "3p", "5p", "7p", "10p", "15p", "20p"]
MARGIN_OPEN = 45
MARGIN_SPEC = 60
TESTER_STRIP_PF = 1

IMAGE_INCHES = (6.4, 4.0)
IMAGE_DPI = 100
IMAGE_BYTES = 80_000
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_hot": "tab:red",
                  "ff_hot_low": "tab:orange"}
# ff_hot_low is dashed, because it lies on ss_hot in some plots
CORNER_LINES = {"tt": "-", "ss_cold": "-", "ss_hot": "-", "ff_hot": "-", "ff_hot_low": "--"}
SOURCE_NOTE = "extracted core (preamp, fbbias), schematic for the rest; make datasheet"

SUFFIXES = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3"}


class DatasheetError(Exception):
    pass


def spice_number(text):
    """A number as ngspice spells it, such as -0.7n or 2u."""
    exponent = SUFFIXES.get(text[-1:].lower())
    try:
        return float(text[:-1] + exponent if exponent else text)
    except ValueError:
        raise DatasheetError(f"not a number: {text}") from None


def run_point(runs, bench, corner, point=None):
    """The folder of one signoff sim run: runs/BENCH_CORNER/spec/BENCH/POINT."""
    folder = Path(runs) / f"{bench}_{corner}" / "spec" / bench / (point or corner)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run; make datasheet runs it")
    return folder


@contextmanager
def reading(path):
    """Name the run folder or file in any error of the measurement inside."""
    try:
        yield
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None


def pulse_file(path):
    with reading(path.parent):
        table = read_table(path, ["time", "v(smp)"])
        return table, measure.pulse(table["time"], table["v(smp)"], measure.CHARGE_START)


# leakage in both polarities


def leakage_sweep(folder):
    """Peak drop of a 1 MIP hit against leakage, and the idle offset of pre from in.

    A current whose run shows no pulse, or one under 2% of the clean peak, counts as a drop of 100%.
    """
    folder = Path(folder)
    points = []
    for text in LEAKAGE_CURRENTS:
        with reading(folder):
            table = read_table(folder / f"leakage_sweep_{text}.dat", ["time", "v(smp)", "v(in)", "pre"])
        try:
            peak = measure.pulse(table["time"], table["v(smp)"], measure.CHARGE_START)["peak"]
        except MeasureError as error:
            if "no pulse" not in str(error):
                raise DatasheetError(f"{folder}: leakage_sweep_{text}.dat: {error}") from None
            peak = None
        idle = table["time"] < measure.CHARGE_START
        offset = float(np.mean(table["pre"][idle] - table["v(in)"][idle]))
        points.append((spice_number(text), peak, offset))
    clean = [peak for current, peak, _ in points if current == 0]
    if not clean or clean[0] is None:
        raise DatasheetError(f"{folder}: no pulse without leakage")
    sweep = []
    for current, peak, offset in points:
        dead = peak is None or peak < DEAD_SHARE * clean[0]
        sweep.append((current, 100.0 if dead else 100 * (clean[0] - peak) / clean[0], dead, offset))
    return sweep


def leakage_limit(currents, drops, sign, limit=LEAKAGE_LIMIT_PCT):
    """The leakage of the given sign at which the drop first exceeds limit, interpolated between the
    two sweep points around it, with those points; None when the sweep never exceeds it."""
    pairs = sorted((abs(current), drop) for current, drop in zip(currents, drops) if current * sign > 0 or current == 0)
    if len(pairs) < 2 or pairs[0][0] != 0:
        raise DatasheetError("the sweep needs zero and one current of each sign")
    for (inner, inner_drop), (outer, outer_drop) in zip(pairs, pairs[1:]):
        if outer_drop > limit:
            share = (limit - inner_drop) / (outer_drop - inner_drop) if inner_drop < limit else 0.0
            return sign * (inner + share * (outer - inner)), sign * inner, sign * outer
    return None


def leakage_figures(folder):
    points = leakage_sweep(folder)
    currents = [point[0] for point in points]
    drops = [point[1] for point in points]
    figures = {}
    for current, drop, dead, _ in points:
        if abs(current) == 50e-9:
            name = "hit" if current > 0 else "reverse"
            figures[f"drop_{name}_50na_pct"] = drop
    for sign, name in ((1, "hit"), (-1, "reverse")):
        found = leakage_limit(currents, drops, sign)
        if found is None:
            figures[f"{name}_limit_beyond_na"] = 1e9 * max(abs(current) for current in currents) * sign
        else:
            figures[f"{name}_limit_na"] = 1e9 * found[0]
    return figures


# supply current of each block


def power_split(folder):
    """Idle power of each block in mW, and of the bench's bias reference, which the supply also feeds."""
    with reading(folder):
        table = read_table(Path(folder) / "power_split.dat", ["time", "source", "supply"] + BLOCKS)
    t = table["time"]
    idle = (t >= IDLE_WINDOW[0]) & (t <= IDLE_WINDOW[1])
    if np.count_nonzero(idle) < 10:
        raise DatasheetError("power_split.dat: the record does not cover the idle window")

    def average(values):
        return float(np.trapezoid(values[idle], t[idle]) / (t[idle][-1] - t[idle][0]))

    volts = average(table["source"])
    currents = {block: average(table[block]) for block in BLOCKS}
    supply = average(table["supply"])
    reference = supply - sum(currents.values())
    if supply <= 0 or min(currents.values()) < -1e-9 or reference < -1e-9:
        raise DatasheetError("power_split.dat: the block currents do not add up to the supply's")
    powers = {block: 1e3 * volts * current for block, current in currents.items()}
    powers["reference"] = 1e3 * volts * reference
    powers["total"] = 1e3 * volts * supply
    return powers


def power_figures(folder):
    return {f"{name}_mw": value for name, value in power_split(folder).items()}


# readings of the channel's own benches


def linearity_points(folder):
    """Charges, peaks and their deviation from the bench's straight line, in % of full scale."""
    with reading(folder):
        charges, peaks = measure.linearity_peaks(Path(folder))
    slope, offset = np.polyfit(charges, peaks, 1)
    fitted = slope * np.array(charges) + offset
    residuals = 100 * (np.array(peaks) - fitted) / np.max(np.abs(fitted))
    return np.array(charges), np.array(peaks), residuals


def injection_points(folder):
    """Peak of each code 0 to 7 and of the strip model, as the injection bench reads them."""
    with reading(folder):
        peaks, strip = measure.injection_peaks(Path(folder))
    return np.array(peaks), strip


# plots


def _figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return pyplot.subplots(rows, columns, figsize=IMAGE_INCHES, dpi=IMAGE_DPI, **options)


def save(figure, path):
    """Write a small PNG, quantised to a palette, and fail if it is too large."""
    from matplotlib import pyplot
    from PIL import Image

    figure.text(0.995, 0.005, SOURCE_NOTE, ha="right", va="bottom", fontsize=6, color="grey")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=IMAGE_DPI)
    pyplot.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > IMAGE_BYTES:
        Path(path).unlink()
        raise DatasheetError(f"{path}: {size} bytes, more than {IMAGE_BYTES}")
    return size


def plot_pulses(runs, path):
    figure, axes = _figure(1, 3, sharey=True)
    for axis, capacitance in zip(axes, CAPACITANCES):
        for corner in CORNERS:
            folder = run_point(runs, "pulse", corner, f"{corner}_cdet_{capacitance}")
            table, figures = pulse_file(folder / "pulse.dat")
            axis.plot(1e9 * (table["time"] - measure.CHARGE_START), 1e3 * (table["v(smp)"] - figures["baseline"]),
                      color=CORNER_COLOURS[corner], linestyle=CORNER_LINES[corner], linewidth=0.9,
                      label=corner)
        axis.set_title(f"{capacitance[:-1]} pF strip")
        axis.set_xlabel("time after the charge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("smp against its baseline (mV)")
    axes[0].legend(loc="lower right")
    figure.suptitle("1 MIP pulse at the sampling capacitor")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


def leakage_corners(runs):
    """tt and the corners where the hit's and the reverse polarity first leave the limit."""
    limits = {}
    for corner in CORNERS:
        figures = leakage_figures(run_point(runs, "leakage_sweep", corner))
        limits[corner] = (figures.get("hit_limit_na", float("inf")), -figures.get("reverse_limit_na", float("inf")))
    chosen = ["tt"]
    for side in (0, 1):
        worst = min(CORNERS, key=lambda corner: limits[corner][side])
        if worst not in chosen:
            chosen.append(worst)
    return chosen


def plot_leakage(runs, path):
    figure, (top, bottom) = _figure(2, 1, sharex=True, height_ratios=[2, 1])
    for corner in leakage_corners(runs):
        points = leakage_sweep(run_point(runs, "leakage_sweep", corner))
        currents = 1e9 * np.array([point[0] for point in points])
        drops = np.array([point[1] for point in points])
        dead = np.array([point[2] for point in points])
        offsets = np.array([point[3] for point in points])
        colour = CORNER_COLOURS[corner]
        top.plot(currents[~dead], drops[~dead], "o-", color=colour, markersize=3, linewidth=0.9, label=corner)
        top.plot(currents[dead], drops[dead], "x", color=colour, markersize=5)
        bottom.plot(currents, offsets, "o-", color=colour, markersize=3, linewidth=0.9)
    top.axhline(LEAKAGE_LIMIT_PCT, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("1 MIP peak drop (%)")
    top.set_title("Leakage at 10 pF (positive: drawn out of in, as a hit; x: no pulse)")
    top.legend(loc="upper center")
    top.set_ylim(-5, 105)
    bottom.set_ylabel("idle pre - in (V)")
    bottom.set_xlabel("leakage current (nA)")
    for axis in (top, bottom):
        axis.set_xscale("symlog", linthresh=0.1, linscale=0.6)
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


def plot_enc(runs, path):
    figure, axis = _figure()
    for corner in CORNERS:
        folder = run_point(runs, "noise", corner)
        with reading(folder):
            figures = measure.bench_noise(folder)
        picofarads = [float(capacitance[:-1]) for capacitance in CAPACITANCES]
        charges = [figures[f"enc_{capacitance}f_e"] for capacitance in CAPACITANCES]
        axis.plot(picofarads, charges, "o", color=CORNER_COLOURS[corner], linestyle=CORNER_LINES[corner], markersize=3,
                  linewidth=0.9, label=corner)
    axis.plot([10], [1500], "v", color="grey", markersize=7, label="limit at 10 pF")
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (electrons rms)")
    axis.set_title("ENC from .noise, injector off")
    axis.set_xticks([5, 10, 20])
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


def plot_linearity(runs, path):
    figure, (top, bottom) = _figure(2, 1, sharex=True, height_ratios=[2, 1])
    for corner in CORNERS:
        charges, peaks, residuals = linearity_points(run_point(runs, "linearity", corner))
        colour = CORNER_COLOURS[corner]
        style = {"color": colour, "linestyle": CORNER_LINES[corner], "marker": "o", "markersize": 3, "linewidth": 0.9}
        top.plot(charges, 1e3 * peaks, label=corner, **style)
        bottom.plot(charges, residuals, **style)
    top.axhspan(400, 600, xmin=0.9, color="grey", alpha=0.2)
    top.set_ylabel("peak (mV)")
    top.set_title("Peak against charge at 10 pF (grey: 10 MIP window)")
    top.legend(loc="upper left")
    for limit in (-2, 2):
        bottom.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("residual (% FS)")
    bottom.set_xlabel("charge (MIP)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


def plot_injection(runs, path):
    figure, axis = _figure()
    codes = np.arange(8)
    for corner in CORNERS:
        peaks, strip = injection_points(run_point(runs, "injection", corner))
        colour = CORNER_COLOURS[corner]
        axis.plot(codes, 1e3 * peaks, "o", color=colour, linestyle=CORNER_LINES[corner], markersize=3, linewidth=0.9,
                  label=corner)
        axis.plot([7.25], [1e3 * strip], "*", color=colour, markersize=7)
    axis.set_xlabel("injection code")
    axis.set_ylabel("peak at smp (mV)")
    axis.set_title("Injection codes (star: strip model at the code-7 charge)")
    axis.set_xticks(codes)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


def plot_testmode(runs, path):
    folder = run_point(runs, "testmode", "tt")
    with reading(folder):
        table = read_table(folder / "testmode.dat", ["time", "v(smp)", "flag", "enable", "clock"])
        figures = measure.testmode(table["time"], table["v(smp)"], table["flag"], table["enable"], table["clock"])
    if figures["strobes_ok"] < 8:
        raise DatasheetError(f"{folder}: {figures['strobes_ok']} good strobes")
    figure, axes = _figure(4, 1, sharex=True, height_ratios=[1, 1, 1, 3])
    t = 1e6 * table["time"]
    traces = [("clock", "sampling clock"), ("enable", "inj_en"), ("flag", "strobe_flag")]
    for axis, (name, label) in zip(axes, traces):
        axis.plot(t, table[name], color="black", linewidth=0.4)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_yticks([])
    sampled = measure._falling_edges(table["time"], table["clock"]) + measure.SAMPLE_DELAY
    sampled = sampled[sampled <= table["time"][-1]]
    axes[3].plot(t, table["v(smp)"], color="silver", linewidth=0.4, label="smp")
    axes[3].plot(1e6 * sampled, np.interp(sampled, table["time"], table["v(smp)"]), color="black", linewidth=0.7,
                 label="held, 5 ns after the switch opens")
    axes[3].set_ylabel("smp (V)")
    axes[3].legend(loc="lower right")
    axes[3].set_xlabel("time (us)")
    axes[0].set_title("Test mode at tt: entry, codes 0 to 7 at a period of 16 clocks, exit")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


def plot_power(runs, path):
    powers = power_split(run_point(runs, "power_split", "tt"))
    names = BLOCKS + ["reference"]
    figure, axis = _figure()
    labels = [name if name in BLOCKS else "ibias reference" for name in names]
    bars = axis.barh(labels[::-1], [powers[name] for name in names[::-1]], color="tab:grey")
    axis.bar_label(bars, fmt="%.3f", fontsize=7, padding=2)
    axis.set_xlabel("idle power at tt (mW)")
    axis.set_title(f"Supply power by block, total {powers['total']:.3f} mW")
    axis.grid(axis="x", alpha=0.3)
    axis.set_xlim(0, 1.15 * max(powers[name] for name in names))
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


def supply_points(folder):
    """Frequencies and the equivalent charge of 1 mV of supply ripple there, as the supply bench
    reads them."""
    with reading(folder):
        peak = pulse_file(folder / "supply_pulse.dat")[1]["peak"]
        table = read_table(folder / "supply_ac.dat", ["frequency", "smp"])
        return measure.ripple_charge(table["frequency"], table["smp"], peak, measure.MIP_ELECTRONS)


def plot_supply(runs, path):
    figure, axis = _figure()
    for corner in CORNERS:
        frequency, charge = supply_points(run_point(runs, "supply", corner))
        axis.plot(frequency, charge, color=CORNER_COLOURS[corner], linestyle=CORNER_LINES[corner], linewidth=0.9,
                  label=corner)
    axis.axhline(SUPPLY_LIMIT, color="grey", linestyle="--", linewidth=0.8, label="project row")
    axis.axvline(measure.RIPPLE_CLOCK, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("equivalent charge (e per mV of ripple)")
    axis.set_title("Supply ripple at smp as input charge, injector idle (dotted: 40 MHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


def summary(runs):
    """The datasheet's own figures as lines of text: leakage limits and idle levels per corner, and the
    power split."""
    lines = []
    for corner in CORNERS:
        figures = leakage_figures(run_point(runs, "leakage_sweep", corner))
        words = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
        lines.append(f"leakage_sweep {corner}: {words}")
    for corner in CORNERS:
        folder = run_point(runs, "leakage_sweep", corner)
        with reading(folder):
            sweep = read_table(folder / "leakage_sweep_0.dat", ["time", "v(in)", "pre"])
        idle = sweep["time"] < measure.CHARGE_START
        _, hit = pulse_file(run_point(runs, "pulse", corner, f"{corner}_cdet_10p") / "pulse.dat")
        full, _ = pulse_file(run_point(runs, "linearity", corner) / "linearity_10.dat")
        lines.append(f"levels {corner}: in = {np.mean(sweep['v(in)'][idle]):.4g} V, "
                     f"pre = {np.mean(sweep['pre'][idle]):.4g} V, smp idle = {hit['baseline']:.4g} V, "
                     f"smp at 10 MIP = {np.min(full['v(smp)']):.4g} V")
    for corner in CORNERS:
        points = stability_sweep(run_point(runs, "stability_sweep", corner))
        words = ", ".join(f"{strip:g} pF {margin:.1f} deg at {1e-6 * frequency:.0f} MHz"
                          for strip, margin, frequency in points)
        lines.append(f"stability_sweep {corner}: {words}")
    powers = power_split(run_point(runs, "power_split", "tt"))
    lines.append("power_split tt: " + ", ".join(f"{name} = {value:.4g} mW" for name, value in powers.items()))
    return lines


# the preamp's loop against the strip


def strip_label(text):
    """A strip of the sweep as a figure's name: 0.5p gives 0p5pf."""
    return text[:-1].replace(".", "p") + "pf"


def stability_sweep(folder):
    """Strip (pF), phase margin (degrees) and crossover (Hz) of the preamp's loop at each strip of the sweep,
    from the deck's records of the two injections, read as the stability bench reads its own."""
    folder = Path(folder)
    points = []
    with reading(folder):
        for text in STABILITY_STRIPS:
            frequency, loop = measure.loop_file(folder / f"stability_sweep_{text}.dat")
            points.append((1e12 * spice_number(text), measure.phase_margin(frequency, loop),
                           measure.crossover(frequency, loop)))
    return points


def stability_figures(folder):
    figures = {}
    for text, (_, margin, frequency) in zip(STABILITY_STRIPS, stability_sweep(folder)):
        figures[f"pm_{strip_label(text)}_deg"] = margin
        figures[f"fc_{strip_label(text)}_mhz"] = 1e-6 * frequency
    return figures


def plot_stability(runs, path):
    figure, axis = _figure()
    for corner in CORNERS:
        strips, margins, _ = zip(*stability_sweep(run_point(runs, "stability_sweep", corner)))
        axis.plot(strips, margins, color=CORNER_COLOURS[corner], linestyle=CORNER_LINES[corner], linewidth=0.9,
                  marker=".", label=corner)
    axis.axhline(MARGIN_OPEN, color="grey", linestyle="--", linewidth=0.8, label="project row, 0 and 1 pF")
    axis.axhline(MARGIN_SPEC, color="grey", linestyle=":", linewidth=0.8, label="specification, 5 to 20 pF")
    axis.axvline(TESTER_STRIP_PF, color="grey", linestyle="-.", linewidth=0.8, label="tester, 1 pF")
    axis.set_xlabel("strip capacitance (pF)")
    axis.set_ylabel("phase margin (degrees)")
    axis.set_title("Phase margin of the preamp's loop against the strip")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save(figure, path)


# the bias reference's range


def bias_range(folder):
    """Idle power (mW), 1 MIP peak (mV) and ENC at 10 pF (e) for each bias reference of the deck."""
    folder = Path(folder)
    figures = {}
    with reading(folder):
        for text in BIAS_REFERENCES:
            table = read_table(folder / f"bias_pulse_{text}.dat", ["time", "v(smp)"])
            peak = measure.pulse(table["time"], table["v(smp)"], measure.CHARGE_START)["peak"]
            power = measure.number_file(folder / f"bias_power_{text}.txt")
            noise = measure.number_file(folder / f"bias_noise_{text}.txt")
            figures[f"power_{text}_mw"] = 1e3 * power
            figures[f"peak_{text}_mv"] = 1e3 * peak
            figures[f"enc_{text}_e"] = measure.enc(noise, peak, measure.MIP_ELECTRONS)
    return figures


PLOTS = {"pulses": plot_pulses, "leakage": plot_leakage, "enc": plot_enc, "linearity": plot_linearity,
         "injection": plot_injection, "testmode": plot_testmode, "power": plot_power,
         "supply": plot_supply, "stability": plot_stability}
FIGURES = {"leakage_sweep": leakage_figures, "power_split": power_figures, "bias_range": bias_range,
           "stability_sweep": stability_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python3 -m pintail.datasheet plots RUNS IMAGES [PLOT ...]\n"
             "       python3 -m pintail.datasheet summary RUNS\n"
             f"       python3 -m pintail.datasheet figures {{{','.join(FIGURES)}}} [FOLDER]")
    try:
        if len(argv) >= 3 and argv[0] == "plots":
            runs, images = Path(argv[1]), Path(argv[2])
            chosen = argv[3:] or list(PLOTS)
            unknown = [name for name in chosen if name not in PLOTS]
            if unknown or not runs.is_dir():
                print(usage, file=sys.stderr)
                return 2
            images.mkdir(parents=True, exist_ok=True)
            for name in chosen:
                size = PLOTS[name](runs, images / f"{name}.png")
                print(f"{images / name}.png: {size} bytes")
            return 0
        if len(argv) == 2 and argv[0] == "summary":
            print("\n".join(summary(argv[1])))
            return 0
        if len(argv) in (2, 3) and argv[0] == "figures" and argv[1] in FIGURES:
            folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
            if not folder:
                print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
                return 2
            for name, value in FIGURES[argv[1]](folder).items():
                print(f"{name} = {value:.6g}")
            return 0
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
