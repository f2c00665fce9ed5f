#!/usr/bin/env python3
# Sequencer through the OpenROAD flow

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
RUN = ROOT / "build" / "seq_flow"
SDC = FLOW_DIR / "elltag_seq.sdc"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
CORNERS = ["slow", "fast"]

# Every input must reach these outputs through a timed path
REQUIRED_PATHS = {
    ("en_h", "bgr_en"), ("en_h", "cmp_en"), ("en_h", "ldo_en"), ("en_h", "dis"),
    ("en_h", "pg"), ("ref_ok", "ldo_en"), ("ref_ok", "pg"), ("pg_raw", "pg"),
}
EXCEPTIONS = ("set_false_path", "set_multicycle_path", "set_max_delay", "set_min_delay",
              "set_disable_timing", "set_clock_groups", "set_case_analysis")


class FlowError(Exception):
    pass


def say(text):
    print(f"seq_flow: {text}", flush=True)


def check_exceptions(sdc):
    """Fail on a timing exception without a written sentence above it."""
    lines = sdc.read_text().splitlines()
    count = 0
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0] not in EXCEPTIONS:
            continue
        count += 1
        comment = []
        above = number - 1
        while above >= 0 and lines[above].lstrip().startswith("#"):
            comment.append(lines[above].lstrip("# ").strip())
            above -= 1
        if not any(text.endswith(".") and len(text.split()) >= 5 for text in comment):
            raise FlowError(f"{sdc.name} line {number + 1}: {words[0]} has no written reason above it")
    derates = re.findall(r"^\s*set_timing_derate\s+(-early|-late)\s+([0-9.]+)\s*$", "\n".join(lines), re.M)
    if sorted(derates) != [("-early", "0.95"), ("-late", "1.05")]:
        raise FlowError(f"{sdc.name} must derate by 0.95 early and 1.05 late, found {derates}")
    return count


def make(flow_home, target, log):
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"SEQ_ROOT={ROOT}", f"WORK_HOME={RUN}", "NUM_CORES=1", target]
    with open(log, "a") as stream:
        result = subprocess.run(command, cwd=RUN, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {target} failed with exit code {result.returncode}, see {log}")


def flow_variable(flow_home, name):
    command = ["make", "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"SEQ_ROOT={ROOT}", f"WORK_HOME={RUN}", f"print-{name}"]
    output = subprocess.run(command, cwd=RUN, capture_output=True, text=True).stdout
    match = re.search(rf"^{name}: (.+)$", output, re.M)
    if not match or not match.group(1).strip():
        raise FlowError(f"the flow does not define {name}")
    return match.group(1).split()


HAND_PLACED = (("sky130_fd_sc_hd__dlrtp_1", "u_ref_seen"), ("sky130_fd_sc_hd__nor2_1", "u_dis"))


def check_latch(netlist):
    """Fail unless the hand-placed REF_SEEN latch and dis gate are still the kit's cells."""
    for cell, instance in HAND_PLACED:
        if not re.search(rf"^\s*{cell}\s+{instance}\s*\(", netlist, re.M):
            raise FlowError(f"the final netlist has no {cell} {instance}")


def need(path):
    if not path.is_file():
        raise FlowError(f"report {path.relative_to(ROOT)} is missing")
    return path


def run_sta(corner, libs, results, log):
    if len(libs) != 1:
        raise FlowError(f"{corner} corner needs one Liberty file, found {libs}")
    environment = dict(os.environ, SEQ_ODB=str(need(results / "6_final.odb")), SEQ_LIB=libs[0],
                       SEQ_SDC=str(SDC), SEQ_SPEF=str(need(results / "6_final.spef")))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "seq_sta.tcl")]
    result = subprocess.run(command, cwd=RUN, env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout:
        raise FlowError(f"STA at the {corner} corner failed, see {log}")
    return result.stdout


def parse_sta(corner, output):
    timed = {"max": set(), "min": set()}
    for delay, start, end in re.findall(r"^seq_sta: path (max|min) (\S+) (\S+) \S+$", output, re.M):
        timed[delay].add((start, end))
    for delay, pairs in timed.items():
        missing = REQUIRED_PATHS - pairs
        if missing:
            names = ", ".join(f"{start} to {end}" for start, end in sorted(missing))
            raise FlowError(f"no {delay} path timed at the {corner} corner from {names}")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        match = re.search(rf"^seq_sta: {name} (-?[0-9.]+)$", output, re.M)
        if not match:
            raise FlowError(f"STA at the {corner} corner printed no {name}")
        figures[name] = float(match.group(1))
    antenna = re.findall(r"Found (\d+) (net|pin) violations", output)
    if sorted(kind for _, kind in antenna) != ["net", "pin"]:
        raise FlowError(f"the antenna check at the {corner} corner printed no count")
    figures["antenna"] = sum(int(count) for count, _ in antenna)
    return figures, len(timed["max"] & timed["min"])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    start = time.monotonic()

    # Check the constraints before the flow
    exceptions = check_exceptions(SDC)
    say(f"{SDC.name}: {exceptions} timing exception(s), each with its reason")

    # Run the stock flow in a clean folder
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    log = RUN / "flow.log"
    for stage in STAGES:
        say(f"make {stage}")
        make(flow_home, stage, log)
    results = Path(flow_variable(flow_home, "RESULTS_DIR")[0])
    reports = Path(flow_variable(flow_home, "REPORTS_DIR")[0])

    # Check that the flow kept the REF_SEEN latch
    check_latch(need(results / "6_final.v").read_text())
    say("6_final.v keeps u_ref_seen as sky130_fd_sc_hd__dlrtp_1 and u_dis as sky130_fd_sc_hd__nor2_1")

    # Count routing and layout violations
    route_text = need(reports / "5_route_drc.rpt").read_text()
    routing = len(re.findall(r"^\s*violation type:", route_text, re.M))
    drc_text = need(reports / "6_drc_count.rpt").read_text().strip()
    if not drc_text.isdigit():
        raise FlowError(f"6_drc_count.rpt holds {drc_text!r}, not a count")
    drc = int(drc_text)
    say(f"routing violations {routing}, KLayout DRC violations {drc}")

    # Time each corner on its own
    figures = {}
    antenna = 0
    for corner in CORNERS:
        libs = flow_variable(flow_home, f"{corner.upper()}_LIB_FILES")
        output = run_sta(corner, libs, results, RUN / f"sta_{corner}.log")
        corner_figures, paths = parse_sta(corner, output)
        say(f"{corner}: {paths} input-to-output pairs timed for setup and hold, antenna violations {corner_figures['antenna']}")
        antenna = max(antenna, corner_figures["antenna"])
        figures[f"setup_slack_{corner}_ns"] = corner_figures["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = corner_figures["hold_slack_ns"]

    # Print the figures
    say(f"finished in {time.monotonic() - start:.0f} s")
    print(f"violations = {routing + drc + antenna}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        say(f"error: {error}")
        sys.exit(1)
