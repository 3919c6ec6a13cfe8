#!/usr/bin/env python3
"""Calibration search through the stock OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SOURCES = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_cal"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# Toggles per clock cycle on every net and input. An Icarus run of the RTL
# counted 0.09 toggles per register and cycle over a calibration with random
# decisions (71 toggles on 33 registers in 24 cycles) and 0.08 while tracking
# a fixed target, so 0.15 stays an upper bound.
ACTIVITY = 0.15

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    """A report that is missing, incomplete or can't be read."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def section(text, name):
    """Lines between '== NAME' and the next marker."""
    lines = text.splitlines()
    try:
        start = lines.index(f"== {name}")
    except ValueError:
        raise ReportError(f"no section '{name}'") from None
    for index in range(start + 1, len(lines)):
        if lines[index].startswith("== "):
            return lines[start + 1:index]
    raise ReportError(f"section '{name}' is not closed")


def check_complete(text, what):
    """A report log must end its run and carry no warning or error."""
    if "== end" not in text.splitlines():
        raise ReportError(f"{what}: the report did not run to its end")
    for line in text.splitlines():
        if re.search(r"warning|error", line, re.IGNORECASE):
            raise ReportError(f"{what}: {line.strip()}")
    parasitics = " ".join(section(text, "parasitics"))
    counts = re.findall(r"Found (\d+) (?:partially )?unannotated drivers", parasitics)
    if len(counts) != 2:
        raise ReportError(f"{what}: parasitic annotation not reported")
    if any(int(count) for count in counts):
        raise ReportError(f"{what}: drivers without parasitics ({parasitics.strip()})")


def one_number(lines, pattern, what):
    found = [match for line in lines for match in [re.fullmatch(pattern, line.strip())] if match]
    if len(found) != 1:
        raise ReportError(f"expected one '{what}' line, found {len(found)}")
    return float(found[0].group(1))


def parse_timing(text, corner):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    check_complete(text, f"timing at {corner}")
    untimed = [line for line in section(text, "check_setup") if line.strip()]
    if untimed:
        raise ReportError(f"timing at {corner}: check_setup reports {untimed[0].strip()}")
    setup = one_number(section(text, "setup"), rf"worst slack max {NUMBER}", "worst slack max")
    hold = one_number(section(text, "hold"), rf"worst slack min {NUMBER}", "worst slack min")
    return setup, hold


def worst_slack(corners):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise ReportError("no timing corner was read")
    setup = min(values[0] for values in corners.values())
    hold = min(values[1] for values in corners.values())
    return setup, hold


def parse_route(log_text, drc_text):
    """Detailed-route violations, from the router's log and its DRC report."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("no violation count in the routing log")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and not listed:
        raise ReportError("the DRC report lists no violation it can be read for")
    if listed != logged:
        raise ReportError(f"the routing log counts {logged} violations, its DRC report {listed}")
    return logged


def parse_design(text):
    """Antenna net violations, logic cells and their area (um2)."""
    check_complete(text, "design report")
    design = section(text, "design")
    cells = one_number(design, r"logic cells (\d+)", "logic cells")
    area = one_number(design, rf"logic area {NUMBER} um2", "logic area")
    antennas = section(text, "antennas")
    nets = one_number(antennas, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna nets")
    one_number(antennas, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pins")
    if cells <= 0 or area <= 0:
        raise ReportError("the design report shows no cells")
    return int(nets), int(cells), area


def parse_power(text):
    """Total power (uW) from report_power."""
    check_complete(text, "power report")
    rows = section(text, "power")
    total = [line.split() for line in rows if line.split()[:1] == ["Total"]]
    if len(total) != 1 or len(total[0]) != 6:
        raise ReportError("no single Total row in the power report")
    try:
        internal, switching, leakage, watts = (float(value) for value in total[0][1:5])
    except ValueError:
        raise ReportError(f"unreadable Total row: {' '.join(total[0])}") from None
    if watts <= 0 or abs(internal + switching + leakage - watts) > 1e-3 * watts:
        raise ReportError(f"Total row does not add up: {' '.join(total[0])}")
    return watts * 1e6


def run(command, log, environment=None, cwd=None):
    """Run a command with its output in log; fail on a non-zero exit."""
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")


def run_flow(out, jobs, flow_home):
    """Run ORFS from synthesis to the final layout in out/orfs."""
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"sar_flow: running ORFS in {work}", flush=True)
    start = time.monotonic()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_SOURCES / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={jobs}", "finish"], out / "orfs.log")
    print(f"sar_flow: ORFS finished in {time.monotonic() - start:.0f} s", flush=True)
    return work


def report(kind, liberty, work, out, flow_home):
    """One openroad session on the routed design, logged to out/reports."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ)
    environment.update({
        "SAR_REPORT": kind,
        "SAR_LIBERTY": str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[liberty]),
        "SAR_ODB": str(results / "6_final.odb"),
        "SAR_SPEF": str(results / "6_final.spef"),
        "SAR_SDC": str(FLOW_SOURCES / "sar_cal.sdc"),
        "SAR_ACTIVITY": str(ACTIVITY),
    })
    log = out / "reports" / f"{kind}_{liberty}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"sar_flow: {kind} report at {liberty}", flush=True)
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_SOURCES / "report.tcl")],
        log, environment)
    return read_report(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_out = os.environ.get("SAR_FLOW_DIR") or os.environ.get("SIGNOFF_DIR") \
        or str(ROOT / "build" / "flow")
    parser.add_argument("--out", type=Path, default=Path(default_out), help="run folder")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        # check the tools
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        if not (flow_home / "Makefile").is_file():
            raise RuntimeError(f"no ORFS at {flow_home}")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"missing tool: {tool}")

        work = run_flow(out, args.jobs, flow_home)
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"

        # routing and antennas
        drc = parse_route(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))
        antennas, cells, area = parse_design(report("design", "typical", work, out, flow_home))

        # slack, each corner alone
        corners = {corner: parse_timing(report("timing", corner, work, out, flow_home), corner)
                   for corner in ("slow", "fast")}
        setup, hold = worst_slack(corners)

        # power at 4 MHz
        power = parse_power(report("power", "typical", work, out, flow_home))
    except (OSError, RuntimeError, ReportError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"sar_flow: {corner} setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns")
    print(f"sar_flow: {drc} routing violations, {antennas} antenna nets")
    print(f"route_violations = {drc + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"logic_area_um2 = {area:.1f}")
    print(f"logic_cells = {cells}")
    print(f"logic_power_uw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
