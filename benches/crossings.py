#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import datetime
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from monlvs.pending import open_rows  # noqa: E402

CONFIGURATION = "benches/crossings.toml"
DOCUMENT = "doc/crossings-runs.rst"
OUT = "build/crossings"

TRANSMITTER = ["tx_dc", "tx_loop", "tx_psrr", "tx_startup", "tx_drive"]

# the transmitter's benches again at the ends of DRV's range; tx_drive steps DRV itself
DRIVES = [0, 3]
DRIVEN = ["tx_dc", "tx_loop", "tx_psrr", "tx_startup"]
RECEIVER = ["rx_offset", "rx_cm", "rx_term", "rx_tran"]

# crossing, benches and reason, in the order of the document
CROSSINGS = [
    ("ff_lowv_hot", TRANSMITTER + RECEIVER,
     "fast and hot at low supply, the least headroom for fast devices"),
    ("ff_cold", TRANSMITTER + RECEIVER,
     "fast and cold at high supply, the highest device currents"),
    ("ss_bcs_cold", TRANSMITTER + RECEIVER,
     "slow devices against low resistors, cold"),
    ("ss_bcs_hot", TRANSMITTER + RECEIVER,
     "slow devices against low resistors, hot"),
    ("ff_wcs_cold", TRANSMITTER + RECEIVER,
     "fast devices against high resistors, cold"),
    ("ff_wcs_hot", TRANSMITTER + RECEIVER,
     "fast devices against high resistors, hot, the largest rsil"),
    ("sf_lowv_cold", RECEIVER,
     "slow NMOS and fast PMOS at low supply, cold"),
    ("sf_hot", RECEIVER,
     "slow NMOS and fast PMOS at high supply, hot"),
    ("fs_lowv_cold", RECEIVER,
     "fast NMOS and slow PMOS at low supply, cold"),
    ("fs_hot", RECEIVER,
     "fast NMOS and slow PMOS at high supply, hot"),
]

# one nominal run, since the mismatch row stands at the typical corner
OPTIONS = {"rx_offset": ["--samples", "0"]}

BENCH_LOAD_OHM = 100
LEVEL_WINDOW = (150, 250)

PARALLEL = 3
TIMEOUT_S = 1200
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
MISSED = re.compile(r"^row (\w+), missed", re.MULTILINE)
UNMEASURED = re.compile(r"^row (\w+), not measured", re.MULTILINE)
PENDING = ROOT / "signoff" / "pending"


class RunError(Exception):
    """A bench run that gave no usable figures."""


def parse_figures(text):
    """Figures that a deck echoes as 'name = value', each name with every value in order."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "Error" in line:
            raise RunError(f"line {number}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"line {number}: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise RunError(f"line {number}: {line.strip()}")
        figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise RunError("no figures printed")
    return figures


def read_figures(folder, bench, corner=None):
    """Figures of the one run of a bench in its signoff sim folder.

    A bench whose rows set parameters (at) also runs at each of them, in folders named after
    the corner and the setting, so the run in the folder named after the corner alone is taken.
    A run at a DRV setting leaves out the runs that rows at a PE setting add beside it.
    """
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) > 1 and corner is not None:
        logs = [log for log in logs if log.parent.name == corner] or logs
    if len(logs) > 1 and corner is None:
        logs = [log for log in logs if "_pe_" not in log.parent.name] or logs
    if len(logs) != 1:
        raise RunError(f"{len(logs)} run logs of {bench} in {folder}")
    return parse_figures(logs[0].read_text(errors="replace"))


def configuration_tables(path):
    """A configuration and every file that it includes, outermost first."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    tables = [data]
    if "include" in data:
        tables += configuration_tables(ROOT / data["include"])
    return tables


def load_rows(path):
    """Rows of the specification, then those of the project."""
    rows = []
    for data in reversed(configuration_tables(path)):
        rows.extend(data.get("spec", []))
    if not rows:
        raise RunError(f"no rows in {path} or what it includes")
    return rows


def drawn_cells(path):
    """Leaves that the configuration simulates from a layout rather than a schematic."""
    drawn = []
    for data in configuration_tables(path):
        library = data.get("library", {})
        own = {cell["name"]: cell for cell in data.get("cell", [])}
        for name in library.get("cells", []) + list(own):
            cell = own.get(name, {})
            layout = cell.get("layout", library.get("layout", ""))
            extracted = cell.get("extracted", library.get("extracted", ""))
            if layout or extracted:
                drawn.append(name)
    return sorted(set(drawn))


def applies(row, bench):
    """A row without its own corners holds at every crossing of its bench, unless it is set at a
    PE setting, which the crossings do not run."""
    return (row["figure"].split(".")[0] == bench and "corners" not in row
            and "pe" not in row.get("at", {}))


def settings(row, name):
    """The values that a row's 'at' gives a parameter, as a list."""
    values = row.get("at", {}).get(name, [])
    return values if isinstance(values, list) else [values]


def accepted(returncode, output, pending):
    """Whether a signoff sim run gave a result: a clean exit, or an exit of 1 for missed rows and
    for rows that the pending list holds open and the run could not measure."""
    if returncode == 0:
        return True
    unmeasured = set(UNMEASURED.findall(output))
    return returncode == 1 and bool(MISSED.findall(output) or unmeasured) and unmeasured <= pending


def margin(row, value):
    """Distance inside the row's limits, negative outside."""
    room = math.inf
    if "min" in row:
        room = min(room, value - row["min"])
    if "max" in row:
        room = min(room, row["max"] - value)
    return room


def judge(row, figures):
    """Worst value of a row's figure and whether every value holds."""
    name = row["figure"].split(".", 1)[1]
    values = figures.get(name)
    if not values:
        return None, "not printed"
    # on equal margins take the higher value, so the order of the values never matters
    worst = min(values, key=lambda value: (margin(row, value), -value))
    if margin(row, worst) >= 0:
        return worst, "met"
    return worst, "missed (stretch)" if row.get("stretch") else "missed"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    return ", ".join(parts) + (f" {unit}" if unit else "")


def value_text(values):
    distinct = sorted(set(f"{value:.5g}" for value in values), key=float)
    return " to ".join([distinct[0], distinct[-1]]) if len(distinct) > 1 else distinct[0]


def run_name(bench, corner, drive=None):
    return f"{corner}-{bench}" if drive is None else f"{corner}-{bench}-drv{drive}"


def command(bench, corner, drive=None):
    setting = [] if drive is None else ["--at", f"drv={drive}"]
    return ["signoff", "sim", CONFIGURATION, bench, "--corner", corner, *setting,
            "--out", f"{OUT}/{run_name(bench, corner, drive)}", *OPTIONS.get(bench, [])]


def run_sim(arguments, folder, bench, label, progress, total, corner=None):
    """Run one signoff sim of a bench into its folder and read its figures."""
    start = time.monotonic()
    result = {"command": " ".join(arguments)}
    try:
        process = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True,
                                 timeout=TIMEOUT_S)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "signoff.log").write_text(process.stdout + process.stderr)

        # signoff sim also exits with 1 when a row is missed, which is a result, not a failed run
        result["missed"] = MISSED.findall(process.stdout)
        if not accepted(process.returncode, process.stdout, open_rows(PENDING)):
            raise RunError(f"signoff sim exited with {process.returncode}")
        result["figures"] = read_figures(folder, bench, corner)
    except subprocess.TimeoutExpired:
        result["error"] = f"no result within {TIMEOUT_S} s"
    except OSError as error:
        result["error"] = f"signoff sim did not start: {error}"
    except RunError as error:
        result["error"] = str(error)
    seconds = time.monotonic() - start
    state = result.get("error", "done")
    with progress["lock"]:
        progress["done"] += 1
        print(f"[{progress['done']}/{total}] {bench} at {label}: {state} ({seconds:.0f} s)",
              flush=True)
    return result


def run_one(job, progress, total):
    """Run one bench at one crossing, at DRV 2 or the drive given, and read its figures."""
    bench, corner, drive = job
    result = {"bench": bench, "corner": corner, "drive": drive}
    label = corner if drive is None else f"{corner}, DRV {drive}"
    run = corner if drive is None else None
    result.update(run_sim(command(bench, corner, drive), ROOT / OUT / run_name(bench, corner, drive),
                          bench, label, progress, total, run))
    return result


def drive_rows(rows, drive):
    """Rows held at DRV 0 or 3: those set at every DRV, and the rows on Vod and the common mode at
    every setting applied to tx_dc, their limits taken from the rows themselves."""
    held = [row for row in rows if drive in settings(row, "drv") and set(row["at"]) == {"drv"}]
    named = {row["name"]: row for row in rows}
    missing = [name for name in ("tx_vod_drv", "tx_vcm_drv") if name not in named]
    if missing:
        raise RunError(f"no row {' or '.join(missing)} to hold tx_dc to at DRV {drive}")

    # Vod against (2 + DRV) x 50 mV within the row's percentage, the common mode in the row's window
    nominal = (2 + drive) * NOMINAL_STEP_MV
    vod, vcm = named["tx_vod_drv"], named["tx_vcm_drv"]
    held.append({"name": "tx_vod_drv", "figure": "tx_dc.vod_mv", "unit": "mV",
                 "min": nominal * (1 + vod["min"] / 100), "max": nominal * (1 + vod["max"] / 100)})
    held.append({"name": "tx_vcm_drv", "figure": "tx_dc.vcm_v", "unit": vcm.get("unit", "V"),
                 "min": vcm["min"], "max": vcm["max"]})
    return held


# Vod for each step of DRV, against which the row tx_vod_drv sets its percentage
NOMINAL_STEP_MV = 50


def pin_level(bridge, termination):
    """Least and greatest settled level at the receiver pins in mV, or None without both runs."""
    if not bridge or not termination or "error" in bridge or "error" in termination:
        return None
    currents = [value / BENCH_LOAD_OHM for value in bridge["figures"].get("vod_mv", [])]
    resistances = termination["figures"].get("term_ohm", [])
    if not currents or not resistances:
        raise RunError("vod_mv or term_ohm missing for the level at the receiver pins")
    levels = [current * resistance for current in currents for resistance in resistances]
    return min(levels), max(levels)


def table(header, lines):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append("   * - " + (line[0] or " "))
        text.extend("     - " + (cell or " ") for cell in line[1:])
    return text + [""]


def drawn_text(drawn):
    if not drawn:
        return ("Every leaf, the transmitter's too, is simulated from its schematic in these "
                "runs, because no leaf is drawn in that configuration yet.")
    return ("These leaves are simulated after extraction: " + ", ".join(drawn) +
            ". Every other leaf is simulated from its schematic.")


def row_cell(row, result, label, misses, agreement=True):
    """A table cell for one row in one run, with any miss added to misses."""
    bench = row["figure"].split(".")[0]
    if "error" in result:
        misses.append(f"{bench} at {label} did not run: {result['error']}")
        return "not run"
    worst, status = judge(row, result["figures"])
    if agreement and not row.get("stretch") and (row["name"] in result["missed"]) != (status == "missed"):
        misses.append(f"{row['name']} at {label}: signoff sim and this script disagree")
    if status == "met":
        return f"{worst:.5g}"
    if worst is None:
        misses.append(f"{row['name']} at {label}: {row['figure']} not printed")
        return status
    misses.append(f"{row['name']} at {label}: {worst:.5g}, {limit_text(row)} ({status})")
    return f"{worst:.5g} {status}"


def figure_table(title, runs):
    """Every figure of one bench's runs, a column for each crossing, under its own heading."""
    figures = []
    for result in runs.values():
        for figure in result.get("figures", {}):
            if figure not in figures:
                figures.append(figure)
    lines = []
    for figure in figures:
        cells = []
        for result in runs.values():
            values = result.get("figures", {}).get(figure)
            cells.append(value_text(values) if values else ("not run" if "error" in result else ""))
        lines.append([figure] + cells)
    if not lines:
        lines.append(["no figures"] + ["not run"] * len(runs))
    return [title, "~" * len(title), ""] + table(["Figure"] + list(runs), lines)


def write_document(path, corners, results, rows, started, drawn=()):
    results_at = {(result["bench"], result["corner"]): result for result in results
                  if result.get("drive") is None}
    driven_at = {(result["bench"], result["corner"], result["drive"]): result for result in results
                 if result.get("drive") is not None}
    names = [name for name, _, _ in CROSSINGS]
    misses = []
    text = ["Crossing runs", "=============", "",
            "The block benches run once at the crossings of the specification's ranges of "
            "process, supply, temperature and passives that the four corners of CI leave out. "
            "Each runs on the same decks and cells as CI, from ``benches/crossings.toml``, which "
            "adds the crossings below as corners. " + drawn_text(drawn) +
            " A figure marked as missed failed its row at that crossing.", "",
            f"This file is generated by ``benches/crossings.py`` (``make crossings``). "
            f"The run started on {started} and ran each bench with the command "
            "``signoff sim benches/crossings.toml BENCH --corner CROSSING "
            "--out build/crossings/CROSSING-BENCH``, with ``--samples 0`` for rx_offset. The "
            "transmitter's benches ran again at DRV 0 and 3 with ``--at drv=N`` added and "
            "``-drvN`` at the end of the folder's name; every other run is at DRV 2.", "",
            "Corners", "-------", ""]

    # crossing settings
    lines = []
    for name, benches, reason in CROSSINGS:
        corner = corners[name]
        passives = corner.get("res", "typ")
        lines.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                      passives, ", ".join(benches), reason])
    text += table(["Crossing", "Process", "VDD", "Temperature", "res, cap", "Benches", "Reason"],
                  lines)

    # rows at each crossing
    text += ["Rows", "----", "",
             "Every row of the specification and the project without its own corner list is "
             "held at each crossing where its bench ran. Each cell gives the worst value. "
             "Rows that name their own corners or a PE setting are not applied. The offset rows "
             "name the four corners for their mismatch runs, so the nominal offset at each crossing "
             "stands in the rx_offset table below, at the deck's 0.2 V common mode.", ""]
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells = []
        used = False
        for name in names:
            result = results_at.get((bench, name))
            if result is None or not applies(row, bench):
                cells.append("")
                continue
            used = True
            cells.append(row_cell(row, result, name, misses))
        if used:
            lines.append([row["name"], limit_text(row)] + cells)
    text += table(["Row", "Limit"] + names, lines)

    # rows at the ends of DRV's range
    tx_names = [name for name, benches, _ in CROSSINGS if set(DRIVEN) & set(benches)]
    text += ["Rows at DRV 0 and 3", "-------------------", "",
             "The transmitter's benches ran again at DRV 0 and 3. The rows set at every DRV "
             "setting are held on them, with two windows that follow DRV on tx_dc: Vod within "
             "25 percent of (2 + DRV) x 50 mV and the common mode in 0.15 to 0.25 V, as the rows "
             "tx_vod_drv and tx_vcm_drv give them. The other figures are in the tables below.", ""]
    lines = []
    for drive in DRIVES:
        for row in (drive_rows(rows, drive) if driven_at else []):
            bench = row["figure"].split(".")[0]
            cells = []
            for name in tx_names:
                result = driven_at.get((bench, name, drive))
                # signoff sim does not hold the derived windows, so no agreement is asked for
                cells.append("" if result is None else
                             row_cell(row, result, f"{name}, DRV {drive}", misses, agreement=False))
            lines.append([f"{row['name']} ({row['figure']})", f"DRV {drive}", limit_text(row)] + cells)
    text += table(["Row", "Setting", "Limit"] + tx_names, lines)

    # level at the receiver pins from the bridge current and the termination
    text += ["Level at the receiver pins", "--------------------------", "",
             "The settled level at the receiver pins is the bridge current times the "
             "termination. The bridge current is tx_dc's vod_mv over its 100 ohm bench load, "
             "and the termination is rx_term's term_ohm at the same crossing. Both polarities "
             "are combined, so each level is the extreme of the products.", ""]
    lines = []
    for name in names:
        level = pin_level(results_at.get(("tx_dc", name)), results_at.get(("rx_term", name)))
        if level is None:
            continue
        low, high = level
        inside = LEVEL_WINDOW[0] <= low and high <= LEVEL_WINDOW[1]
        if not inside:
            misses.append(f"level at the receiver pins at {name}: {low:.1f} to {high:.1f} mV, "
                          f"outside {LEVEL_WINDOW[0]:g} to {LEVEL_WINDOW[1]:g} mV")
        lines.append([name, f"{low:.1f}", f"{high:.1f}", "within" if inside else "outside"])
    text += table(["Crossing", "Least level (mV)", "Greatest level (mV)",
                   "150 to 250 mV window"], lines)

    # failures
    text += ["Failures", "--------", ""]
    if misses:
        text += ["A failure of a gating row that is not mended is listed in ``signoff/pending``. A stretch row gates nothing, and CI prints its miss with its reason.", ""]
        text += [f"* {miss}" for miss in dict.fromkeys(misses)] + [""]
    else:
        text += ["Every row held at every crossing, and every run gave its figures.", ""]

    # every figure of each bench
    text += ["Figures", "-------", "",
             "Every figure that each bench echoed, with both values where a bench prints two "
             "(for example one for each polarity).", ""]
    for bench in TRANSMITTER + RECEIVER:
        runs = {name: results_at[(bench, name)] for name in names if (bench, name) in results_at}
        text += figure_table(bench, runs)
    for drive in DRIVES:
        for bench in DRIVEN:
            runs = {name: driven_at[(bench, name, drive)] for name in names
                    if (bench, name, drive) in driven_at}
            text += figure_table(f"{bench} at DRV {drive}", runs)

    path.write_text("\n".join(text).rstrip() + "\n")
    return list(dict.fromkeys(misses))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--document", default=DOCUMENT)
    arguments = parser.parse_args()

    # read the crossings and the rows
    with open(ROOT / CONFIGURATION, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    missing = [name for name, _, _ in CROSSINGS if name not in corners]
    if missing:
        print(f"Error: crossings missing from {CONFIGURATION}: {', '.join(missing)}")
        return 1
    rows = load_rows(ROOT / CONFIGURATION)

    # run every bench at every crossing, a fixed list of jobs
    jobs = [(bench, name, None) for name, benches, _ in CROSSINGS for bench in benches]
    jobs += [(bench, name, drive) for drive in DRIVES for name, benches, _ in CROSSINGS
             for bench in benches if bench in DRIVEN]
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    print(f"crossings: {len(jobs)} runs, {PARALLEL} at a time", flush=True)
    progress = {"lock": threading.Lock(), "done": 0}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(run_one, job, progress, len(jobs)) for job in jobs]
        results = [future.result() for future in futures]

    # write the document
    drawn = drawn_cells(ROOT / CONFIGURATION)
    misses = write_document(ROOT / arguments.document, corners, results, rows, started, drawn)
    print(f"crossings: wrote {arguments.document}")
    for miss in misses:
        print(f"crossings: {miss}")

    # a stretch row gates nothing here either
    return 1 if any("(stretch)" not in miss for miss in misses) else 0


if __name__ == "__main__":
    sys.exit(main())
