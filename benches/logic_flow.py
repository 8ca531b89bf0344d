#!/usr/bin/env python3
# slvs_bist flow results and slack
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "slvs_bist"
PLATFORM = "ihp-sg13g2"

# Liberty of each corner, as the platform sets SLOW_LIB_FILES and FAST_LIB_FILES
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

RESULT_FILES = ["6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v", "6_final.gds"]
LOG_FILES = ["5_2_route.log", "6_report.log"]
REPORT_FILES = ["5_route_drc.rpt", "6_drc.lyrdb"]

SOURCE_GLOBS = ["rtl/*.sv", "flow/*"]
SOURCE_EXCLUDED = {"rtl/slvs_bist_cosim.sv", "rtl/slvs_bist_cosim_pair.sv"}

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def progress(message):
    print(f"logic_flow: {message}", file=sys.stderr, flush=True)


# Route and DRC reports

def parse_route_log(text):
    if "DRT-0198" not in text or "Complete detail routing" not in text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    return int(counts[-1])


def parse_route_drc(text):
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if text.strip() and count == 0:
        raise FlowError("route DRC report holds no violation entries")
    return count


def is_chip_density_rule(description):
    # Density and coverage rules are judged on the whole die after its fill, and
    # a block without fill always breaks them.
    lowered = description.lower()
    return "density" in lowered or "coverage" in lowered


def parse_drc_database(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC database unreadable: {error}") from None
    if root.tag != "report-database":
        raise FlowError("DRC database has no report-database root")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowError("DRC database has no categories or items")

    descriptions = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name:
            descriptions[name] = category.findtext("description") or ""

    violations = 0
    density = {}
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in descriptions:
            raise FlowError(f"DRC item of unknown category '{name}'")
        if is_chip_density_rule(descriptions[name]):
            density[name] = density.get(name, 0) + 1
        else:
            violations += 1
    return violations, density


# Static timing

def parse_sta_log(text):
    for line in text.splitlines():
        if "[ERROR" in line or line.startswith("Error"):
            raise FlowError(f"STA error: {line.strip()[:80]}")

    partial = re.search(r"Found (\d+) partially unannotated drivers\.", text)
    unannotated = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text)
    if partial is None or unannotated is None:
        raise FlowError("no parasitic annotation report")
    if int(partial.group(1)) != 0:
        raise FlowError(f"{partial.group(1)} drivers partly without parasitics")
    # CTS dummy loads drive nothing, so the SPEF has no net for them
    drivers = unannotated.group(2).split()
    if len(drivers) != int(unannotated.group(1)):
        raise FlowError("unannotated driver list does not match its count")
    missing = [pin for pin in drivers if not pin.startswith("clkload")]
    if missing:
        raise FlowError(f"drivers without parasitics: {' '.join(missing[:5])}")

    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"worst {kind} slack not reported once")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack unreadable: {found[0]}") from None
        if value != value or abs(value) > 1e3:
            raise FlowError(f"worst {kind} slack out of range: {found[0]}")
        slack[kind] = value
    return slack["max"], slack["min"]


def run_sta(corner, results, liberty, out_dir, openroad):
    script = out_dir / f"sta_{corner}.tcl"
    log = out_dir / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(
        odb=results / "6_final.odb", liberty=liberty, sdc=results / "6_final.sdc",
        spef=results / "6_final.spef"))
    command = [openroad, "-no_init", "-no_splash", "-exit", str(script)]
    try:
        completed = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad at {corner}: {error}") from None
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise FlowError(f"openroad at {corner} exited with {completed.returncode}, see {log}")
    return parse_sta_log(completed.stdout + completed.stderr)


# Freshness of the flow's results

def newest_source(root):
    sources = []
    for pattern in SOURCE_GLOBS:
        for path in root.glob(pattern):
            if path.is_file() and path.relative_to(root).as_posix() not in SOURCE_EXCLUDED:
                sources.append(path)
    if not sources:
        raise FlowError("no flow sources found")
    return max(sources, key=lambda path: path.stat().st_mtime)


def check_results(root, work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    needed = ([results / name for name in RESULT_FILES] + [logs / name for name in LOG_FILES]
              + [reports / name for name in REPORT_FILES])
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise FlowError(f"missing flow output: {', '.join(missing)}")
    empty = [str(path) for path in needed
             if path.stat().st_size == 0 and path.name != "5_route_drc.rpt"]
    if empty:
        raise FlowError(f"empty flow output: {', '.join(empty)}")

    source = newest_source(root)
    oldest = min(needed, key=lambda path: path.stat().st_mtime)
    if oldest.stat().st_mtime <= source.stat().st_mtime:
        raise FlowError(f"{oldest.name} is older than {source.relative_to(root)}, run make flow")

    spef = (results / "6_final.spef").read_text(errors="replace")
    if f'*DESIGN "{DESIGN}"' not in spef or "*D_NET" not in spef:
        raise FlowError("6_final.spef holds no nets of the design")
    return results, logs, reports


def main():
    parser = argparse.ArgumentParser(description="Judge the stock flow's results of slvs_bist.")
    parser.add_argument("--work", default="build/flow", help="WORK_HOME of the flow")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow-dev/logic_flow"))
    arguments = parser.parse_args()

    root = Path.cwd()
    work = Path(arguments.work).resolve()
    out_dir = Path(arguments.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "")
    openroad = os.environ.get("OPENROAD_EXE", "openroad")

    try:
        # Check the results
        progress(f"checking the results under {work}")
        results, logs, reports = check_results(root, work)

        # Count routing violations
        routed = parse_route_log((logs / "5_2_route.log").read_text(errors="replace"))
        reported = parse_route_drc((reports / "5_route_drc.rpt").read_text(errors="replace"))
        if routed != reported:
            raise FlowError(f"route log gives {routed} violations, its report {reported}")
        drc, density = parse_drc_database((reports / "6_drc.lyrdb").read_text(errors="replace"))
        progress(f"detailed route {routed}, KLayout DRC {drc}")
        if density:
            rules = ", ".join(sorted(density))
            progress(f"chip density rules left to the die's fill: {rules}")

        # Time each corner alone
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")
        slacks = {}
        for corner, name in CORNER_LIBERTY.items():
            liberty = Path(flow_home) / "platforms" / PLATFORM / "lib" / name
            if not liberty.is_file():
                raise FlowError(f"missing Liberty {liberty}")
            progress(f"STA at the {corner} corner")
            slacks[corner] = run_sta(corner, results, liberty, out_dir, openroad)
    except (FlowError, OSError) as error:
        progress(f"failed: {error}")
        return 1

    print(f"route_violations = {routed + drc}")
    for corner in CORNER_LIBERTY:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
