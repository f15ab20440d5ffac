"""Phase margin of the replica amplifier's loop in the feedback bias, broken at MR1's gate."""

import math
import sys
from pathlib import Path

import numpy as np

from pintail.measure import MeasureError, loop_gain_middlebrook, phase_margin, read_table
from pintail.model_bench import BenchError, environment, simulate

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "channel.spice"

SUBCIRCUIT = "fbbias"
GATE_NET = "vrep"
SOURCE_NET = "vss"

# new ports of the opened subcircuit: MR1's gate, and the net that drove it
GATE_PORT = "replica_gate"
DRIVE_PORT = GATE_NET

NETLIST = "replica_loop_netlist.spice"
DECK = "replica_loop.sp"
RECORD = "replica_loop.dat"
COLUMNS = ["frequency", "vg_re", "vg_im", "vd_re", "vd_im", "is_re", "is_im", "ii_re", "ii_im"]
LOWEST, HIGHEST = 1.0, 10e9


class LoopError(Exception):
    pass


def _statements(lines, start, stop):
    """Statements between two line indices, each a list of its physical line indices."""
    statements = []
    for index in range(start, stop):
        stripped = lines[index].strip()
        if stripped.startswith("+") and statements:
            statements[-1].append(index)
        elif stripped and not stripped.startswith("*"):
            statements.append([index])
    return statements


def _tokens(lines, statement):
    """Every token of a statement with the line and position it sits at."""
    found = []
    for index in statement:
        words = lines[index].split()
        for position, word in enumerate(words):
            if position == 0 and word == "+":
                continue
            found.append((word.lstrip("+") if position == 0 else word, index, position))
    return [item for item in found if item[0]]


def _mosfet(tokens):
    """(name, [d, g, s, b], model) of a transistor statement, or None."""
    words = [word for word, _, _ in tokens]
    if words[0][0].lower() not in "xm":
        return None
    plain = []
    for word, following in zip(words[1:], words[2:] + [""]):
        if "=" in word or following.startswith("="):
            break
        plain.append(word)
    if len(plain) != 5:
        return None
    return words[0], [node.lower() for node in plain[:4]], plain[4].lower()


def _subcircuit_span(lines, name):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name]
    if not starts:
        raise LoopError(f"no subcircuit {name} in the netlist")
    if len(starts) > 1:
        raise LoopError(f"subcircuit {name} is defined {len(starts)} times")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return start, index
        if words and words[0].lower() == ".subckt":
            break
    raise LoopError(f"subcircuit {name} has no .ends")


def _replace(lines, index, position, new, insert=False):
    """Put words at a position of one line, in place of the word there or before it, keeping a
    continuation's plus sign."""
    words = lines[index].split()
    if position < len(words) and position == 0 and words[0].startswith("+") and words[0] != "+":
        words[0:1] = ["+", words[0][1:]]
        position = 1
    words[position:position + (0 if insert else 1)] = new
    lines[index] = " ".join(words)


def open_loop(text, subcircuit=SUBCIRCUIT):
    """Move the gate of the subcircuit's one nfet with gate vrep and vss on a diffusion to a new
    port, and export vrep beside it. Returns the edited text and the device's name.

    Either diffusion counts as the source, because an extracted device keeps no drain and source
    apart. Fingers must be merged into one device, as pintail.pex does.
    """
    lines = text.splitlines()
    start, stop = _subcircuit_span(lines, subcircuit)
    header = [start]
    for index in range(start + 1, stop):
        if not lines[index].strip().startswith("+"):
            break
        header.append(index)
    port_names = []
    for word, _, _ in _tokens(lines, header)[2:]:
        if "=" in word or word.lower() == "params:":
            break
        port_names.append(word.lower())
    if DRIVE_PORT in port_names:
        raise LoopError(f"{GATE_NET} is already a port of {subcircuit}")

    # the one candidate
    candidates = []
    nets = set(port_names)
    for statement in _statements(lines, header[-1] + 1, stop):
        tokens = _tokens(lines, statement)
        nets.update(word.lower() for word, _, _ in tokens[1:] if "=" not in word)
        device = _mosfet(tokens)
        if device is None:
            continue
        name, (drain, gate, source, _), model = device
        if "nfet" in model and gate == GATE_NET and SOURCE_NET in (drain, source):
            candidates.append((name, tokens[2]))
    if len(candidates) != 1:
        named = ", ".join(name for name, _ in candidates) or "none"
        raise LoopError(f"{subcircuit}: {len(candidates)} nfets with gate {GATE_NET} and {SOURCE_NET} "
                        f"on a diffusion ({named}), exactly one expected")
    if GATE_PORT in nets:
        raise LoopError(f"{subcircuit} already has a net {GATE_PORT}")
    name, (_, index, position) = candidates[0]

    # gate to the new port, and both ports on the header
    _replace(lines, index, position, [GATE_PORT])
    last = header[-1]
    words = lines[last].split()
    params = [place for place, word in enumerate(words) if "=" in word or word.lower() == "params:"]
    _replace(lines, last, params[0] if params else len(words), [GATE_PORT, DRIVE_PORT], insert=True)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else ""), name


def channel_wiring(path=CHANNEL, subcircuit=SUBCIRCUIT):
    """The channel's instances with the opened subcircuit's two new ports on loop_gate and loop_drive."""
    lines = Path(path).read_text().splitlines()
    start, stop = _subcircuit_span(lines, "channel")
    wiring, opened = [], 0
    for statement in _statements(lines, start + 1, stop):
        words = " ".join(lines[index].strip().lstrip("+") for index in statement).split()
        plain = [word for word in words if "=" not in word]
        if words[0][0].lower() == "x" and plain[-1].lower() == subcircuit:
            words.insert(len(plain) - 1, "loop_gate loop_drive")
            opened += 1
        wiring.append(" ".join(words))
    if opened != 1:
        raise LoopError(f"{path}: {opened} instances of {subcircuit}, exactly one expected")
    return wiring


def deck_text(header, netlist, wiring):
    return "\n".join([
        "* pintail-front replica loop: MR1's gate broken by Middlebrook's double injection",
        ".param cdet=10p qmip=0 ileak=0 tq=1 en=0 b0=0 b1=0 b2=0 tfire=1 acq=0",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/supply.inc",
        f".include {ROOT}/benches/fixture.inc",
        "",
        "* channel, with the replica's drive and MR1's gate apart",
        *wiring,
        "",
        "* vrep (MR3, MR5, CR and the replica units) drives MR1's gate",
        "Vinject junction loop_drive DC 0 AC 0",
        "Vsense junction loop_gate DC 0",
        "Iinject 0 junction DC 0 AC 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(loop_gate) v(loop_drive) vinject#branch vsense#branch",
        "alter vinject acmag = 1",
        f"ac dec 40 {LOWEST:g} {HIGHEST:g}",
        "alter vinject acmag = 0",
        "alter iinject acmag = 1",
        f"ac dec 40 {LOWEST:g} {HIGHEST:g}",
        "let vg_re = real(ac1.v(loop_gate))",
        "let vg_im = imag(ac1.v(loop_gate))",
        "let vd_re = real(ac1.v(loop_drive))",
        "let vd_im = imag(ac1.v(loop_drive))",
        "let is_re = real(ac2.i(vsense))",
        "let is_im = imag(ac2.i(vsense))",
        "let ii_re = real(ac2.i(vinject))",
        "let ii_im = imag(ac2.i(vinject))",
        f"wrdata {RECORD} {' '.join(COLUMNS[1:])}",
        ".endc",
        ".end",
        "",
    ])


def loop_gain(path):
    """Frequency and loop gain from the deck's record."""
    try:
        table = read_table(path, COLUMNS)
    except MeasureError as error:
        raise LoopError(str(error)) from None
    frequency = table["frequency"]
    if frequency[0] > 1.01 * LOWEST or frequency[-1] < 0.99 * HIGHEST:
        raise LoopError(f"{Path(path).name}: covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                        f"not {LOWEST:g} to {HIGHEST:g} Hz")

    def pair(name):
        return table[f"{name}_re"] + 1j * table[f"{name}_im"]

    # ngspice gives both branch currents leaving the junction, so the returning one is negated
    gain = loop_gain_middlebrook(pair("vg"), pair("vd"), pair("is"), -pair("ii"))
    return frequency, gain


def crossovers(frequency, gain):
    """Frequencies, log-interpolated, at which the loop gain's magnitude falls through one."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(gain, complex))
    found = []
    for index in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        m0, m1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
        share = m0 / (m0 - m1)
        f0, f1 = math.log(frequency[index]), math.log(frequency[index + 1])
        found.append(math.exp(f0 + share * (f1 - f0)))
    return found


def figures(path):
    frequency, gain = loop_gain(path)
    try:
        margin = phase_margin(frequency, gain)
    except MeasureError as error:
        raise LoopError(f"{Path(path).name}: {error}") from None
    crossings = crossovers(frequency, gain)
    return {"pm_replica_deg": margin, "crossover_mhz": crossings[0] / 1e6, "crossings": len(crossings),
            "dc_gain_db": 20 * math.log10(abs(gain[0]))}


def run(place):
    folder = place["dir"]
    text, device = open_loop(place["netlist"].read_text())
    (folder / NETLIST).write_text(text)
    (folder / DECK).write_text(deck_text(place["header"], folder / NETLIST, channel_wiring()))
    (folder / RECORD).unlink(missing_ok=True)
    simulate(folder / DECK, folder / "replica_loop.log")
    return device, figures(folder / RECORD)


def main():
    try:
        device, values = run(environment())
    except (LoopError, BenchError) as error:
        print(f"replica loop: {error}", file=sys.stderr)
        return 1
    print(f"* loop broken at {device}'s gate")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
