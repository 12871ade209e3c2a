#!/usr/bin/env python3
"""Controller through the stock ORFS flow on ihp-sg13g2, timed with OpenSTA at slow and fast."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "cromdac_controller"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cromdac_controller.sdc"

CORNER_LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
THREADS = 2

# The flow takes about 1.5 minutes here, so a run five times longer is taken as hung.
FLOW_TIMEOUT_S = 600
STA_TIMEOUT_S = 120

# OpenSTA crashes when the violation counts are asked for before report_check_types has run.
STA_SCRIPT = """\
set sta_recovery_removal_checks_enabled 1
read_liberty {library}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical violations: slew [sta::max_slew_violation_count] capacitance [sta::max_capacitance_violation_count] fanout [sta::max_fanout_violation_count]"
report_checks -path_delay max -group_path_count 5 -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {{slew cap fanout}} -digits 3
exit
"""

ANTENNA_SCRIPT = """\
read_db {odb}
check_antennas
exit
"""


class FlowError(Exception):
    pass


# report parsers

def worst_slack(text, kind):
    """Worst slack of one kind ('max' for setup, 'min' for hold) from OpenSTA's log."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst {kind} slack '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"worst {kind} slack is {found[0]}: no constrained path")
    return value


def worst_of(slacks):
    """Corner and value of the smallest slack."""
    if not slacks:
        raise FlowError("no corner timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def setup_warnings(text):
    """Lines that check_setup printed, each a missing or broken constraint."""
    match = re.search(r"^== check_setup\n(.*?)^== end check_setup$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("no check_setup section in the timing log")
    return [line for line in match.group(1).splitlines() if line.strip()]


def electrical_violations(text):
    """Max slew, capacitance and fanout violations counted by OpenSTA."""
    found = re.findall(
        r"^electrical violations: slew (\d+) capacitance (\d+) fanout (\d+)\s*$", text, re.MULTILINE
    )
    if len(found) != 1:
        raise FlowError(f"expected one electrical violation line, found {len(found)}")
    return sum(int(count) for count in found[0])


def router_violations(text):
    """Violations left after the detailed router's last pass, from its log."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise FlowError("the detailed router's log has no violation count")
    return int(found[-1])


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if len(found) != 1:
        raise FlowError(f"expected one antenna net count, found {len(found)}")
    return int(found[0])


# tools

def run(command, log, timeout, cwd=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(
                command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd, timeout=timeout
            )
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def run_orfs(work, flow_home):
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={orfs}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    run(command, work / "orfs.log", FLOW_TIMEOUT_S)
    return orfs


def time_corner(work, corner, library, results):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        library=library,
        netlist=results / "6_final.v",
        design=DESIGN,
        spef=results / "6_final.spef",
        sdc=SDC,
    ))
    return run(["sta", "-no_init", "-no_splash", "-exit", str(script)], work / f"sta_{corner}.log", STA_TIMEOUT_S)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError("not installed: " + ", ".join(missing))
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at an ORFS flow folder")
        platform_lib = Path(flow_home) / "platforms" / PLATFORM / "lib"

        orfs = run_orfs(work, flow_home)
        results = orfs / "results" / PLATFORM / DESIGN / "base"
        logs = orfs / "logs" / PLATFORM / DESIGN / "base"
        for name in ("6_final.v", "6_final.spef", "6_final.odb"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        # slack at each corner, one corner a session
        setup, hold, electrical = {}, {}, 0
        for corner, library in CORNER_LIBRARIES.items():
            text = time_corner(work, corner, platform_lib / library, results)
            warnings = setup_warnings(text)
            if warnings:
                raise FlowError(f"check_setup at {corner}: " + "; ".join(warnings[:5]))
            setup[corner] = worst_slack(text, "max")
            hold[corner] = worst_slack(text, "min")
            electrical += electrical_violations(text)

        # routing and antenna rules
        routing = router_violations((logs / "5_2_route.log").read_text())
        script = work / "antenna.tcl"
        script.write_text(ANTENNA_SCRIPT.format(odb=results / "6_final.odb"))
        antenna = antenna_violations(run(
            ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(script)],
            work / "antenna.log", STA_TIMEOUT_S,
        ))
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup_corner, setup_slack = worst_of(setup)
    hold_corner, hold_slack = worst_of(hold)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}; "
          f"{routing} routing, {antenna} antenna and {electrical} electrical violations; "
          f"{time.monotonic() - start:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} s CPU",
          file=sys.stderr)
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"violations = {routing + antenna + electrical}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
