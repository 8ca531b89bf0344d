#!/usr/bin/env python3
"""Transmitter levels against IBIAS"""

import argparse
import datetime
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import (ROOT, RunError, drawn_cells, drawn_text, judge, limit_text,  # noqa: E402
                       load_rows, run_sim, table)

CONFIGURATION = "signoff/monlvs.toml"
BENCH = "tx_dc"
DOCUMENT = "doc/ibias-sweep-runs.rst"
OUT = "build/ibias-sweep"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CURRENTS_UA = [40, 45, 50, 55, 60]
NOMINAL_UA = 50

# figures held to their rows, each printed once for each polarity
FIGURES = ["vod_mv", "vcm_v"]
POLARITIES = 2

PARALLEL = 3


def command(corner, current):
    return ["signoff", "sim", CONFIGURATION, BENCH, "--corner", corner,
            "--at", f"ibias={current}u", "--out", f"{OUT}/{corner}-{current}u"]


def window_rows(rows):
    """The row of each windowed figure, in the order of FIGURES."""
    found = {row["figure"]: row for row in rows if "min" in row and "max" in row}
    missing = [name for name in FIGURES if f"{BENCH}.{name}" not in found]
    if missing:
        raise RunError(f"no window for {', '.join(missing)} in {CONFIGURATION}")
    return [found[f"{BENCH}.{name}"] for name in FIGURES]


def check(result, rows):
    """Each figure's values and whether both lie in its window, or RunError."""
    if "error" in result:
        raise RunError(result["error"])
    checked = []
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        values = result["figures"].get(name, [])
        if len(values) != POLARITIES:
            raise RunError(f"{name} printed {len(values)} times, not once for each polarity")
        _, status = judge(row, {name: values})
        checked.append((values, status == "met"))
    return checked


def holding_range(outcomes):
    """Least and greatest IBIAS around the nominal at which every corner held, or None.

    outcomes maps (corner, current) to True (held), False (outside) or None (failed run).
    """
    holds = {current: all(outcomes.get((corner, current)) is True for corner in CORNERS)
             for current in CURRENTS_UA}
    if not holds.get(NOMINAL_UA):
        return None
    index = CURRENTS_UA.index(NOMINAL_UA)
    low = high = index
    while low > 0 and holds[CURRENTS_UA[low - 1]]:
        low -= 1
    while high < len(CURRENTS_UA) - 1 and holds[CURRENTS_UA[high + 1]]:
        high += 1
    return CURRENTS_UA[low], CURRENTS_UA[high]


def range_text(span):
    if span is None:
        return (f"The windows do not hold at every corner even at the nominal {NOMINAL_UA} uA, "
                "so no IBIAS range can be given from this run.")
    low, high = span
    step = CURRENTS_UA[1] - CURRENTS_UA[0]
    text = [f"Both windows hold at every corner for IBIAS from {low} to {high} uA."]
    for edge, end, side in ((low, CURRENTS_UA[0], "lower"), (high, CURRENTS_UA[-1], "upper")):
        if edge == end:
            text.append(f"The {side} edge is the end of the sweep, so the {side} limit was "
                        "not searched.")
        else:
            text.append(f"The {side} limit lies within {step} uA beyond {edge} uA, the last "
                        "point that held.")
    return " ".join(text)


def values_text(values, digits):
    return " and ".join(f"{value:.{digits}f}" for value in values)


def write_document(path, results, rows, started, drawn=()):
    """Write the record and return the failures and the range that holds."""
    outcomes = {}
    lines = []
    failures = []
    for corner in CORNERS:
        for current in CURRENTS_UA:
            result = results[(corner, current)]
            try:
                (vod, vod_in), (vcm, vcm_in) = check(result, rows)
            except RunError as error:
                outcomes[(corner, current)] = None
                failures.append(f"{corner} at {current} uA failed: {error}")
                lines.append([corner, str(current), "failed", "", "failed", ""])
                continue
            outcomes[(corner, current)] = vod_in and vcm_in
            missed = {row["name"] for row, within in zip(rows, (vod_in, vcm_in)) if not within}
            if missed != set(result["missed"]) & {row["name"] for row in rows}:
                failures.append(f"{corner} at {current} uA: signoff sim and this script "
                                "disagree on the windows")
            lines.append([corner, str(current),
                          values_text(vod, 1),
                          "within" if vod_in else "outside",
                          values_text(vcm, 4),
                          "within" if vcm_in else "outside"])
    span = holding_range(outcomes)
    vod_row, vcm_row = rows

    text = ["IBIAS sweep runs", "================", "",
            "VREF is one cascoded unit of IBIAS into 4 kohm of rppd, and the bridge current is "
            "40 units of it, so both the output common mode and Vod follow IBIAS. These runs "
            f"hold the transmitter's levels into 100 ohm to their windows (Vod "
            f"{limit_text(vod_row)}, common mode {limit_text(vcm_row)}) with IBIAS swept around "
            f"its nominal {NOMINAL_UA} uA at each corner of CI. " + drawn_text(drawn), "",
            f"This file is generated by ``benches/ibias_sweep.py`` (``make ibias-sweep``). The run "
            f"started on {started} and ran each point with the command ``signoff sim "
            f"{CONFIGURATION} {BENCH} --corner CORNER --at ibias=CURRENT --out "
            f"{OUT}/CORNER-CURRENT``, which overrides the ``ibias`` parameter of "
            "``benches/supply.inc``. Every run went in one ngspice thread, "
            f"{PARALLEL} at a time.", "",
            "Range", "-----", "", range_text(span), ""]

    # corner against current
    summary = []
    for corner in CORNERS:
        cells = []
        for current in CURRENTS_UA:
            outcome = outcomes[(corner, current)]
            cells.append("failed" if outcome is None else ("within" if outcome else "outside"))
        summary.append([corner] + cells)
    text += table(["Corner"] + [f"{current} uA" for current in CURRENTS_UA], summary)

    # every figure
    text += ["Figures", "-------", "",
             "Each cell gives both polarities, TXP high first. A point is within when both "
             "values of both figures lie inside their windows.", ""]
    text += table(["Corner", "IBIAS (uA)", "Vod (mV)", "Vod window", "Common mode (V)",
                   "Common-mode window"], lines)

    # failed runs
    text += ["Failures", "--------", ""]
    if failures:
        text += [f"* {failure}" for failure in failures] + [""]
    else:
        text += ["Every run gave its figures.", ""]

    path.write_text("\n".join(text).rstrip() + "\n")
    return failures, span


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--document", default=DOCUMENT)
    arguments = parser.parse_args()

    # read the windows before any run
    try:
        rows = window_rows(load_rows(ROOT / CONFIGURATION))
    except RunError as error:
        print(f"Error: {error}")
        return 1

    # clear old runs so that none of them is read again
    shutil.rmtree(ROOT / OUT, ignore_errors=True)

    # run every corner at every current
    jobs = [(corner, current) for corner in CORNERS for current in CURRENTS_UA]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"ibias-sweep: {len(jobs)} runs of {BENCH}, {PARALLEL} at a time", flush=True)
    progress = {"lock": threading.Lock(), "done": 0}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {job: pool.submit(run_sim, command(*job), ROOT / OUT / f"{job[0]}-{job[1]}u",
                                    BENCH, f"{job[0]}, {job[1]} uA", progress, len(jobs))
                   for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    # write the record
    drawn = drawn_cells(ROOT / CONFIGURATION)
    failures, span = write_document(ROOT / arguments.document, results, rows, started, drawn)
    print(f"ibias-sweep: wrote {arguments.document}")
    for failure in failures:
        print(f"ibias-sweep: {failure}")
    print("ibias-sweep: " + range_text(span))
    return 1 if failures or span is None else 0


if __name__ == "__main__":
    sys.exit(main())
