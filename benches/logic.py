#!/usr/bin/env python3
"""Controller testbench around the stage model, lint and reset test, in Icarus and Verilator."""
import os
import sys

# Run as a script, this folder leads the import path, and benches/select.py would then shadow
# the standard library's select, which subprocess needs.
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:] = [entry for entry in sys.path if os.path.abspath(entry or os.curdir) != HERE]

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "cromdac_controller"
PLATFORM = "ihp-sg13g2"
CONTROLLER = ROOT / "rtl" / "cromdac_controller.sv"
LOGIC_TEST = ROOT / "rtl" / "tb" / "logic_test.sv"
RESET_TEST = ROOT / "rtl" / "tb" / "reset_test.sv"
MODEL = ROOT / "model" / "cromdac_stage.sv"
MODEL_PARAMS = ROOT / "model" / "stage_tt.txt"
FLOW_CONFIG = ROOT / "flow" / "config.mk"

TOOLS = ["iverilog", "vvp", "verilator", "make", "yosys"]

# checks that logic_test.sv makes, and moments at which reset_test.sv reads the outputs
EXPECTED_CHECKS = 70
EXPECTED_RESET_READS = 3

# Icarus takes a few seconds for the testbench, so a run forty times longer is taken as hung.
TIMEOUT_S = 300


class BenchError(Exception):
    pass


# log parsers

CHECK = re.compile(r"^check (pass|FAIL) (.+?): (.*)$", re.MULTILINE)
SUMMARY = re.compile(r"^checks done: (\d+) passed, (\d+) failed$", re.MULTILINE)
RESET_READ = re.compile(r"^reset check (.+?): ([\w ]+?) = ([01xzXZ]+)\s*$", re.MULTILINE)


def check_results(text):
    """Passed count and failed check lines; the testbench's own summary must agree."""
    passed, failed = 0, []
    for verdict, name, detail in CHECK.findall(text):
        if verdict == "pass":
            passed += 1
        else:
            failed.append(f"{name}: {detail}")
    summary = SUMMARY.findall(text)
    if len(summary) != 1:
        raise BenchError("the testbench did not finish (no summary line)")
    if (int(summary[0][0]), int(summary[0][1])) != (passed, len(failed)):
        raise BenchError(f"summary {summary[0]} does not match {passed} passed and {len(failed)} failed lines")
    return passed, failed


def failure_count(passed, failed, expected):
    """Failed checks, with every check that never ran counted as failed."""
    ran = passed + len(failed)
    if ran > expected:
        raise BenchError(f"{ran} checks ran, more than the {expected} expected")
    return len(failed) + expected - ran


def unknown_outputs(text, expected_reads):
    """Names of the outputs that read x or z at any of the reset test's moments."""
    reads = RESET_READ.findall(text)
    if len(reads) != expected_reads:
        raise BenchError(f"{len(reads)} reset reads, expected {expected_reads}")
    unknown = set()
    for _moment, names, bits in reads:
        names = names.split()
        if len(names) != len(bits):
            raise BenchError(f"{len(names)} output names for {len(bits)} bits")
        unknown.update(name for name, bit in zip(names, bits) if bit in "xzXZ")
    return unknown


# tools

def run(command, log, cwd):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def simulate(work, name, sources):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], work / f"{name}_compile.log", work)
    return run(["vvp", "-n", str(image)], work / f"{name}.log", work)


def synthesise(work):
    """Netlist from the stock flow's synthesis step."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at an ORFS flow folder")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={orfs}", "synth"],
        work / "synth.log", work)
    netlist = orfs / "results" / PLATFORM / DESIGN / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise BenchError("synthesis wrote no netlist")
    return netlist


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no cell model {model}")
    return models


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError("not installed: " + ", ".join(missing))

        # lint, counted as one check
        lint = subprocess.run(["verilator", "--lint-only", "-Wall", str(CONTROLLER)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
        (work / "lint.log").write_text(lint.stdout + lint.stderr)
        lint_failures = 0 if lint.returncode == 0 else 1

        # testbench around the model, with its typical parameters
        if not MODEL_PARAMS.is_file():
            raise BenchError(f"{MODEL_PARAMS} missing")
        shutil.copyfile(MODEL_PARAMS, work / MODEL_PARAMS.name)
        passed, failed = check_results(simulate(work, "logic_test", [LOGIC_TEST, CONTROLLER, MODEL]))
        failures = failure_count(passed, failed, EXPECTED_CHECKS) + lint_failures
        if passed + len(failed) < EXPECTED_CHECKS:
            raise BenchError(f"only {passed + len(failed)} of {EXPECTED_CHECKS} checks ran "
                             f"({failures} failures counting those)")

        # reset test, on the RTL and on the synthesised netlist
        unknown = unknown_outputs(simulate(work, "reset_rtl", [RESET_TEST, CONTROLLER]), EXPECTED_RESET_READS)
        netlist = synthesise(work)
        unknown |= unknown_outputs(simulate(work, "reset_netlist", [RESET_TEST, netlist, *cell_models()]),
                                   EXPECTED_RESET_READS)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    if lint_failures:
        print(f"logic: Verilator lint failed, see {work / 'lint.log'}", file=sys.stderr)
    for line in failed:
        print(f"logic: failed {line}", file=sys.stderr)
    if unknown:
        print("logic: unknown after reset: " + ", ".join(sorted(unknown)), file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_x = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
