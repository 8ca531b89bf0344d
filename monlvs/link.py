"""Link figures from a link testbench"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .edges import check_periods, crossings, rising_edges, sample
from .eye import eye_width
from .waveform import MeasurementError, read_waveform

ERR_BITS = [f"err{bit}" for bit in range(8)]
DIGITAL = ["txd", "rxd", "clk", "clk_rx", "rst_n", "pass", *ERR_BITS]

MIN_BITS = 150
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8

# A clk edge up to this fraction of a UI after a clk_rx edge still counts as
# at that edge, because two buffered copies of one clock never cross at
# exactly the same instant.
ALIGN_TOLERANCE = 0.1

# Swing allowed beyond the rails before a column is taken to belong to
# another supply (a wrong --vdd).
RAIL_MARGIN = 0.5


@dataclass
class LinkResult:
    bits: int
    errors: int
    mismatches: int
    error_count: int
    passed: bool
    eye_width_ui: float
    crossings: int
    transitions: int
    power_mw: float | None


class LinkFailure(MeasurementError):
    """A run that was measured and broke a rule of the link."""

    def __init__(self, reasons):
        super().__init__("; ".join(reasons))
        self.reasons = reasons


def between_levels(values, vdd):
    return (values > LOW_LEVEL * vdd) & (values < HIGH_LEVEL * vdd)


def log(message):
    print(f"link: {message}", flush=True)


def measure_link(wave, ui, vdd, latency=1, settle=8, power=False):
    time = wave.time
    threshold = vdd / 2
    reasons = []

    if power and "pwr" not in wave:
        raise MeasurementError("--power was given, but the file has no pwr column")

    # Check levels against the supply
    for name in DIGITAL:
        values = wave[name]
        if values.min() < -RAIL_MARGIN * vdd or values.max() > (1 + RAIL_MARGIN) * vdd:
            raise MeasurementError(
                f"{name} spans {values.min():.3g} V to {values.max():.3g} V,"
                f" outside a {vdd:g} V supply (wrong --vdd?)")

    # Find clock edges
    clk = rising_edges(time, wave["clk"], threshold)
    clk_rx = rising_edges(time, wave["clk_rx"], threshold)
    if clk.size < 2 or clk_rx.size < 2:
        raise MeasurementError("clk or clk_rx has fewer than two rising edges")
    check_periods(clk, ui, "clk")
    check_periods(clk_rx, ui, "clk_rx")
    log(f"{clk.size} clk and {clk_rx.size} clk_rx rising edges")

    # Find reset release
    releases = rising_edges(time, wave["rst_n"], threshold)
    if releases.size == 0:
        raise MeasurementError("rst_n never rises through vdd/2, the logic was never released")
    if wave["rst_n"][-1] < threshold:
        raise MeasurementError("rst_n is low at the end of the run")
    release = releases[-1]

    # Select the window
    window = clk_rx[clk_rx >= release + settle * ui]
    if window.size == 0:
        raise MeasurementError(f"no clk_rx edge {settle} UI after the reset release")
    start, stop = window[0], window[-1]
    log(f"reset released at {release * 1e9:.4g} ns, window {window.size} samples"
        f" from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns")

    # Align each sample with its launching clk edge
    at_edge = np.searchsorted(clk, window + ALIGN_TOLERANCE * ui, side="right") - 1
    launch = at_edge - latency
    if np.any(launch < 0):
        raise MeasurementError(f"no clk edge {latency} periods before the first sample")
    if window.size > 1 and not np.all(np.diff(launch) == 1):
        raise MeasurementError("clk_rx slips against clk inside the window")

    # Read TXD bits and RXD samples
    tx_levels = sample(time, wave["txd"], clk[launch] + ui / 2, "txd")
    rx_levels = sample(time, wave["rxd"], window, "rxd")
    tx_bits = tx_levels > threshold
    rx_bits = rx_levels > threshold
    bad_tx = np.nonzero(between_levels(tx_levels, vdd))[0]
    if bad_tx.size:
        raise MeasurementError(
            f"txd is between the logic levels at {bad_tx.size} bit centre(s),"
            f" first at {(clk[launch[bad_tx[0]]] + ui / 2) * 1e9:.4g} ns")
    bad_rx = np.nonzero(between_levels(rx_levels, vdd))[0]
    if bad_rx.size:
        reasons.append(
            f"rxd is between the logic levels at {bad_rx.size} sampling instant(s),"
            f" first at {window[bad_rx[0]] * 1e9:.4g} ns ({rx_levels[bad_rx[0]]:.3g} V)")
    bits = int(window.size)
    mismatches = int(np.count_nonzero(tx_bits != rx_bits))
    log(f"{bits} bits compared at a latency of {latency}, {mismatches} mismatch(es)")
    if bits < MIN_BITS:
        reasons.append(f"only {bits} bits compared, at least {MIN_BITS} are needed")

    # Read PASS and ERR_COUNT at the end
    error_count = 0
    for bit, name in enumerate(ERR_BITS):
        level = wave[name][-1]
        if between_levels(level, vdd):
            reasons.append(f"{name} is between the logic levels at the end ({level:.3g} V)")
        error_count |= int(level > threshold) << bit
    pass_level = wave["pass"][-1]
    passed = bool(pass_level > threshold)
    errors = max(error_count, mismatches)
    log(f"ERR_COUNT {error_count} at the end, PASS at {pass_level:.3g} V")
    if between_levels(pass_level, vdd):
        reasons.append(f"pass is between the logic levels at the end ({pass_level:.3g} V)")
    elif not passed:
        if errors:
            reasons.append(
                f"PASS is low at the end, with {errors} error(s)"
                f" (ERR_COUNT {error_count}, {mismatches} mismatch(es))")
        else:
            reasons.append("PASS is low at the end, although no error was counted")

    # Compare RXD crossings with TXD transitions
    rx_crossings = crossings(time, wave["rxd"], threshold)
    rx_crossings = rx_crossings[(rx_crossings >= start) & (rx_crossings <= stop)]
    transitions = int(np.count_nonzero(tx_bits[1:] != tx_bits[:-1]))
    log(f"{rx_crossings.size} rxd crossings against {transitions} TXD transitions")
    if rx_crossings.size == 0:
        reasons.append("rxd never crosses vdd/2 in the window")
    elif rx_crossings.size != transitions:
        reasons.append(
            f"rxd crosses vdd/2 {rx_crossings.size} times in the window,"
            f" but TXD changes {transitions} times over the compared bits")

    # Measure the eye
    width = float("nan")
    if rx_crossings.size:
        eye = eye_width(rx_crossings, clk, ui)
        width = eye.width_ui
        log(f"eye spread {eye.spread_ui:.4f} UI over {eye.crossings} crossings")

    # Average the supply power
    power_mw = None
    if power:
        power_mw = time_average(time, wave["pwr"], start, stop) * 1e3
        log(f"pwr averages {power_mw:.4g} mW over the window")
        if not power_mw > 0:
            reasons.append(f"pwr averages {power_mw:.4g} mW, which is not power drawn from VDD")

    if reasons:
        raise LinkFailure(reasons)
    return LinkResult(bits, errors, mismatches, error_count, passed, width,
                      int(rx_crossings.size), transitions, power_mw)


def time_average(time, values, start, stop):
    if not stop > start:
        raise MeasurementError("the window is too short for a time average")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))


def resolve(path):
    path = Path(path)
    if path.is_absolute():
        return path
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / path if base else path


def positive(text):
    value = float(text)
    if not value > 0 or not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m monlvs.link",
        description="Bits, errors, PASS, eye width and power of a link run.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when it is set")
    parser.add_argument("--ui", type=positive, required=True, help="unit interval in seconds")
    parser.add_argument("--vdd", type=positive, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--latency", type=count, default=1, help="bits from launch to sample")
    parser.add_argument("--settle", type=count, default=8, help="UI from reset release to window")
    parser.add_argument("--power", action="store_true", help="also print power_mw from pwr")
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
        optional = ["pwr"] if args.power else []
        wave = read_waveform(path, required=DIGITAL, optional=optional)
        log(f"{len(wave)} rows, ui {args.ui * 1e9:.4g} ns, vdd {vdd:g} V")
        result = measure_link(wave, args.ui, vdd, args.latency, args.settle, args.power)
    except LinkFailure as failure:
        for reason in failure.reasons:
            print(f"link: FAIL: {reason}", flush=True)
        return 1
    except MeasurementError as error:
        print(f"link: FAIL: {error}", flush=True)
        return 1

    # Print figures
    print(f"bits = {result.bits}")
    print(f"errors = {result.errors}")
    print(f"pass = {int(result.passed)}")
    print(f"eye_width_ui = {result.eye_width_ui:.6f}")
    if result.power_mw is not None:
        print(f"power_mw = {result.power_mw:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
