#!/usr/bin/env python3
"""Fold extracted MOS fingers"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
REQUIRED = ("w", "l", "ad", "as", "pd", "ps")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?\Z",
                   re.IGNORECASE)


class FoldError(Exception):
    """A netlist that cannot be folded without guessing."""


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise FoldError(f"{where}: '{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with SPICE continuations joined, each with its first line number."""
    lines = []
    for number_, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            start, previous = lines[-1]
            lines[-1] = (start, previous + " " + line[1:].strip())
        else:
            lines.append((number_, line.rstrip()))
    return lines


class Finger:
    def __init__(self, line_number, fields):
        where = f"line {line_number}"
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = fields[1:5]
        self.model = fields[5]
        self.params = {}
        for field in fields[6:]:
            if "=" not in field:
                raise FoldError(f"{where}: '{field}' is no parameter of {self.name}")
            key, value = field.split("=", 1)
            self.params[key.lower()] = value
        missing = [key for key in REQUIRED if key not in self.params]
        if missing:
            raise FoldError(f"{where}: {self.name} has no {', '.join(missing)}")
        self.values = {key: number(self.params[key], where) for key in REQUIRED}
        self.fingers = int(number(self.params.get("ng", "1"), where))
        if self.fingers < 1:
            raise FoldError(f"{where}: {self.name} has ng={self.params['ng']}")

    def key(self):
        # Fingers fold only with the same model, gate, bulk, length, finger
        # width and the same pair of channel nets in either orientation
        channel = tuple(sorted((self.drain, self.source)))
        finger_width = round(self.values["w"] / self.fingers * 1e9)
        extra = tuple(sorted((key, value) for key, value in self.params.items()
                             if key not in SUMMED + ("l", "ng")))
        return (self.model, self.gate, self.bulk, channel,
                round(self.values["l"] * 1e9), finger_width, extra)


def fold(text, passive=False):
    """Return the netlist with every set of parallel fingers as one device."""
    output = []
    groups = {}
    for line_number, line in logical_lines(text):
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5] in MOS_MODELS:
            finger = Finger(line_number, fields)
            key = finger.key()
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append(finger)
        else:
            output.append(line)
    if not groups and not passive:
        raise FoldError("no MOS device in the netlist")

    lines = []
    for item in output:
        if isinstance(item, str):
            lines.append(item)
        else:
            lines.append(device_line(groups[item]))
    return "\n".join(lines) + "\n", sum(len(group) for group in groups.values()), len(groups)


def device_line(fingers):
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    count = 0
    for finger in fingers:
        # Take each finger's areas on the first finger's drain side
        swapped = finger.drain != first.drain
        totals["w"] += finger.values["w"]
        totals["ad"] += finger.values["as" if swapped else "ad"]
        totals["as"] += finger.values["ad" if swapped else "as"]
        totals["pd"] += finger.values["ps" if swapped else "pd"]
        totals["ps"] += finger.values["pd" if swapped else "ps"]
        count += finger.fingers
    extra = [f"{key}={value}" for key, value in first.params.items()
             if key not in SUMMED + ("l", "ng")]
    return " ".join([
        first.name, first.drain, first.gate, first.source, first.bulk, first.model,
        f"w={totals['w']:.6g}", f"l={first.values['l']:.6g}", f"ng={count}",
        f"ad={totals['ad']:.6g}", f"as={totals['as']:.6g}",
        f"pd={totals['pd']:.6g}", f"ps={totals['ps']:.6g}", *extra])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="fold_fingers.py",
        description="Fold each set of parallel MOS fingers of an extracted netlist into one device.")
    parser.add_argument("source", type=Path, help="netlist from signoff extract")
    parser.add_argument("target", type=Path, help="folded netlist to write")
    parser.add_argument("--passive", action="store_true",
                        help="copy a netlist without MOS devices as it is, for a leaf of resistors and capacitors")
    args = parser.parse_args(argv)

    try:
        text = args.source.read_text()
        folded, fingers, devices = fold(text, args.passive)
    except (OSError, UnicodeDecodeError, FoldError) as error:
        print(f"fold: FAIL: {args.source}: {error}", file=sys.stderr)
        return 1

    # Write the folded netlist beside a note of its origin
    args.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Generated by layout/fold_fingers.py from {args.source.name}, do not edit\n"
    args.target.write_text(header + folded)
    if devices:
        print(f"fold: {args.source} -> {args.target}: {fingers} fingers into {devices} devices")
    else:
        print(f"fold: {args.source} -> {args.target}: no MOS, copied")
    return 0


if __name__ == "__main__":
    sys.exit(main())
