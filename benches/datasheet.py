#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from monlvs.edges import crossings, rising_edges  # noqa: E402
from monlvs.pending import open_rows  # noqa: E402
from monlvs.waveform import read_waveform  # noqa: E402

CONFIGURATION = "signoff/monlvs.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
WORST = "ss_hot"
UI = 3.125e-9
RESET_RELEASE = 14e-9
SETTLE_UI = 8
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
UNMET = re.compile(r"^row (\w+), (?:not measured|missed)", re.MULTILINE)
PSRR_DRIVES = [0, 3]
# offset histograms: the typical case and the worst corner and input common mode
OFFSET_CASES = {"tt": 0.2, "ff_hot": 0.15}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


def log(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def simulate(bench, corner, out, samples=None, drive=None, common_mode=None):
    """Run one bench at one corner, at DRV 2 or the drive given, through signoff sim; return its run folders."""
    name = f"{bench}_{corner}" if drive is None else f"{bench}_{corner}_drv{drive}"
    folder = out / name
    command = ["signoff", "sim", CONFIGURATION, bench, "--corner", corner, "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples)]
    if drive is not None:
        command += ["--at", f"drv={drive}"]
    if common_mode is not None:
        command += ["--at", f"vcm={common_mode}"]
    log(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (out / f"{name}.log").write_text(output)
    if result.returncode != 0:
        # A bench may carry an open row of signoff/pending, whose figure the datasheet does not use.
        unmet = set(UNMET.findall(output))
        if not unmet or not unmet <= open_rows(ROOT / "signoff" / "pending"):
            raise RuntimeError(f"{bench} at {corner} failed, see {out}/{name}.log")
        log(f"{bench} at {corner}: open rows {', '.join(sorted(unmet))} left unmet, as signoff/pending lists")
    runs = sorted((folder / "spec" / bench).glob(f"{corner}*"))
    if not runs:
        raise RuntimeError(f"{bench} at {corner} left no run folder under {folder}")
    return runs


def corner_supplies(path):
    """VDD of each corner of a configuration and of what it includes."""
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    supplies = {corner["name"]: corner["vdd"] for corner in data.get("corner", [])}
    if "include" in data:
        supplies |= corner_supplies(data["include"])
    return supplies


def figures(run):
    """Every 'name = value' line of a run's log, as lists of floats."""
    found = {}
    for line in (run / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def needed(values, name, run):
    if name not in values:
        raise RuntimeError(f"{run}/run.log has no {name}")
    return values[name]


def read_table(path):
    """A wrdata table with a header row of names."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    return {name: data[:, index] for index, name in enumerate(names)}


def eye_traces(run, bench):
    """Differential pin voltage and RXD folded over two UI about the CLK grid."""
    wave = read_waveform(run / f"{bench}.txt", required=("clk", "rxd", "rxp", "rxn"))
    time = wave.time
    edges = rising_edges(time, wave["clk"], 0.5 * wave["clk"].max())
    start = RESET_RELEASE + SETTLE_UI * UI
    grid = edges[edges >= start]
    differential = wave["rxp"] - wave["rxn"]
    slope = slope_at_crossings(time, differential, grid[0], grid[-1])
    traces = []
    for first, last in zip(grid[:-2:2], grid[2::2]):
        inside = (time >= first) & (time <= last)
        traces.append((time[inside] - first, differential[inside], wave["rxd"][inside]))
    return traces, slope


def slope_at_crossings(time, values, start, stop):
    """Median of |dV/dt| where values cross zero, in V/s."""
    times = crossings(time, values, 0.0)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 10:
        raise RuntimeError("too few crossings at the receiver pins to take a slope")
    derivative = np.gradient(values, time)
    return float(np.median(np.abs(np.interp(times, time, derivative))))


def plot_eyes(plt, eyes, path):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for column, corner in enumerate(eyes):
        traces, _ = eyes[corner]
        for offset, differential, rxd in traces:
            axes[0, column].plot(offset * 1e9, differential * 1e3, color=COLOURS[corner], lw=0.4, alpha=0.5)
            axes[1, column].plot(offset * 1e9, rxd, color=COLOURS[corner], lw=0.4, alpha=0.5)
        axes[0, column].set_title(f"{corner}, through the channel, 320 Mb/s")
        axes[1, column].set_xlabel("time after CLK (ns)")
    axes[0, 0].set_ylabel("RXP - RXN (mV)")
    axes[1, 0].set_ylabel("RXD (V)")
    for axis in axes.flat:
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_levels(plt, levels, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    positions = np.arange(len(CORNERS))
    for index, corner in enumerate(CORNERS):
        vod, vcm = levels[corner]
        axes[0].plot([index] * len(vod), vod, "o", color=COLOURS[corner])
        axes[1].plot([index] * len(vcm), vcm, "o", color=COLOURS[corner])
    for axis, low, high, label in ((axes[0], 150, 250, "Vod (mV)"), (axes[1], 0.15, 0.25, "common mode (V)")):
        axis.axhspan(low, high, color="tab:green", alpha=0.08)
        axis.set_xticks(positions, CORNERS)
        axis.set_ylabel(label)
        axis.grid(True, lw=0.3)
    axes[0].set_title("into 100 ohm, both polarities")
    axes[1].set_title("shaded: specification window")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_drive(plt, drive, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    settings = np.arange(4)
    for corner in CORNERS:
        vod = [np.mean(drive[corner]["vod"][setting]) for setting in settings]
        vcm = [np.mean(drive[corner]["vcm"][setting]) for setting in settings]
        axes[0].plot(settings, vod, "o-", color=COLOURS[corner], label=corner)
        axes[1].plot(settings, vcm, "o-", color=COLOURS[corner], label=corner)
    nominal = (2 + settings) * 50
    axes[0].fill_between(settings, 0.75 * nominal, 1.25 * nominal, color="tab:green", alpha=0.08)
    axes[0].plot(settings, nominal, "k--", lw=0.6, label="(2 + DRV) x 50 mV")
    axes[1].axhspan(0.15, 0.25, color="tab:green", alpha=0.08)
    axes[0].set_ylabel("Vod into 100 ohm (mV)")
    axes[1].set_ylabel("common mode (V)")
    for axis in axes:
        axis.set_xticks(settings)
        axis.set_xlabel("DRV[1:0]")
        axis.grid(True, lw=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_psrr(plt, sweeps, path):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        table = sweeps[corner]
        axis.semilogx(table["frequency"], table["psrr"], color=COLOURS[corner], label=corner)
    axis.plot([10e6], [20], "kv", label="20 dB at 10 MHz")
    axis.set_xlabel("supply ripple frequency (Hz)")
    axis.set_ylabel("PSRR of Vod (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_loop(plt, loops, path):
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        table = loops[corner]
        axes[0].semilogx(table["frequency"], table["loop_db"], color=COLOURS[corner], label=corner)
        axes[1].semilogx(table["frequency"], table["loop_phase"], color=COLOURS[corner])
    axes[0].axhline(0, color="k", lw=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("loop phase (degree)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_offset(plt, offsets, path):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    bins = np.linspace(min(min(values) for values in offsets.values()),
                       max(max(values) for values in offsets.values()), 25)
    for corner, values in offsets.items():
        axis.hist(values, bins=bins, color=COLOURS[corner], alpha=0.6,
                  label=f"{corner}, {OFFSET_CASES[corner]} V common mode")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(next(iter(offsets.values())))} mismatch samples")
    axis.legend(fontsize=7)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches behind the datasheet's curves and plot them.")
    parser.add_argument("--out", default="build/datasheet", help="run folder")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--figures", default="doc/datasheet-runs.md", help="generated figure table")
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    plots = ROOT / args.plots
    plots.mkdir(parents=True, exist_ok=True)

    # Run the benches
    jobs = [("tx_dc", corner, None) for corner in CORNERS]
    jobs += [("tx_drive", corner, None) for corner in CORNERS]
    jobs += [("tx_psrr_sweep", corner, None) for corner in CORNERS]
    jobs += [("tx_loop", corner, None) for corner in CORNERS]
    jobs += [("rx_noise", corner, None) for corner in CORNERS]
    jobs += [("link_channel", corner, None) for corner in ("tt", WORST)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(bench, corner): pool.submit(simulate, bench, corner, out, samples)
                   for bench, corner, samples in jobs}
        futures |= {("rx_offset", corner): pool.submit(simulate, "rx_offset", corner, out, 50, None, common_mode)
                    for corner, common_mode in OFFSET_CASES.items()}
        futures |= {("tx_psrr_sweep", "tt", drive): pool.submit(simulate, "tx_psrr_sweep", "tt", out, None, drive)
                    for drive in PSRR_DRIVES}
        runs = {key: future.result() for key, future in futures.items()}

    # Collect the figures
    levels, sweeps, loops, noise, rows = {}, {}, {}, {}, []
    for corner in CORNERS:
        run = runs["tx_dc", corner][0]
        values = figures(run)
        levels[corner] = (needed(values, "vod_mv", run), needed(values, "vcm_v", run))

        run = runs["tx_psrr_sweep", corner][0]
        sweeps[corner] = read_table(run / "tx_psrr_sweep.txt")
        values = figures(run)
        psrr_10 = needed(values, "psrr_10mhz_db", run)[0]
        psrr_min = needed(values, "psrr_min_db", run)[0]
        worst_at = sweeps[corner]["frequency"][int(np.argmin(sweeps[corner]["psrr"]))]

        run = runs["tx_loop", corner][0]
        loops[corner] = read_table(run / "tx_loop.txt")
        values = figures(run)
        loop_gain = needed(values, "loop_gain_db", run)[0]
        unity = needed(values, "unity_gain_mhz", run)[0]
        margin = needed(values, "phase_margin_deg", run)[0]

        run = runs["rx_noise", corner][0]
        values = figures(run)
        noise[corner] = needed(values, "input_noise_uv", run)[0]
        gain = needed(values, "comparator_gain_db", run)[0]
        bandwidth = needed(values, "comparator_bandwidth_mhz", run)[0]

        rows.append((corner, min(levels[corner][0]), max(levels[corner][0]), min(levels[corner][1]),
                     max(levels[corner][1]), psrr_10, psrr_min, worst_at / 1e6, loop_gain, unity, margin,
                     gain, bandwidth, noise[corner]))

    drive = {}
    for corner in CORNERS:
        run = runs["tx_drive", corner][0]
        values = figures(run)
        drive[corner] = {quantity: [needed(values, f"{quantity}_{unit}_drv{setting}", run) for setting in range(4)]
                         for quantity, unit in (("vod", "mv"), ("vcm", "v"), ("supply", "ma"))}
    psrr_drive = {}
    for setting in PSRR_DRIVES:
        run = runs["tx_psrr_sweep", "tt", setting][0]
        values = figures(run)
        psrr_drive[setting] = (needed(values, "psrr_10mhz_db", run)[0], needed(values, "psrr_min_db", run)[0])

    offsets = {corner: [] for corner in OFFSET_CASES}
    for corner in OFFSET_CASES:
        for run in runs["rx_offset", corner]:
            offsets[corner] += needed(figures(run), "offset_mv", run)

    eyes = {}
    for corner in ("tt", WORST):
        eyes[corner] = eye_traces(runs["link_channel", corner][0], "link_channel")

    # Draw the curves
    plot_eyes(plt, eyes, plots / "eye.png")
    plot_levels(plt, levels, plots / "tx_levels.png")
    plot_drive(plt, drive, plots / "tx_drive.png")
    plot_psrr(plt, sweeps, plots / "tx_psrr.png")
    plot_loop(plt, loops, plots / "cm_loop.png")
    plot_offset(plt, offsets, plots / "rx_offset.png")
    log(f"plots written to {plots}")

    # Write the figure table
    lines = [
        "<!-- Generated by `make datasheet` (benches/datasheet.py); do not edit. -->",
        "",
        "# Datasheet runs",
        "",
        "These figures come from the runs that drew the datasheet's curves, made by `make datasheet`"
        " with `signoff sim` on the extracted pair.",
        "",
        "| Corner | Vod (mV) | Common mode (V) | PSRR at 10 MHz (dB) | Least PSRR, 1 MHz to 1 GHz (dB) "
        "| at (MHz) | Loop gain (dB) | Unity gain (MHz) | Phase margin (degree) | Comparator gain (dB) "
        "| Comparator bandwidth (MHz) | Input noise (uV rms) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        corner, vod_low, vod_high, vcm_low, vcm_high = row[:5]
        rest = row[5:]
        lines.append(f"| {corner} | {vod_low:.1f} to {vod_high:.1f} | {vcm_low:.3f} to {vcm_high:.3f} | "
                     + " | ".join(f"{value:.4g}" for value in rest) + " |")
    lines += ["", "| Corner | Slope of RXP - RXN at its crossings (mV/ps) | Random jitter estimate (fs rms) |",
              "|---|---|---|"]
    for corner in eyes:
        slope = eyes[corner][1]
        jitter = noise[corner] * 1e-6 / slope
        lines.append(f"| {corner} | {slope * 1e-9:.3g} | {jitter * 1e15:.3g} |")
    lines += ["", "| Corner | DRV | Vod (mV) | Common mode (V) | Supply current, TXD static (mA) | Power (mW) |",
              "|---|---|---|---|---|---|"]
    supplies = corner_supplies(CONFIGURATION)
    for corner in CORNERS:
        vdd = supplies[corner]
        for setting in range(4):
            vod, vcm, supply = (drive[corner][quantity][setting] for quantity in ("vod", "vcm", "supply"))
            lines.append(f"| {corner} | {setting} | {min(vod):.1f} to {max(vod):.1f} | {min(vcm):.3f} to {max(vcm):.3f}"
                         f" | {supply[0]:.3f} | {supply[0] * vdd:.3f} |")
    lines += ["", "| DRV at tt | PSRR at 10 MHz (dB) | Least PSRR, 1 MHz to 1 GHz (dB) |", "|---|---|---|"]
    for setting in PSRR_DRIVES:
        lines.append(f"| {setting} | {psrr_drive[setting][0]:.4g} | {psrr_drive[setting][1]:.4g} |")
    lines += ["", "| Corner | Input common mode (V) | Samples | Mean offset (mV) | Sigma (mV) | Mean + 3 sigma (mV) "
              "| Mean - 3 sigma (mV) |", "|---|---|---|---|---|---|---|"]
    for corner, common_mode in OFFSET_CASES.items():
        values = np.array(offsets[corner])
        mean, sigma = values.mean(), values.std(ddof=1)
        lines.append(f"| {corner} | {common_mode} | {values.size} | {mean:.2f} | {sigma:.2f} | {mean + 3 * sigma:.2f}"
                     f" | {mean - 3 * sigma:.2f} |")
    lines.append("")
    (ROOT / args.figures).write_text("\n".join(lines))
    log(f"figures written to {args.figures}")


if __name__ == "__main__":
    main()
