"""Simulation netlist of a drawn cell, from Magic's capacitance-only extraction.

Magic's generators draw high-po resistors only at the kit's fixed widths, and the extraction names
them after that width (res_high_po_0p35). Each one is written in the schematic's form, res_high_po
with its own w and l. This is a normalisation and changes no figure: in the model set that signoff
simulates with, res_high_po_0p35 wraps res_high_po at w = 0.35, with the same resistance and the
same noise. It keeps one model name for a resistor in the schematic and the extracted netlist, so
the noise listing reads alike in both. With --merge, the fingers of one device (same model,
terminals, length and body) become one instance with the width summed and nf set to the finger
count; `m` is never used, because its copies would share one mismatch draw. Nothing else in the
netlist changes.
"""

import argparse
import re
import sys
from pathlib import Path

FIXED_WIDTH = re.compile(r"^sky130_fd_pr__res_high_po_(\d)p(\d+)$")
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, line_number):
    """A SPICE number with its scale suffix (1.08k, 2.5u, 3meg)."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"line {line_number}: not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_parameters(words, line_number):
    parameters = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {line_number}: expected key=value, got {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return parameters


def join_continuations(lines):
    joined = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.rstrip()))
    return joined


def resistor_back(words, number):
    """A fixed-width high-po resistor in the schematic's form (res_high_po with w and l), or None for
    any other line."""
    match = FIXED_WIDTH.match(words[4]) if len(words) > 4 else None
    if not match:
        return None
    width = float(f"{match.group(1)}.{match.group(2)}")
    parameters = parse_parameters(words[5:], number)
    if "l" not in parameters:
        raise NetlistError(f"line {number}: {words[0]} has no length")
    if "w" in parameters and abs(value(parameters["w"], number) - width) > 1e-6:
        raise NetlistError(f"line {number}: {words[0]} is {parameters['w']} wide, its model says {width}")
    rest = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in ("w", "l"))
    text = f"{words[0]} {words[1]} {words[2]} {words[3]} sky130_fd_pr__res_high_po w={width:g} l={parameters['l']}"
    return text + (f" {rest}" if rest else "")


def merge_fingers(devices):
    """Parallel fingers of one device in one instance: width and junctions summed, nf the count."""
    groups = {}
    for number, words in devices:
        drain, gate, source, body, model = words[1:6]
        parameters = parse_parameters(words[6:], number)
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"line {number}: {words[0]} has no w or l")
        if value(parameters.get("nf", "1"), number) != 1 or "m" in parameters:
            raise NetlistError(f"line {number}: {words[0]} is already multi-finger")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, body, ends, parameters["l"])
        groups.setdefault(key, []).append((number, words, parameters))
    merged = []
    for (model, gate, body, _, length), fingers in groups.items():
        number, words, first = fingers[0]
        drain, source = words[1], words[3]
        total = {name: 0.0 for name in ("w",) + JUNCTION}
        for finger_number, finger_words, parameters in fingers:
            flipped = finger_words[1] != drain
            for name in total:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
                total[target] += value(parameters.get(name, "0"), finger_number)
        text = (f"{words[0]} {drain} {gate} {source} {body} {model} "
                + " ".join(f"{name}={total[name]:.6g}" for name in JUNCTION)
                + f" w={total['w']:.6g} l={length} nf={len(fingers)}")
        merged.append((number, text))
    return merged


def convert(text, merge=False):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line: the netlist is cut off")
    out, devices, rewritten = [], [], 0
    for number, line in join_continuations(lines):
        words = line.split()
        if words and words[0][0] in "Xx":
            back = resistor_back(words, number)
            if back is not None:
                out.append((number, back))
                rewritten += 1
                continue
            if merge and len(words) > 5 and MOS.match(words[5]):
                devices.append((number, words))
                continue
        out.append((number, line))
    if merge:
        ends = next(index for index, (_, line) in enumerate(out) if line.lower().startswith(".ends"))
        out[ends:ends] = merge_fingers(devices)
    return "\n".join(line for _, line in out) + "\n", rewritten


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="Magic's extracted netlist")
    parser.add_argument("target", type=Path, help="netlist to write")
    parser.add_argument("--merge", action="store_true", help="merge the fingers of each device")
    args = parser.parse_args(argv)
    try:
        if not args.source.is_file():
            raise NetlistError(f"{args.source}: missing")
        text, rewritten = convert(args.source.read_text(), merge=args.merge)
    except NetlistError as error:
        print(f"pex: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"pex: {args.target}: {rewritten} fixed-width high-po resistors written as res_high_po, the same model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
