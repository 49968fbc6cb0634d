#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW = PROJECT / "flow"
WORK = PROJECT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sequencer" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sequencer" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sequencer" / "base"

STDCELL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
TIMING_CORNERS = {
    "slow": STDCELL / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": STDCELL / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Power is read at the typical corner (sg13g2_stdcell_typ_1p20V_25C, 1.2 V, 25 C) with the 5 MHz
# clock of the SDC and OpenSTA's default activity.
POWER_LIB = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]


class FlowError(Exception):
    pass


# REPORT PARSERS

def _single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match, found {len(found)}")
    return found[0]


def _finite(text, what, limit=1e6):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read {text!r}") from None
    if not math.isfinite(value) or abs(value) >= limit:
        raise FlowError(f"{what}: {text!r} is not a timed figure")
    return value


def worst_slack_ns(log, kind):
    """Slack from OpenSTA's 'report_worst_slack -max' or '-min'."""
    text = _single(rf"^worst slack {kind} (\S+)\s*$", log, f"worst {kind} slack")
    return _finite(text, f"worst {kind} slack")


def total_power_mw(report):
    """Total of OpenSTA's report_power, whose figures are in watts."""
    if not re.search(r"Power \(Watts\)", report):
        raise FlowError("power report: no unit line")
    total = _single(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+[\d.]+%\s*$", report, "power total")
    value = _finite(total, "power total") * 1e3
    if value <= 0:
        raise FlowError(f"power total: {total} W")
    return value


def route_violations(drc_report, route_log):
    """Violations in the router's final report, held against the last count in its log."""
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("route log: no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"route report lists {listed} violations, its log counts {counts[-1]}")
    return listed


def antenna_violations(log):
    """Nets that break the antenna rule, from check_antennas."""
    return int(_single(r"\[INFO ANT-0002\] Found (\d+) net violations", log, "antenna check"))


def bench_figures(output):
    """Failures and unknown outputs that the logic bench prints under +figures."""
    failures = _single(r"^failures = (\d+)\s*$", output, "bench failures")
    unknown = _single(r"^unknown_outputs = (\d+)\s*$", output, "bench unknown outputs")
    return int(failures), int(unknown)


# STEPS

def run(command, log, env=None, cwd=PROJECT):
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"{Path(str(command[0])).name} failed ({result.returncode}), see {log}")
    return log.read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def build(cores):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    env = dict(os.environ)
    env["NUM_CORES"] = str(cores)
    # Yosys' abc hangs with a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    run(["make", "-f", Path(env["FLOW_HOME"]) / "Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}"], WORK / "orfs.log", env)


def openroad(task, lib, log, antenna_report=None):
    env = dict(os.environ)
    env.update(SEQUENCER_TASK=task, SEQUENCER_LIB=str(lib),
               SEQUENCER_ODB=str(RESULTS / "6_final.odb"),
               SEQUENCER_SPEF=str(RESULTS / "6_final.spef"),
               SEQUENCER_SDC=str(FLOW / "sequencer.sdc"))
    env.pop("SEQUENCER_ANTENNA_REPORT", None)
    if antenna_report:
        env["SEQUENCER_ANTENNA_REPORT"] = str(antenna_report)
    return run(["openroad", "-exit", "-no_init", "-threads", "1", FLOW / "timing.tcl"], log, env)


def gate_level(corrections):
    netlist = RESULTS / "6_final.v"
    read(netlist)
    for model in CELL_MODELS:
        read(model)
    image = WORK / "gate" / "sequencer_gate.vvp"
    run(["iverilog", "-g2012", "-o", image, PROJECT / "tests" / "logic" / "sequencer_tb.sv",
         netlist, *CELL_MODELS], WORK / "gate" / "compile.log")
    arguments = ["vvp", "-n", image, "+figures"]
    if corrections:
        arguments.append(f"+corrections={corrections}")
    return bench_figures(run(arguments, WORK / "gate" / "bench.log"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corrections", help="correction lines for the gate-level bench")
    parser.add_argument("--skip-build", action="store_true",
                        help="time and simulate the results of the last flow run")
    options = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    WORK.mkdir(parents=True, exist_ok=True)

    if not options.skip_build:
        build(os.environ.get("NUM_CORES") or len(os.sched_getaffinity(0)))

    violations = route_violations(read(REPORTS / "5_route_drc.rpt"), read(LOGS / "5_2_route.log"))

    setup, hold = [], []
    for corner, lib in TIMING_CORNERS.items():
        antenna_report = WORK / "antennas.rpt" if corner == "slow" else None
        log = openroad("timing", lib, WORK / f"timing_{corner}.log", antenna_report)
        setup.append(worst_slack_ns(log, "max"))
        hold.append(worst_slack_ns(log, "min"))
        if antenna_report:
            violations += antenna_violations(log)

    power = total_power_mw(openroad("power", POWER_LIB, WORK / "power_typ.log"))
    gate_failures, gate_unknown = gate_level(options.corrections)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"power_mw = {power:.5f}")
    print(f"gate_failures = {gate_failures}")
    print(f"gate_unknown_outputs = {gate_unknown}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
