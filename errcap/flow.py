"""The sequencer through the stock OpenROAD flow, timed at the slow and the fast corner."""
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraints.sdc"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 10
TIMING_MINUTES = 3

# clock_tree_synthesis leaves its dummy loads with unconnected outputs, which no SPEF can annotate, so
# the script lists every unconnected output and only those may lack parasitics
TIMING_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation -report_unannotated
foreach instance [[ord::get_db_block] getInsts] {{
  foreach term [$instance getITerms] {{
    if {{[$term isOutputSignal] && [$term getNet] eq "NULL"}} {{
      puts "floating [$instance getName]/[[$term getMTerm] getName]"
    }}
  }}
}}
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log, minutes, **options):
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True,
                                   **options)
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def make_command(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def flow_variables(flow_home, work, environment, names):
    result = subprocess.run(make_command(flow_home, work, "-s", *(f"print-{name}" for name in names)),
                            capture_output=True, text=True, timeout=120, env=environment)
    if result.returncode != 0:
        raise FlowError(f"make print- failed: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return found


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: the last count in its log, which must agree with its report."""
    if "Complete detail routing" not in route_log:
        raise FlowError("the detailed-route log does not reach the end of routing")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    count = int(counts[-1])
    listed = 0
    for line in drc_report.splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            listed += 1
        elif not text.startswith(("srcs:", "bbox =", "bbox=", "comment:")):
            raise FlowError(f"unread line in the DRC report: {text}")
    if listed != count:
        raise FlowError(f"the DRC report lists {listed} violations, the router's log {count}")
    return count


def parasitics_missing(timing_log):
    """Driver pins that the SPEF left without parasitics, as OpenSTA lists them."""
    lines = timing_log.splitlines()
    heads = [index for index, line in enumerate(lines) if re.fullmatch(r"Found \d+ unannotated drivers\.", line)]
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.$", timing_log, re.MULTILINE)
    if len(heads) != 1 or len(partial) != 1:
        raise FlowError("the timing log has no parasitic annotation report")
    if int(partial[0]) != 0:
        raise FlowError(f"{partial[0]} drivers are partly without parasitics")
    count = int(lines[heads[0]].split()[1])
    pins = [line.strip() for line in lines[heads[0] + 1:heads[0] + 1 + count]]
    if len(pins) != count or not all(line.startswith(" ") for line in lines[heads[0] + 1:heads[0] + 1 + count]):
        raise FlowError("the list of drivers without parasitics is cut short")
    return set(pins)


def worst_slacks(timing_log):
    """Worst setup and hold slack (ns) from one corner's OpenSTA log."""
    for line in timing_log.splitlines():
        if line.startswith(("[ERROR", "Error")):
            raise FlowError(f"timing: {line.strip()}")
    unannotated = parasitics_missing(timing_log)
    floating = set(re.findall(r"^floating (\S+)$", timing_log, re.MULTILINE))
    if unannotated - floating:
        raise FlowError(f"no parasitics on {', '.join(sorted(unannotated - floating))}")
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", timing_log, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {side} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {side} slack is not a number: {found[0]}")
        if not math.isfinite(value):
            raise FlowError(f"worst {side} slack is {found[0]}: no constrained path")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME must name an OpenROAD-flow-scripts flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT must name the open_pdks install that holds sky130A")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir, "flow") if signoff_dir else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # KLayout and Yosys keep settings and history under HOME, and the flow's layout plots need a Qt
    # runtime folder, so the tools get folders of the run's own; the flow's make must not inherit the
    # flags of a make that started this script
    home = work / "home"
    home.mkdir()
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(HOME=str(home), XDG_RUNTIME_DIR=str(runtime))

    # stock flow
    run(make_command(flow_home, work, "-j1", "finish"), work / "make.log", FLOW_MINUTES, env=environment)
    folders = flow_variables(flow_home, work, environment,
                             ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(folders["RESULTS_DIR"])
    route_log = read_report(Path(folders["LOG_DIR"], "5_2_route.log"))
    drc_report = read_report(Path(folders["REPORTS_DIR"], "5_route_drc.rpt"))
    figures = {"route_violations": route_violations(route_log, drc_report)}

    # sign-off timing, one corner a session
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    for corner in CORNERS:
        liberty = folders[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner: expected one Liberty file, got {liberty}")
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING_SCRIPT.format(liberty=liberty[0], odb=results / "6_final.odb", sdc=SDC,
                                               spef=results / "6_final.spef"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)], log, TIMING_MINUTES,
            cwd=work, env=environment)
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = worst_slacks(read_report(log))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
