"""Flow bench: the controller through the stock OpenROAD flow, timed on its own at the slow and fast corners."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "mahclk_ctrl"
PLATFORM = "asap7"
TOOLS = ["make", "yosys", "openroad", "klayout"]

# sign-off runs this bench beside ngspice benches that fill the other cores
CORES = 2

# corner and the flow's variable that lists its Liberty files
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# a slack this large means that no constrained path was found
NO_PATH_PS = 1e9


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} reads {text!r}")
    return value


def last(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what}")
    return found[-1]


# readers of the flow's own logs and reports

def route_violations(log):
    """DRC violations that the detailed router left at its last pass."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router did not complete")
    return int(last(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, "violation count of the detailed router"))


def drc_entries(report):
    """Violations listed in the router's DRC report (empty when clean)."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not entries:
        raise FlowError("the DRC report lists no violation it can be read as")
    return entries


def antenna_violations(log):
    """Nets and pins that break the antenna rule at the last check of the route log."""
    nets = int(last(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, "antenna net count in the route log"))
    pins = int(last(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", log, "antenna pin count in the route log"))
    return nets, pins


def cell_usage(log):
    """Cells of the final design besides fill and tap cells, from report_cell_usage."""
    if "Cell type report:" not in log:
        raise FlowError("no cell type report in the final report")
    section = log.rsplit("Cell type report:", 1)[1].splitlines()[1:]
    counts = {}
    for line in section:
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\S+)\s*", line)
        if not row:
            break
        counts[row.group(1)] = int(row.group(2))
    if "Total" not in counts:
        raise FlowError("the cell type report has no total")
    cells = counts.pop("Total")
    if cells != sum(counts.values()):
        raise FlowError(f"the cell type report's total {cells} is not the sum of its rows")
    return cells - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def design_area(log):
    """Standard-cell area in um^2 (fill cells aside) and utilisation in %, from report_design_area."""
    area, utilisation = last(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", log, "design area in the final report")
    return number(area, "design area"), number(utilisation, "utilisation")


def corner_power(report):
    """Total power in mW at each corner, from the finish report's report_power."""
    if "finish report_power" not in report:
        raise FlowError("no report_power section in the finish report")
    section = report.rsplit("finish report_power", 1)[1]
    power = {}
    for corner, table in re.findall(r"^Corner: (\S+)\s*\n(.*?)(?=^Corner: |^=====|\Z)", section, re.MULTILINE | re.DOTALL):
        total = last(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%\s*$", table, f"total power at {corner}")
        power[corner] = number(total, f"total power at {corner}") * 1e3
    for corner in CORNERS:
        if corner not in power:
            raise FlowError(f"no power at the {corner} corner in the finish report")
    return power


def printed_variables(text):
    """Variables printed by the flow's print-NAME targets."""
    found = dict(re.findall(r"^([A-Z_]+): (.*)$", text, re.MULTILINE))
    for name in CORNERS.values():
        if not found.get(name, "").split():
            raise FlowError(f"the flow printed no {name}")
    return {name: found[name].split() for name in CORNERS.values()}


# readers of the bench's own STA

def worst_slacks(log):
    """Worst setup and hold slack in ps from one corner's report_worst_slack."""
    units = re.findall(r"^\s*time (\S+)\s*$", log, re.MULTILINE)
    if units != ["1ps"]:
        raise FlowError(f"the timer's time unit reads {units}, not 1ps")
    slacks = []
    for side, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} worst {check} slack lines in the timing log, not one")
        slack = number(found[0], f"worst {check} slack")
        if abs(slack) >= NO_PATH_PS:
            raise FlowError(f"worst {check} slack {found[0]}: no constrained path")
        slacks.append(slack)
    return tuple(slacks)


def summary(slacks):
    """Sign-off figures from each corner's (setup, hold): the worse corner for each, and every corner's own."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no timing at the {', '.join(missing)} corner")
    figures = {
        "setup_slack_ps": min(setup for setup, _ in slacks.values()),
        "hold_slack_ps": min(hold for _, hold in slacks.values()),
    }
    for corner, (setup, hold) in slacks.items():
        figures[f"setup_slack_{corner}_ps"] = setup
        figures[f"hold_slack_{corner}_ps"] = hold
    return figures


# runs

def failure_line(text):
    """The first line of a failed run that names an error, else its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not re.match(r"make(\[\d+\])?: (Entering|Leaving)", line)]
    errors = [line for line in lines if re.search(r"\berror\b|\*\*\*", line, re.IGNORECASE)]
    return (errors[:1] or lines[-1:] or ["no output"])[0][:300]


def flow_command(flow_home, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]


def run_flow(flow_home, folder):
    if WORK.exists():
        shutil.rmtree(WORK)
    log = folder / "flow.log"
    with open(log, "w") as output:
        code = subprocess.run(flow_command(flow_home), stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code:
        reason = failure_line(log.read_text(errors="replace"))
        raise FlowError(f"the flow stopped with exit {code}: {reason}")


def liberty_files(flow_home):
    run = subprocess.run(flow_command(flow_home, *(f"print-{name}" for name in CORNERS.values())) + ["-s"],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if run.returncode:
        raise FlowError(f"the flow could not list its Liberty files: {(run.stderr.strip().splitlines() or ['no output'])[-1]}")
    files = printed_variables(run.stdout)
    for name, paths in files.items():
        for path in paths:
            if not Path(path).is_file():
                raise FlowError(f"{name} names {path}, which does not exist")
    return {corner: files[name] for corner, name in CORNERS.items()}


def run_sta(corner, libraries, results, folder):
    log = folder / f"sta_{corner}.log"
    environment = dict(os.environ, MAHCLK_LIBERTY=" ".join(libraries), MAHCLK_ODB=str(results / "6_final.odb"),
                       MAHCLK_SPEF=str(results / "6_final.spef"), MAHCLK_SDC=str(SDC))
    with open(log, "w") as output:
        code = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(STA)], env=environment,
                              stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code:
        reason = failure_line(log.read_text(errors="replace"))
        raise FlowError(f"the timer stopped at the {corner} corner with exit {code}: {reason}")
    return worst_slacks(log.read_text())


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} was not written")
    return path.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the flow's folder")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    libraries = liberty_files(flow_home)

    # flow
    began = time.time()
    run_flow(flow_home, folder)
    wall = time.time() - began
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # violations
    route_log = read(logs / "5_2_route.log")
    drc = route_violations(route_log)
    listed = drc_entries(read(reports / "5_route_drc.rpt"))
    if listed != drc:
        raise FlowError(f"the router counted {drc} DRC violations and its report lists {listed}")
    antenna_nets, antenna_pins = antenna_violations(route_log)

    # timing, one corner a session
    slacks = {corner: run_sta(corner, libraries[corner], results, folder) for corner in CORNERS}
    figures = summary(slacks)

    final_log = read(logs / "6_report.log")
    cells = cell_usage(final_log)
    area, utilisation = design_area(final_log)
    power = corner_power(read(reports / "6_finish.rpt"))

    print(f"violations = {drc + antenna_nets}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:g}")
    print(f"utilisation_pct = {utilisation:g}")
    for corner, value in power.items():
        print(f"power_{corner}_mw = {value:.4f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
