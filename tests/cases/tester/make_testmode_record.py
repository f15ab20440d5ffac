"""Write testmode_tt.rec, a tester record of the transistor channel, from the testmode_record bench."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from pintail.measure import SAMPLE_DELAY, read_table  # noqa: E402

HERE = Path(__file__).resolve().parent
RUN_FOLDER = ROOT / "build" / "record"
WAVEFORM = RUN_FOLDER / "spec" / "testmode_record" / "tt" / "testmode_record.dat"
RECORD = HERE / "testmode_tt.rec"
COLUMNS = ["time", "v(smp)", "v(out)", "flag", "enable", "clock", "bit0", "bit1", "bit2"]

# the bench's fixture
VINJ = 0.5
PERIOD = 32
TEST_CAPACITANCE = 10e-12
PEAK_WINDOW = 50e-9


def edges(t, level, rising=True):
    level = np.asarray(level, float)
    high = level > 0.5 * (level.max() + level.min())
    if not rising:
        high = ~high
    return t[1:][high[1:] & ~high[:-1]]


def simulate():
    command = ["signoff", "sim", str(HERE.relative_to(ROOT) / "record.toml"), "testmode_record",
               "--corner", "tt", "--samples", "0", "--out", str(RUN_FOLDER.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def strobe_samples(table):
    t = table["time"]
    instants = edges(t, table["clock"], rising=False) + SAMPLE_DELAY
    instants = instants[instants <= t[-1]]
    held = np.interp(instants, t, table["v(smp)"])

    # codes from the controller's outputs, checked against the strobe count
    strobes = edges(t, table["flag"])
    enable = edges(t, table["enable"])
    if len(enable) != 1 or len(strobes) < 16:
        raise SystemExit(f"{len(enable)} rises of inj_en and {len(strobes)} strobes; one and 16 or more expected")
    strobes = strobes[strobes > enable[0]]
    bits = [np.interp(strobes + SAMPLE_DELAY, t, table[f"bit{bit}"]) > 0.5 for bit in range(3)]
    codes = bits[0] * 1 + bits[1] * 2 + bits[2] * 4
    if np.any(codes != np.arange(len(strobes)) % 8):
        raise SystemExit(f"controller codes {codes.tolist()} are not 0 to 7 repeating")

    # first sample after each strobe, over whole passes
    first = np.searchsorted(instants, strobes)
    passes = int(np.count_nonzero(first < len(instants))) // 8
    if passes < 2:
        raise SystemExit(f"{passes} full passes in the waveform, two or more needed")
    count = 8 * passes
    strobes, codes, first = strobes[:count], codes[:count], first[:count]

    # where the output peaks at code 7, against where the switch opened
    delays = instants[first] - SAMPLE_DELAY - strobes
    peaks = []
    for start in strobes[codes == 7]:
        inside = (t >= start) & (t <= start + PEAK_WINDOW)
        peaks.append(t[inside][np.argmin(table["v(out)"][inside])] - start)
    return instants[first], codes, held[first], float(np.mean(delays)), float(np.mean(peaks))


def write_record(times, codes, samples, delay, peak):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    lines = [
        "# die = tt-bench",
        f"# vinj = {VINJ}",
        f"# period = {PERIOD}",
        f"# test_capacitance = {TEST_CAPACITANCE:g}",
        f"# source = testmode_record bench at tt, every cell extracted, signoff sim at commit {commit}",
        f"# phase = held {1e9 * delay:.1f} ns after the strobe edge, code 7 peaks at {1e9 * peak:.1f} ns",
        "# time code sample",
    ]
    lines += [f"{time:.5e} {code} {sample:.7f}" for time, code, sample in zip(times, codes, samples)]
    RECORD.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", type=Path, help="use this testmode_record.dat and run no simulation")
    arguments = parser.parse_args(argv)
    if arguments.waveform is None:
        simulate()
    table = read_table(arguments.waveform or WAVEFORM, COLUMNS)
    times, codes, samples, delay, peak = strobe_samples(table)
    write_record(times, codes, samples, delay, peak)
    print(f"{RECORD.relative_to(ROOT)}: {len(codes) // 8} passes, held {1e9 * delay:.1f} ns after the strobe, "
          f"code 7 peaks at {1e9 * peak:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
