"""Model parameters and the model's eye against the transistors'"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .edges import crossings, sample
from .eye import eye_width
from .waveform import NUMBER, MeasurementError, check_header, parse_rows

UI = 3.125e-9
EDGE = 50e-12
MIN_BITS = 150

# ngspice prints these when its results cannot be used. A failed measure is
# caught separately, because it leaves the old value in place.
SPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|^undefined parameter|unable to open"
    r"|^too (few|many) parameters for subcircuit|could not find a valid modelname"
    r"|unknown subckt|unknown model|measure.*failed", re.I | re.M)


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Bit streams

def prbs(order, count, taps, seed=None):
    """Bits of a Fibonacci LFSR, oldest bit first, seeded with all ones."""
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < (1 << order):
        raise ValueError("the seed must be a non-zero state")
    bits = []
    for _ in range(count):
        bits.append(state >> (order - 1) & 1)
        feedback = 0
        for tap in taps:
            feedback ^= state >> (tap - 1) & 1
        state = (state << 1 | feedback) & ((1 << order) - 1)
    return np.array(bits, dtype=int)


def prbs7(count, seed=None):
    return prbs(7, count, (7, 6), seed)


def prbs15(count, seed=None):
    return prbs(15, count, (15, 14), seed)


def pwl_points(bits, ui, start, vdd, edge=EDGE):
    """Breakpoints of a level that holds bit k from start + k ui, with linear edges."""
    levels = np.asarray(bits) * vdd
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            moment = start + index * ui
            points += [(moment, levels[index - 1]), (moment + edge, levels[index])]
    points.append((start + len(levels) * ui, levels[-1]))
    return points


def pwl_text(points):
    """SPICE continuation lines for a pwl source."""
    pairs = [f"{time:.6e} {value:.6g}" for time, value in points]
    return "\n".join("+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4))


# Simulation runs

def fill(template, values):
    """A deck from a template whose fields are written @name@."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise MeasurementError(f"{template}: no value for {', '.join(left)}")
    return text


def run_spice(deck, folder, name, values, minutes=15, environment=None):
    """Write and run one deck in folder, and return ngspice's log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    logfile = folder / f"{name}.log"
    path.write_text(fill(deck, values))
    try:
        with open(logfile, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=minutes * 60, env=os.environ | (environment or {}))
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice did not finish in {minutes} minutes") from None
    text = logfile.read_text(errors="replace")
    problem = SPICE_ERROR.search(text)
    if done.returncode or problem:
        reason = problem.group(0).strip() if problem else f"exit code {done.returncode}"
        line = next((line for line in text.splitlines() if reason in line), reason)
        raise MeasurementError(f"{name}: ngspice failed ({line.strip()[:160]}), see {logfile}")
    if "Doing analysis" not in text and "Initial Transient Solution" not in text:
        raise MeasurementError(f"{name}: ngspice ran no analysis, see {logfile}")
    return text


def echoed(text, names, where="log"):
    """Values that a deck echoed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(found) != 1:
            raise MeasurementError(f"{where}: {name} was echoed {len(found)} times, once is expected")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise MeasurementError(f"{where}: {name} = {found[0]} is not a number")
        values[name] = float(found[0])
    return values


def read_table(path, scale, required):
    """A wrdata file of a sweep, whose first column is scale and increases."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("#")]
    if not lines:
        raise MeasurementError(f"{path}: no header line")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in lines[0].split()]
    check_header(path, 1, names)
    if not names or names[0] != scale:
        raise MeasurementError(f"{path}: the first column is not {scale}")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing column(s) {', '.join(missing)}")
    rows = list(enumerate(lines[1:], start=2))
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data row(s), too few for a sweep")
    table = parse_rows(path, rows, len(names))
    if not np.all(np.diff(table[:, 0]) > 0):
        raise MeasurementError(f"{path}: {scale} does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


# Figures from block waveforms

def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(
            f"fewer than two samples between {start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")
    return float(np.mean(values[inside]))


def single_crossing(x, y, level):
    """The x at which y crosses level, refusing none or several crossings."""
    found = crossings(x, y, level)
    if found.size != 1:
        raise MeasurementError(f"the sweep crosses {level:.4g} {found.size} times, once is expected")
    return float(found[0])


def edge_times(time, values, low, high, start, stop):
    """20 to 80 percent times of every edge between low and high after start, both directions."""
    span = high - low
    lower, upper = low + 0.2 * span, low + 0.8 * span
    times = []
    for direction in (+1, -1):
        first = crossings(time, values, lower if direction > 0 else upper, direction)
        second = crossings(time, values, upper if direction > 0 else lower, direction)
        for moment in first[(first >= start) & (first <= stop)]:
            after = second[second > moment]
            if after.size == 0:
                raise MeasurementError(f"an edge at {moment * 1e9:.4g} ns never reaches 80 percent")
            times.append(float(after[0] - moment))
    if not times:
        raise MeasurementError("no edge between 20 and 80 percent in the window")
    return np.array(times)


def delays(time, reference, reference_level, output, output_level, start, stop, limit):
    """Time from each reference crossing in the window to the next output crossing of the same sense.

    Returns rising and falling delays. An output crossing later than limit fails.
    """
    result = {}
    for direction, name in ((+1, "rise"), (-1, "fall")):
        inputs = crossings(time, reference, reference_level, direction)
        inputs = inputs[(inputs >= start) & (inputs <= stop)]
        outputs = crossings(time, output, output_level, direction)
        if inputs.size == 0:
            raise MeasurementError(f"no {name} of the reference in the window")
        found = []
        for moment in inputs:
            after = outputs[outputs > moment]
            if after.size == 0 or after[0] - moment > limit:
                raise MeasurementError(
                    f"the output does not follow the {name} at {moment * 1e9:.4g} ns"
                    f" within {limit * 1e12:.0f} ps")
            found.append(after[0] - moment)
        result[name] = np.array(found)
    return result["rise"], result["fall"]


def capacitance(susceptance, frequency):
    return susceptance / (2 * math.pi * frequency)


def transmitter_levels(time, txp, txn, high, low, held, injected):
    """Bridge current into 100 ohm, common mode and common-mode resistance.

    high and low are windows at the end of each TXD state, and held a
    window at the end of the injected common-mode current in the low state.
    """
    vod = np.asarray(txp) - np.asarray(txn)
    vcm = (np.asarray(txp) + np.asarray(txn)) / 2
    vod_high = window_mean(time, vod, *high)
    vod_low = window_mean(time, vod, *low)
    if not vod_high > 0 > vod_low:
        raise MeasurementError(f"the pins do not follow TXD ({vod_high * 1e3:.4g} mV high,"
                               f" {vod_low * 1e3:.4g} mV low)")
    rest = (window_mean(time, vcm, *high) + window_mean(time, vcm, *low)) / 2
    rcm = (window_mean(time, vcm, *held) - window_mean(time, vcm, *low)) / injected
    if not rcm > 0:
        raise MeasurementError(f"the common mode falls with current injected ({rcm:.4g} ohm)")
    return {"current": (vod_high - vod_low) / 2 / 100, "vcm": rest, "rcm": rcm,
            "vod_high": vod_high, "vod_low": vod_low}


def group_delays(wave, windows, vdd):
    """Mean rising and falling delays from rxp - rxn to rxd in each window, and the mean RXD edge."""
    vin = wave["rxp"] - wave["rxn"]
    result = []
    for begin, end in windows:
        rise, fall = delays(wave.time, vin, 0.0, wave["rxd"], vdd / 2, begin, end, 3e-9)
        result += [float(np.mean(rise)), float(np.mean(fall))]
    edges = edge_times(wave.time, wave["rxd"], 0.0, vdd, windows[0][0], windows[-1][1])
    return np.array(result), float(np.mean(edges))


def channel_netlist(text, sections=10):
    """The channel of benches/channel.sp with its trace cut into the given number of sections."""
    lines = text.splitlines()
    chain = [index for index, line in enumerate(lines)
             if re.match(r"x\d+\s+\S+\s+\S+\s+VSS\s+channel_section\s*$", line)]
    if not chain or chain != list(range(chain[0], chain[0] + len(chain))):
        raise MeasurementError("the channel's trace is not one run of channel_section lines")
    first, last = lines[chain[0]].split(), lines[chain[-1]].split()
    start, end = first[1], last[2]
    nodes = [start] + [f"t{index}" for index in range(1, sections)] + [end]
    trace = [f"x{index} {nodes[index - 1]} {nodes[index]} VSS channel_section"
             for index in range(1, sections + 1)]
    before = lines[:chain[0]]
    if before and before[-1].startswith("*"):
        before[-1] = f"* trace in {sections} sections"
    return "\n".join(before + trace + lines[chain[-1] + 1:]) + "\n"


# Eye at RXD

@dataclass
class EyeResult:
    width_ui: float
    bits: int
    crossings: int
    transitions: int
    latency_bits: int
    mismatches: int
    phase_ui: float


def sampling_phase(crossing_times, grid_start, ui):
    """Phase after each grid edge that lies in the middle of the widest gap between crossings."""
    phases = np.sort(np.mod(np.asarray(crossing_times) - grid_start, ui))
    if phases.size == 0:
        raise MeasurementError("rxd never crosses vdd/2, so there is no eye")
    gaps = np.diff(np.append(phases, phases[0] + ui))
    widest = int(np.argmax(gaps))
    return float(np.mod(phases[widest] + gaps[widest] / 2, ui))


def measure_eye(wave, bits, start, ui, vdd, skip, latencies=range(0, 11)):
    """Eye of rxd against the bits sent on txd, which change at start + k ui.

    The first skip bits are not compared. RXD is sampled in the middle of
    its own eye, and the latency in whole bits is the one with the fewest
    mismatches. Every crossing of rxd between the first and last compared
    samples counts, and their number must equal the transitions of the
    compared bits.
    """
    bits = np.asarray(bits, dtype=int)
    time = wave.time
    threshold = vdd / 2
    grid = start + ui * np.arange(bits.size + max(latencies) + 1)

    # Check TXD against the bits sent
    centres = grid[:bits.size] + ui / 2
    inside = centres <= time[-1]
    tx_levels = sample(time, wave["txd"], centres[inside], "txd")
    middle = (tx_levels > 0.2 * vdd) & (tx_levels < 0.8 * vdd)
    if np.any(middle):
        raise MeasurementError(f"txd is between the logic levels at {np.count_nonzero(middle)} bit centre(s)")
    if np.any((tx_levels > threshold) != bits[inside]):
        raise MeasurementError("txd does not carry the bits sent")

    # Sample RXD in the middle of its eye
    rx_all = crossings(time, wave["rxd"], threshold)
    rx_all = rx_all[rx_all >= grid[skip]]
    phase = sampling_phase(rx_all, start, ui)
    instants = grid + phase
    instants = instants[(instants >= grid[skip]) & (instants <= time[-1])]
    rx_levels = sample(time, wave["rxd"], instants, "rxd")
    middle = (rx_levels > 0.2 * vdd) & (rx_levels < 0.8 * vdd)
    if np.any(middle):
        raise MeasurementError(f"rxd is between the logic levels at {np.count_nonzero(middle)} sampling instant(s)")
    rx_bits = (rx_levels > threshold).astype(int)
    first = int(round((instants[0] - phase - start) / ui))

    # Find the latency
    scores = {}
    for latency in latencies:
        index = np.arange(first, first + instants.size) - latency
        usable = (index >= skip) & (index < bits.size)
        scores[latency] = (int(np.count_nonzero(bits[index[usable]] != rx_bits[usable])),
                           -int(np.count_nonzero(usable)))
    latency = min(scores, key=lambda key: (scores[key], key))
    index = np.arange(first, first + instants.size) - latency
    usable = (index >= skip) & (index < bits.size)
    compared = int(np.count_nonzero(usable))
    mismatches = scores[latency][0]
    if compared < MIN_BITS:
        raise MeasurementError(f"only {compared} bits compared, at least {MIN_BITS} are needed")
    if mismatches:
        raise MeasurementError(f"rxd differs from the bits sent in {mismatches} of {compared} bits"
                               f" at the best latency of {latency} bits")

    # Count crossings in the compared window against the transitions
    window = instants[usable]
    sent = bits[index[usable]]
    transitions = int(np.count_nonzero(sent[1:] != sent[:-1]))
    rx_window = rx_all[(rx_all >= window[0]) & (rx_all <= window[-1])]
    if rx_window.size != transitions:
        raise MeasurementError(f"rxd crosses vdd/2 {rx_window.size} times in the window,"
                               f" but the bits sent change {transitions} times")
    eye = eye_width(rx_window, grid, ui)
    return EyeResult(eye.width_ui, compared, int(rx_window.size), transitions, latency, mismatches,
                     phase / ui)


def eye_delta(model_eye, transistor_eye):
    """Absolute difference of two eye widths in UI."""
    for name, value in (("model", model_eye), ("transistor", transistor_eye)):
        if value is None or not math.isfinite(value) or not 0 <= value <= 1:
            raise MeasurementError(f"the {name} eye of {value} UI is not a width between 0 and 1 UI")
    return abs(model_eye - transistor_eye)


# Parameter fits

def least_squares(residuals, start, step=0.02, iterations=20, tolerance=1e-4):
    """Levenberg-Marquardt on residuals(x), with forward differences of the given step.

    Returns the best x found and its residuals. A trial step whose
    residuals raise MeasurementError counts as a step that made things worse. The caller chooses
    coordinates in which a step of a few percent is sensible, such as the
    logarithm of a time constant.
    """
    x = np.asarray(start, dtype=float)
    current = np.asarray(residuals(x), dtype=float)
    cost = float(current @ current)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((current.size, x.size))
        for index in range(x.size):
            moved = x.copy()
            moved[index] += step
            jacobian[:, index] = (np.asarray(residuals(moved)) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        for _ in range(6):
            delta = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial = x + delta
            try:
                values = np.asarray(residuals(trial), dtype=float)
            except MeasurementError:
                # A step so far out that the figures cannot be read is refused like a worse one
                damping *= 4
                continue
            trial_cost = float(values @ values)
            if trial_cost < cost:
                improved = True
                relative = (cost - trial_cost) / max(cost, 1e-30)
                x, current, cost = trial, values, trial_cost
                damping = max(damping / 3, 1e-6)
                break
            damping *= 4
        if not improved or relative < tolerance:
            break
    return x, current
