"""Link figures from a link testbench"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .edges import check_periods, crossings, rising_edges, sample
from .eye import eye_width
from .waveform import MeasurementError, Waveform, read_waveform

ERR_BITS = [f"err{bit}" for bit in range(8)]
DIGITAL = ["txd", "rxd", "clk", "clk_rx", "rst_n", "pass", *ERR_BITS]
PINS = ["rxp", "rxn", "txp", "txn"]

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

# The search spans more latencies than the checker accepts, so that a best
# alignment outside the accepted range is seen and reported.
LATENCY_SEARCH = range(0, 11)
LATENCY_ACCEPTED = (1, 7)

# A run of at least this many equal bits at the receiver pins has settled
# past the reflections by its last bit.
SETTLED_RUN = 3

# A reading half a UI before the crossing that ends a run lies on the next
# edge when the pins' edges are slow, so it must not have moved by more than
# this fraction of itself over the quarter UI before it. Through the channel
# model the largest move seen was 3.7 percent.
SETTLED_CHANGE = 0.1


@dataclass
class LinkResult:
    bits: int
    errors: int
    mismatches: int
    error_count: int
    passed: bool
    latency_bits: int
    setup_margin_ns: float
    hold_margin_ns: float
    eye_width_ui: float
    crossings: int
    transitions: int
    power_mw: float | None
    rx_swing_mv: tuple | None = None
    tx_cm_pp_mv: float | None = None
    window: tuple | None = None


class LinkFailure(MeasurementError):
    """A run that was measured and broke a rule of the link.

    result holds the figures as measured, and error_reasons the reasons that
    bit errors alone explain, for a caller that counts errors instead of
    refusing them.
    """

    def __init__(self, reasons, result=None, error_reasons=()):
        super().__init__("; ".join(reasons))
        self.reasons = reasons
        self.result = result
        self.error_reasons = list(error_reasons)


def between_levels(values, vdd):
    return (values > LOW_LEVEL * vdd) & (values < HIGH_LEVEL * vdd)


def log(message):
    print(f"link: {message}", flush=True)


def measure_link(wave, ui, vdd, latency=None, settle=8, power=False, pins=False):
    time = wave.time
    threshold = vdd / 2
    reasons = []
    error_reasons = []

    if power and "pwr" not in wave:
        raise MeasurementError("--power was given, but the file has no pwr column")
    if pins:
        missing = [name for name in PINS if name not in wave]
        if missing:
            raise MeasurementError(
                f"--pins was given, but the file has no {', '.join(missing)} column(s)")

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

    # Align each sample with the clk edge at its instant
    at_edge = np.searchsorted(clk, window + ALIGN_TOLERANCE * ui, side="right") - 1
    if at_edge[0] < 0:
        raise MeasurementError("no clk edge at or before the first sample")
    if window.size > 1 and not np.all(np.diff(at_edge) == 1):
        raise MeasurementError("clk_rx slips against clk inside the window")

    # Read RXD samples
    rx_levels = sample(time, wave["rxd"], window, "rxd")
    rx_bits = rx_levels > threshold
    bad_rx = np.nonzero(between_levels(rx_levels, vdd))[0]
    if bad_rx.size:
        error_reasons.append(
            f"rxd is between the logic levels at {bad_rx.size} sampling instant(s),"
            f" first at {window[bad_rx[0]] * 1e9:.4g} ns ({rx_levels[bad_rx[0]]:.3g} V)")
        reasons.append(error_reasons[-1])

    # Find the latency and read TXD bits there
    low, high = LATENCY_ACCEPTED
    if latency is None:
        latency, scores = search_latency(time, wave["txd"], clk, at_edge, rx_bits, ui, vdd)
        if not low <= latency <= high:
            reasons.append(
                f"rxd matches txd best at a latency of {latency} bits"
                f" ({scores[latency]} mismatch(es) where every latency is scored),"
                f" outside the {low} to {high} that the checker accepts")
    elif not low <= latency <= high:
        reasons.append(
            f"a latency of {latency} bits was given, outside the {low} to {high}"
            " that the checker accepts")
    launch = at_edge - latency
    if launch[0] < 0:
        raise MeasurementError(f"no clk edge {latency} periods before the first sample")
    tx_levels = read_bits(time, wave["txd"], clk[launch] + ui / 2, vdd)
    tx_bits = tx_levels > threshold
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
            error_reasons.append(
                f"PASS is low at the end, with {errors} error(s)"
                f" (ERR_COUNT {error_count}, {mismatches} mismatch(es))")
            reasons.append(error_reasons[-1])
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

    # Measure the eye and the sampling margins
    width = setup = hold = float("nan")
    if rx_crossings.size:
        eye = eye_width(rx_crossings, clk, ui)
        width = eye.width_ui
        log(f"eye spread {eye.spread_ui:.4f} UI over {eye.crossings} crossings")
        setup, hold = sampling_margins(rx_crossings, window)
        log(f"least time from an rxd crossing to the next sample {setup * 1e9:.4g} ns,"
            f" from a sample to the next crossing {hold * 1e9:.4g} ns")

    # Measure the levels at the link pins
    swing = cm_pp = None
    if pins:
        try:
            swing = settled_swing(time, wave["rxp"] - wave["rxn"], ui, start, stop)
            log(f"settled level at the receiver pins {swing[0] * 1e3:.4g} mV and"
                f" -{swing[1] * 1e3:.4g} mV")
        except MeasurementError as error:
            reasons.append(str(error))
        cm_pp = peak_to_peak(time, (wave["txp"] + wave["txn"]) / 2, start, stop)
        log(f"common mode at the transmitter pins spans {cm_pp * 1e3:.4g} mV")

    # Average the supply power
    power_mw = None
    if power:
        power_mw = time_average(time, wave["pwr"], start, stop) * 1e3
        log(f"pwr averages {power_mw:.4g} mW over the window")
        if not power_mw > 0:
            reasons.append(f"pwr averages {power_mw:.4g} mW, which is not power drawn from VDD")

    result = LinkResult(
        bits, errors, mismatches, error_count, passed, int(latency), setup, hold, width,
        int(rx_crossings.size), transitions, power_mw,
        None if swing is None else (swing[0] * 1e3, swing[1] * 1e3),
        None if cm_pp is None else cm_pp * 1e3, (start, stop))
    if reasons:
        raise LinkFailure(reasons, result, error_reasons)
    return result


def link_columns(wave, prefix, shared=()):
    """One link's columns of a file that holds several, under their plain names.

    A link's own columns are named prefix + name. The shared names, such as
    clocks that the links have in common, are taken as they are.
    """
    columns = {"time": wave.time}
    for name, values in wave.columns.items():
        if name.startswith(prefix):
            columns[name[len(prefix):]] = values
    for name in shared:
        if name in wave:
            columns.setdefault(name, wave[name])
    return Waveform(wave.path, columns)


def read_bits(time, txd, centres, vdd):
    """TXD levels at the given bit centres, refusing a level between the logic levels."""
    levels = sample(time, txd, centres, "txd")
    bad = np.nonzero(between_levels(levels, vdd))[0]
    if bad.size:
        raise MeasurementError(
            f"txd is between the logic levels at {bad.size} bit centre(s),"
            f" first at {centres[bad[0]] * 1e9:.4g} ns")
    return levels


def search_latency(time, txd, clk, at_edge, rx_bits, ui, vdd):
    """Latency in whole bits at which RXD matches TXD best, and every score.

    Every candidate is scored on the samples that all of them can reach, so
    that the scores compare alike. A tie goes to the shorter latency.
    """
    shortest, longest = LATENCY_SEARCH[0], LATENCY_SEARCH[-1]
    reach = (at_edge - longest >= 0) & (clk[np.minimum(at_edge - shortest, clk.size - 1)]
                                        + ui / 2 <= time[-1])
    if not np.any(reach):
        raise MeasurementError(
            f"no sample has the clk edges {shortest} to {longest} periods before it,"
            " so the latency cannot be searched")

    # Count mismatches at each candidate
    scores = {}
    for latency in LATENCY_SEARCH:
        centres = clk[at_edge[reach] - latency] + ui / 2
        tx_bits = read_bits(time, txd, centres, vdd) > vdd / 2
        scores[latency] = int(np.count_nonzero(tx_bits != rx_bits[reach]))
    best = min(scores, key=lambda latency: (scores[latency], latency))
    log(f"mismatches at latencies {shortest} to {longest} over {np.count_nonzero(reach)}"
        f" samples: {' '.join(str(scores[latency]) for latency in LATENCY_SEARCH)}")
    return best, scores


def sampling_margins(crossing_times, samples):
    """Least times from a crossing to the next sample and from a sample to the next crossing.

    Every crossing must lie between the first and the last sample.
    """
    after = np.searchsorted(samples, crossing_times, side="left")
    before = np.searchsorted(samples, crossing_times, side="right") - 1
    if np.any(before < 0) or np.any(after >= samples.size):
        raise MeasurementError("an rxd crossing lies outside the sampled window")
    setup = float(np.min(samples[after] - crossing_times))
    hold = float(np.min(crossing_times - samples[before]))
    return setup, hold


def settled_swing(time, differential, ui, start, stop):
    """Mean magnitude of each polarity at the end of every long run of equal bits.

    A run lies between two zero crossings of the differential, and it counts
    when it lasts at least SETTLED_RUN bits. Its level is read half a UI
    before the crossing that ends it, and refused when it is still moving.
    """
    zeros = crossings(time, differential, 0.0)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    ends = np.array([end for begin, end in zip(zeros[:-1], zeros[1:])
                     if end - begin > (SETTLED_RUN - 0.5) * ui])
    if ends.size == 0:
        raise MeasurementError(
            f"no run of {SETTLED_RUN} or more equal bits at the receiver pins in the window")
    levels = np.interp(ends - ui / 2, time, differential)
    earlier = np.interp(ends - 0.75 * ui, time, differential)
    moving = np.nonzero(np.abs(levels - earlier) > SETTLED_CHANGE * np.abs(levels))[0]
    if moving.size:
        first = int(moving[0])
        raise MeasurementError(
            f"the differential at the receiver pins is not settled half a UI before"
            f" {moving.size} of {ends.size} run ends, first at {ends[first] * 1e9:.4g} ns"
            f" ({earlier[first] * 1e3:.4g} mV, then {levels[first] * 1e3:.4g} mV),"
            " so the pins' edges are slower than the reading allows")
    high, low = levels[levels > 0], levels[levels < 0]
    if high.size == 0 or low.size == 0:
        polarity = "negative" if low.size == 0 else "positive"
        raise MeasurementError(
            f"no {polarity} run of {SETTLED_RUN} or more equal bits at the receiver pins"
            " in the window")
    return float(np.mean(high)), float(-np.mean(low))


def peak_to_peak(time, values, start, stop):
    """Peak-to-peak of values between start and stop, ends interpolated."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    span = np.concatenate((edges, values[inside]))
    return float(span.max() - span.min())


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
    parser.add_argument("--latency", type=count,
                        help="compare at this many bits from launch to sample, no search")
    parser.add_argument("--settle", type=count, default=8, help="UI from reset release to window")
    parser.add_argument("--power", action="store_true", help="also print power_mw from pwr")
    parser.add_argument("--pins", action="store_true",
                        help="also print rx_swing_mv and tx_cm_pp_mv from rxp, rxn, txp, txn")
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
        optional = (["pwr"] if args.power else []) + (PINS if args.pins else [])
        wave = read_waveform(path, required=DIGITAL, optional=optional)
        log(f"{len(wave)} rows, ui {args.ui * 1e9:.4g} ns, vdd {vdd:g} V")
        result = measure_link(wave, args.ui, vdd, args.latency, args.settle, args.power,
                              args.pins)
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
    print(f"latency_bits = {result.latency_bits}")
    print(f"setup_margin_ns = {result.setup_margin_ns * 1e9:.6f}")
    print(f"hold_margin_ns = {result.hold_margin_ns * 1e9:.6f}")
    print(f"link_margin_ns = {min(result.setup_margin_ns, result.hold_margin_ns) * 1e9:.6f}")
    print(f"eye_width_ui = {result.eye_width_ui:.6f}")
    if result.power_mw is not None:
        print(f"power_mw = {result.power_mw:.6f}")
    if result.rx_swing_mv is not None:
        for level in result.rx_swing_mv:
            print(f"rx_swing_mv = {level:.6f}")
        print(f"tx_cm_pp_mv = {result.tx_cm_pp_mv:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
