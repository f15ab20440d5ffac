"""Production test of one channel from its test-mode injection record.

Record format. A record is a text file with one line per strobe. It opens with header lines of
the form ``# key = value``, and these keys are required:

==================== ========================================================================
Key                  Meaning
==================== ========================================================================
``die``              name of the die, one word
``vinj``             injection level in volts (0.5 nominal)
``period``           strobe period in bunch clocks (16 or more)
``test_capacitance`` capacitance on the channel's input in farads (about 1e-12 on a bare wafer)
==================== ========================================================================

Other keys are kept and ignored, a ``#`` line with no ``=`` is a comment, and blank lines are
skipped. Every other line holds three fields separated by blanks: the sample time in seconds, the
injection code (0 to 7) and the sampled output in volts at the pulse's peak. The codes run 0, 1,
..., 7 and repeat, one full pass of the eight codes or more, and consecutive strobes lie ``period``
bunch clocks of 25 ns apart within half a clock. For example::

    # die = W07-D112
    # vinj = 0.5
    # period = 16
    # test_capacitance = 1e-12
    # time code sample
    6.1750e-07 0 0.63120
    1.0175e-06 1 0.58411

A record that breaks any of these rules is refused with its line number, and nothing is judged.

Limits. The gain window (a 10 MIP peak of 0.4 to 0.6 V, 10.40 to 15.60 mV/fC) and the 1500 e
ENC limit hold on a 10 pF strip. A record taken at another test capacitance is judged against
both referred to it through the model: the window is scaled by the model's peak per charge at the
test capacitance over that at 10 pF, and the ENC limit by the model's ENC likewise. With the
stored tt set, a bare wafer at 1 pF gets 10.59 to 15.88 mV/fC and 805 e.
"""

import argparse
import json
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from pintail.model import ELECTRON, MIP_CHARGE, enc_e, load_params, peak_gain

UNIT_CAPACITANCE = 10.95e-15
CODES = 8
BUNCH_CLOCK = 25e-9
MIN_PERIOD = 16

# limits on a 10 pF strip: a 10 MIP peak of 0.4 to 0.6 V as mV/fC, and ENC
REFERENCE_CAPACITANCE = 10e-12
GAIN_WINDOW = (0.4 / (10 * MIP_CHARGE) * 1e-12, 0.6 / (10 * MIP_CHARGE) * 1e-12)
ENC_LIMIT = 1500
STEP_NONLINEARITY_LIMIT = 2.0

# A code whose step is less than half the mean step has lost most of its charge; a step of zero
# or less is reported as not rising instead.
MISSING_STEP_SHARE = 0.5

REQUIRED_KEYS = ("die", "vinj", "period", "test_capacitance")


class RecordError(Exception):
    pass


class Record:
    def __init__(self, path, header, times, codes, samples):
        self.path = path
        self.header = header
        self.times = times
        self.codes = codes
        self.samples = samples

    @property
    def die(self):
        return self.header["die"]

    @property
    def vinj(self):
        return float(self.header["vinj"])

    @property
    def period(self):
        return int(self.header["period"])

    @property
    def test_capacitance(self):
        return float(self.header["test_capacitance"])

    @property
    def passes(self):
        return len(self.codes) // CODES


def _number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {what} is not finite: {text!r}")
    return value


def _check_header(name, header, places):
    for key in REQUIRED_KEYS:
        if key not in header:
            raise RecordError(f"{name}: header key {key!r} missing")
    die = header["die"]
    if not die or len(die.split()) != 1:
        raise RecordError(f"{name}:{places['die']}: die name must be one word: {die!r}")
    for key in ("vinj", "period", "test_capacitance"):
        value = _number(header[key], f"{name}:{places[key]}", key)
        if value <= 0:
            raise RecordError(f"{name}:{places[key]}: {key} must be positive: {header[key]!r}")
    period = float(header["period"])
    if period != int(period) or period < MIN_PERIOD:
        raise RecordError(f"{name}:{places['period']}: period must be a whole number of clocks, "
                          f"{MIN_PERIOD} or more: {header['period']!r}")


def parse_record(text, name="record"):
    """Read a record from its text. Raises RecordError, with the line number, on any fault."""
    header, places = {}, {}
    times, codes, samples, numbers = [], [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        where = f"{name}:{number}"

        # header and comments
        if stripped.startswith("#"):
            if "=" not in stripped:
                continue
            if times:
                raise RecordError(f"{where}: header line after the first data line")
            key, value = (part.strip() for part in stripped[1:].split("=", 1))
            if not key:
                raise RecordError(f"{where}: header line with no key")
            if key in header:
                raise RecordError(f"{where}: header key {key!r} given twice")
            header[key], places[key] = value, number
            continue

        # data line
        fields = stripped.split()
        if len(fields) != 3:
            raise RecordError(f"{where}: {len(fields)} fields, 3 expected (time code sample)")
        time = _number(fields[0], where, "time")
        code_value = _number(fields[1], where, "code")
        if code_value != int(code_value) or not 0 <= code_value < CODES:
            raise RecordError(f"{where}: code {fields[1]!r} is not one of 0 to {CODES - 1}")
        sample = _number(fields[2], where, "sample")
        code = int(code_value)

        if times and time <= times[-1]:
            raise RecordError(f"{where}: time {fields[0]} does not rise after the line before")
        expected = len(codes) % CODES
        if code != expected:
            raise RecordError(f"{where}: strobes out of order, code {code} where {expected} is due")
        times.append(time)
        codes.append(code)
        samples.append(sample)
        numbers.append(number)

    _check_header(name, header, places)
    if not codes:
        raise RecordError(f"{name}: no data lines")
    if len(codes) % CODES:
        raise RecordError(f"{name}:{numbers[-1]}: truncated, the last pass stops at code {codes[-1]}")

    # strobe spacing
    spacing = int(float(header["period"])) * BUNCH_CLOCK
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        if abs(step - spacing) > 0.5 * BUNCH_CLOCK:
            raise RecordError(f"{name}:{numbers[index]}: strobe {step * 1e9:.1f} ns after the one before, "
                              f"{spacing * 1e9:.0f} ns expected")

    return Record(name, header, np.array(times), np.array(codes), np.array(samples))


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    return parse_record(text, str(path))


def read_factor_table(path):
    """Injected-charge factors by die: lines of ``DIE FACTOR``, with ``#`` comments."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    factors = {}
    for number, line in enumerate(lines, start=1):
        stripped = line.split("#", 1)[0].strip()
        if not stripped:
            continue
        where = f"{path}:{number}"
        fields = stripped.split()
        if len(fields) != 2:
            raise RecordError(f"{where}: {len(fields)} fields, 2 expected (die factor)")
        if fields[0] in factors:
            raise RecordError(f"{where}: die {fields[0]!r} given twice")
        factor = _number(fields[1], where, "factor")
        if factor <= 0:
            raise RecordError(f"{where}: factor must be positive: {fields[1]!r}")
        factors[fields[0]] = factor
    return factors


def enc_limit(test_capacitance, params=None):
    """The 1500 e limit at 10 pF, referred to the test capacitance through the model's ENC."""
    params = load_params() if params is None else params
    return ENC_LIMIT * enc_e(params, test_capacitance) / enc_e(params, REFERENCE_CAPACITANCE)


def gain_window(test_capacitance, params=None):
    """The gain window at 10 pF in mV/fC, referred to the test capacitance through the model's
    peak per charge, which falls as the strip capacitance grows."""
    params = load_params() if params is None else params
    scale = peak_gain(params, test_capacitance) / peak_gain(params, REFERENCE_CAPACITANCE)
    return GAIN_WINDOW[0] * scale, GAIN_WINDOW[1] * scale


def judge(record, factor, params=None):
    """Gain, offset, ENC, steps and flags of one die, as a dict.

    The pulses are negative-going, so a height is the mean code-0 sample less the sample. Code k
    injects k x UNIT_CAPACITANCE x vinj x factor, where factor is the die's measured injected
    charge over its nominal charge. Gain and offset are a least-squares line through the per-code
    mean heights against that charge, and the offset is that line's output level at zero charge.
    ENC is the pooled spread of the heights over the gain. The gain window and the ENC limit are
    those of a 10 pF strip, referred to the record's test capacitance through the model (``params``,
    the stored tt set by default).
    """
    if not (math.isfinite(factor) and factor > 0):
        raise ValueError(f"injected-charge factor must be positive: {factor}")
    params = load_params() if params is None else params
    codes, samples = record.codes, record.samples
    baseline = float(np.mean(samples[codes == 0]))
    heights = baseline - samples
    means = np.array([np.mean(heights[codes == code]) for code in range(CODES)])
    charges_fc = np.arange(CODES) * UNIT_CAPACITANCE * record.vinj * factor * 1e15

    # line fit
    gain_v_per_fc, intercept = np.polyfit(charges_fc, means, 1)
    fitted = intercept + gain_v_per_fc * charges_fc
    gain = 1e3 * gain_v_per_fc
    fullscale = fitted[-1]
    deviations = means - fitted
    worst = int(np.argmax(np.abs(deviations)))
    nonlinearity = 100 * abs(deviations[worst]) / abs(fullscale) if fullscale else math.inf

    # pooled spread
    if record.passes > 1:
        residuals = heights - means[codes]
        spread = math.sqrt(float(np.sum(residuals ** 2)) / (len(heights) - CODES))
        enc = spread / abs(gain_v_per_fc) * 1e-15 / ELECTRON if gain_v_per_fc else math.inf
    else:
        spread, enc = None, None
    limit = enc_limit(record.test_capacitance, params)
    low, high = gain_window(record.test_capacitance, params)

    # flags
    flags = []
    if not low <= gain <= high:
        flags.append(f"gain {gain:.2f} mV/fC outside {low:.2f} to {high:.2f} mV/fC")
    if enc is None:
        flags.append("ENC not measured: one pass, and the spread needs two or more")
    elif enc > limit:
        flags.append(f"ENC {enc:.0f} e above {limit:.0f} e, the limit at "
                     f"{record.test_capacitance * 1e12:.3g} pF")
    if nonlinearity > STEP_NONLINEARITY_LIMIT:
        flags.append(f"step nonlinearity {nonlinearity:.2f}% of full scale at code {worst}, "
                     f"above {STEP_NONLINEARITY_LIMIT:g}%")
    steps = np.diff(means)
    mean_step = (means[-1] - means[0]) / (CODES - 1)
    for code in range(1, CODES):
        step = steps[code - 1]
        if step <= 0:
            flags.append(f"code {code} not rising: {1e3 * step:.2f} mV over code {code - 1}")
        elif step < MISSING_STEP_SHARE * mean_step:
            flags.append(f"code {code} missing: step {1e3 * step:.2f} mV, under half the "
                         f"mean step of {1e3 * mean_step:.2f} mV")

    return {
        "die": record.die,
        "record": record.path,
        "passes": record.passes,
        "charge_factor": factor,
        "test_capacitance_pf": record.test_capacitance * 1e12,
        "baseline_v": baseline,
        "gain_mv_per_fc": float(gain),
        "gain_window_mv_per_fc": [float(low), float(high)],
        "offset_v": float(baseline - intercept),
        "enc_e": enc,
        "enc_limit_e": limit,
        "spread_mv": None if spread is None else 1e3 * spread,
        "steps_mv": [float(1e3 * step) for step in steps],
        "step_nonlinearity_pct": float(nonlinearity),
        "worst_code": worst,
        "flags": flags,
        "good": not flags,
    }


def format_report(result):
    enc = "not measured" if result["enc_e"] is None else f"{result['enc_e']:.0f} e"
    window = result["gain_window_mv_per_fc"]
    lines = [
        f"die {result['die']}: {'good' if result['good'] else 'FLAGGED'}",
        f"  record       {result['record']}, {result['passes']} passes",
        f"  factor       {result['charge_factor']:.4g}",
        f"  gain         {result['gain_mv_per_fc']:.3f} mV/fC (window {window[0]:.2f} to {window[1]:.2f} mV/fC "
        f"at {result['test_capacitance_pf']:.3g} pF)",
        f"  offset       {result['offset_v']:.4f} V",
        f"  ENC          {enc} (limit {result['enc_limit_e']:.0f} e at {result['test_capacitance_pf']:.3g} pF)",
        f"  nonlinearity {result['step_nonlinearity_pct']:.3f}% at code {result['worst_code']}",
        f"  steps        {' '.join(f'{step:.2f}' for step in result['steps_mv'])} mV",
    ]
    lines += [f"  flag: {flag}" for flag in result["flags"]]
    return "\n".join(lines)


def _write_atomically(path, text):
    path = Path(path)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(scratch, path)
    except BaseException:
        os.unlink(scratch)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pintail.tester",
                                     description="Judge dies from their test-mode injection records.")
    parser.add_argument("records", nargs="+", metavar="RECORD")
    factor = parser.add_mutually_exclusive_group(required=True)
    factor.add_argument("--charge-factor", type=float, metavar="F",
                        help="measured over nominal injected charge, for every record given")
    factor.add_argument("--factor-table", metavar="TABLE", help="file of DIE FACTOR lines")
    parser.add_argument("--json", action="store_true", help="report in JSON")
    parser.add_argument("--output", metavar="FILE", help="write the report here, not to stdout")
    arguments = parser.parse_args(argv)

    # every record is read before any die is judged, so a bad record leaves no report
    try:
        records = [read_record(path) for path in arguments.records]
        if arguments.factor_table:
            table = read_factor_table(arguments.factor_table)
            missing = [record.die for record in records if record.die not in table]
            if missing:
                raise RecordError(f"{arguments.factor_table}: no factor for die {', '.join(missing)}")
            factors = [table[record.die] for record in records]
        else:
            if not (math.isfinite(arguments.charge_factor) and arguments.charge_factor > 0):
                raise RecordError(f"charge factor must be positive: {arguments.charge_factor}")
            factors = [arguments.charge_factor] * len(records)
        results = [judge(record, factor) for record, factor in zip(records, factors)]
    except (RecordError, ValueError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 2

    if arguments.json:
        report = json.dumps(results, indent=2) + "\n"
    else:
        report = "\n\n".join(format_report(result) for result in results) + "\n"
    if arguments.output:
        _write_atomically(arguments.output, report)
    else:
        sys.stdout.write(report)
    return 0 if all(result["good"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
