#!/usr/bin/env python3
# Eye gain of pre-emphasis from two links in one run
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from monlvs.edges import rising_edges  # noqa: E402
from monlvs.eye import signal_eye  # noqa: E402
from monlvs.link import (DIGITAL, MIN_BITS, LinkFailure, link_columns, measure_link,  # noqa: E402
                         positive, resolve)
from monlvs.waveform import MeasurementError, read_waveform  # noqa: E402

# Column prefixes of the link at PE 0 and of the link at the recommended PE
PLAIN = "plain_"
BOOSTED = "boosted_"
SHARED = ("clk", "clk_rx", "rst_n")
OWN = [name for name in DIGITAL if name not in SHARED]
PINS = ("rxp", "rxn")


@dataclass
class LinkEye:
    name: str
    bits: int
    errors: int
    eye_width_ui: float
    closed: bool
    pin_eye_ui: float | None


@dataclass
class PairResult:
    plain: LinkEye
    boosted: LinkEye

    @property
    def eye_gain_ui(self):
        return self.boosted.eye_width_ui - self.plain.eye_width_ui


def log(message):
    print(f"link_pair: {message}", flush=True)


def measure_one(wave, prefix, name, ui, vdd):
    """Bits, errors and eye of one link.

    Where the link's RXD crossings in the window do not match the TXD
    transitions over the compared bits, a bit was lost or added, and no eye
    can be drawn through the crossings. The eye is then closed and counts as
    0 UI, and the reasons of the link measurement are logged instead of
    failing the run. Bit errors with every crossing in place (PASS low with
    errors counted, RXD between the logic levels at a sample) are figures
    here, not failures, because the eye comes from the crossings alone.
    Every other failure of the link measurement stands.
    """
    log(f"measuring the link {name} ({prefix} columns)")
    view = link_columns(wave, prefix, SHARED)
    closed = False
    try:
        result = measure_link(view, ui, vdd)
        eye = result.eye_width_ui
    except LinkFailure as failure:
        result = failure.result
        if result is None:
            raise
        if result.crossings != result.transitions:
            closed = True
            eye = 0.0
            log(f"the eye of the link {name} is closed and counts as 0 UI, because its rxd"
                f" crosses vdd/2 {result.crossings} times against {result.transitions} TXD"
                " transitions")
            for reason in failure.reasons:
                log(f"the link {name}: {reason}")
        else:
            others = [reason for reason in failure.reasons if reason not in failure.error_reasons]
            if others:
                raise LinkFailure([f"the link {name}: {reason}" for reason in others],
                                  result) from None
            eye = result.eye_width_ui
            log(f"the link {name} counted {result.errors} error(s) with every crossing in place")
            for reason in failure.error_reasons:
                log(f"the link {name}: {reason}")

    # Check the window of a closed link too
    if result.bits < MIN_BITS:
        raise MeasurementError(
            f"the link {name} compared only {result.bits} bits, at least {MIN_BITS} are needed")

    # Measure the eye at the receiver pins where the run wrote them
    pin_eye = None
    if all(f"{prefix}{pin}" in wave for pin in PINS):
        differential = wave[f"{prefix}rxp"] - wave[f"{prefix}rxn"]
        grid = rising_edges(wave.time, wave["clk"], vdd / 2)
        start, stop = result.window
        pin_eye = signal_eye(wave.time, differential, 0.0, grid, ui, start, stop).width_ui
        log(f"eye at the receiver pins of the link {name} {pin_eye:.4f} UI")
    log(f"eye at RXD of the link {name} {eye:.4f} UI")
    return LinkEye(name, result.bits, result.errors, eye, closed, pin_eye), result


def measure_pair(wave, ui, vdd):
    plain, _ = measure_one(wave, PLAIN, "at PE 0", ui, vdd)
    boosted, result = measure_one(wave, BOOSTED, "at the recommended PE", ui, vdd)

    # Refuse a recommended link that never crosses
    if result.crossings == 0:
        raise MeasurementError("rxd of the link at the recommended PE never crosses vdd/2"
                               " in the window")
    return PairResult(plain, boosted)


def columns():
    required = [f"{prefix}{name}" for prefix in (PLAIN, BOOSTED) for name in OWN]
    optional = [f"{prefix}{pin}" for prefix in (PLAIN, BOOSTED) for pin in PINS]
    return [*SHARED, *required], optional


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 benches/link_pair.py",
        description="Errors and bits of the link at the recommended PE, the eyes of both"
                    " links and the gain of pre-emphasis.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when it is set")
    parser.add_argument("--ui", type=positive, required=True, help="unit interval in seconds")
    parser.add_argument("--vdd", type=positive, help="supply in volts (default $SIGNOFF_VDD)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        vdd = args.vdd
        if vdd is None:
            text = os.environ.get("SIGNOFF_VDD")
            if text is None:
                raise MeasurementError("no --vdd and no $SIGNOFF_VDD")
            try:
                vdd = positive(text)
            except (ValueError, argparse.ArgumentTypeError):
                raise MeasurementError(f"$SIGNOFF_VDD '{text}' is not a positive number") from None

        path = resolve(args.file)
        log(f"reading {path}")
        required, optional = columns()
        wave = read_waveform(path, required=required, optional=optional)
        log(f"{len(wave)} rows, ui {args.ui * 1e9:.4g} ns, vdd {vdd:g} V")
        pair = measure_pair(wave, args.ui, vdd)
    except LinkFailure as failure:
        for reason in failure.reasons:
            print(f"link_pair: FAIL: {reason}", flush=True)
        return 1
    except MeasurementError as error:
        print(f"link_pair: FAIL: {error}", flush=True)
        return 1

    # Print figures
    print(f"errors = {pair.boosted.errors}")
    print(f"bits = {pair.boosted.bits}")
    print(f"eye_width_ui_pe0 = {pair.plain.eye_width_ui:.6f}")
    print(f"eye_width_ui = {pair.boosted.eye_width_ui:.6f}")
    print(f"eye_gain_ui = {pair.eye_gain_ui:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
