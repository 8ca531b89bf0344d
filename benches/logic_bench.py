#!/usr/bin/env python3
"""slvs_bist logic bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tb" / "slvs_bist_tb.sv"
RESET_BENCH = ROOT / "tb" / "slvs_bist_reset_tb.sv"
INCLUDE = ROOT / "tb"
LOG = "logic_bench.log"

CASES = [
    "generator_prbs7",
    *[f"loopback_latency{latency}" for latency in range(1, 8)],
    "rxd_low",
    "rxd_high",
    "rxd_inverted",
    "flip_plain",
    "flip_after_ones",
    "flip_after_zeros",
    "flip_in_fill",
    "flip_two_apart",
    "err_count_saturates",
    "pass_falls_at_error",
    "reset_mid_run",
]

# TXD, ERR_COUNT[7:0] and PASS
OUTPUT_BITS = 10

# Icarus takes well under a second for either testbench, so these only catch a hang
COMPILE_TIMEOUT_S = 300
RUN_TIMEOUT_S = 600

CASE_LINE = re.compile(r"case (\w+) (pass|fail: (.+))")
COUNT_LINE = re.compile(r"cases run (\d+)")
RESET_LINE = re.compile(r"reset (unknown_before|unknown_outputs) (\d+)")

# An initial block or an initialised variable would hide the reset test's X
INITIALISED = re.compile(
    r"^\s*(initial\b|(logic|reg|bit|int|integer|byte)\b[^;()]*=)", re.MULTILINE)


class BenchError(Exception):
    """A testbench that did not run to a readable end."""


def progress(message):
    print(f"logic_bench: {message}", file=sys.stderr, flush=True)


def parse_cases(text, expected=CASES):
    """Names of the failed cases, with their reasons, from the testbench's output."""
    results = {}
    count = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("cases"):
            match = COUNT_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"line {number}: unreadable count '{line}'")
            if count is not None:
                raise BenchError(f"line {number}: a second count of cases")
            count = int(match.group(1))
        elif line.startswith("case"):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"line {number}: unreadable case line '{line}'")
            name = match.group(1)
            if name not in expected:
                raise BenchError(f"line {number}: unknown case {name}")
            if name in results:
                raise BenchError(f"line {number}: case {name} reported twice")
            if count is not None:
                raise BenchError(f"line {number}: case {name} after the count of cases")
            results[name] = match.group(3)

    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"no result for {len(missing)} case(s): {', '.join(missing)}")
    if count is None:
        raise BenchError("no count of cases, so the testbench did not finish")
    if count != len(expected):
        raise BenchError(f"the testbench ran {count} cases, {len(expected)} are expected")
    return {name: reason for name, reason in results.items() if reason is not None}


def parse_reset(text):
    """Output bits left unknown after reset, from the reset test's output."""
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("reset"):
            continue
        match = RESET_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"line {number}: unreadable reset line '{line}'")
        name, value = match.group(1), int(match.group(2))
        if name in values:
            raise BenchError(f"line {number}: {name} reported twice")
        if value > OUTPUT_BITS:
            raise BenchError(f"line {number}: {value} unknown bits, the outputs have {OUTPUT_BITS}")
        values[name] = value

    for name in ("unknown_before", "unknown_outputs"):
        if name not in values:
            raise BenchError(f"no {name} line, so the reset test did not finish")

    # A test whose outputs were known before any reset shows nothing
    if values["unknown_before"] == 0:
        raise BenchError("every output was known before reset, so the registers did not start unknown")
    return values["unknown_outputs"]


def initialised_rtl(sources):
    """Lines of the RTL that give a variable a value without reset."""
    found = []
    for source in sources:
        text = source.read_text()
        for match in INITIALISED.finditer(text):
            line = text.count("\n", 0, match.start()) + 1
            found.append(f"{source.name}:{line}")
    return found


def run(command, log, timeout, what):
    """Run a command, append its output to the log, and return its standard output."""
    log.write(f"$ {' '.join(str(part) for part in command)}\n")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        log.write(f"stopped after {timeout} s\n")
        raise BenchError(f"{what} did not finish within {timeout} s") from None
    log.write(result.stdout)
    log.write(result.stderr)
    log.write(f"exit status {result.returncode}\n\n")
    log.flush()
    if result.returncode != 0:
        raise BenchError(f"{what} exited with status {result.returncode}")
    return result.stdout


def bench(out):
    out.mkdir(parents=True, exist_ok=True)

    # Check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = sorted(RTL.glob("*.sv"))
    if not any(source.name == "slvs_bist.sv" for source in sources):
        raise BenchError(f"no slvs_bist.sv in {RTL}")
    for testbench in (BENCH, RESET_BENCH):
        if not testbench.is_file():
            raise BenchError(f"{testbench} is missing")
    found = initialised_rtl(sources)
    if found:
        raise BenchError(f"the RTL initialises variables at {', '.join(found)}")

    with open(out / LOG, "w") as log:
        # Compile both testbenches
        outputs = {}
        for testbench, top in ((BENCH, "slvs_bist_tb"), (RESET_BENCH, "slvs_bist_reset_tb")):
            image = out / f"{top}.vvp"
            progress(f"compiling {testbench.name}")
            command = ["iverilog", "-g2012", "-Wall", "-I", str(INCLUDE), "-s", top, "-o", image,
                       testbench, *sources]
            run(command, log, COMPILE_TIMEOUT_S, f"iverilog on {testbench.name}")

            # Run it
            progress(f"running {top}")
            outputs[top] = run(["vvp", "-n", image], log, RUN_TIMEOUT_S, f"vvp {image.name}")

    failed = parse_cases(outputs["slvs_bist_tb"])
    unknown = parse_reset(outputs["slvs_bist_reset_tb"])
    for name, reason in failed.items():
        progress(f"case {name} failed: {reason}")
    progress(f"{len(CASES) - len(failed)} of {len(CASES)} cases passed,"
             f" {unknown} output bit(s) unknown after reset, log in {out / LOG}")
    return len(failed), unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the slvs_bist testbenches in Icarus Verilog.")
    parser.add_argument("--out", help="work folder when $SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        parser.error("give --out, or run under signoff with $SIGNOFF_DIR set")
    try:
        failures, unknown = bench(Path(folder).resolve())
    except BenchError as error:
        progress(f"failed: {error}")
        return 1

    # Print figures
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
