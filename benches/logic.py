#!/usr/bin/env python3
"""Logic bench: the control logic around the loop model, and the reset test in Icarus."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import melbench

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = [ROOT / "tb/melclk_bandmap.sv", ROOT / "tb/melclk_analog_model.sv", ROOT / "tb/logic_tb.sv"]
CORNERS = ("tt", "ss", "ff")
CASE_LIMIT = 300

# Cases run on the tt map and cold starts on every corner's map. A case@n starts the oscillator
# (n mod 4) quarters of a feedback cycle late, and rounding@4 to @7 also move the target. The write
# pairs and write_pending instead place their first write n pclk cycles after a clk_ctrl edge, with
# pclk at 100 MHz, which puts it at eight phases 2 ns apart over one clk_ctrl period.
CASES = [f"rounding@{phase}" for phase in range(8)] + [
         "two_counts_up", "two_counts_down",
         "end_top_near", "end_bottom_near", "end_top_reach", "end_top_far", "end_bottom_far", "beyond_window",
         "pump_dead", "railed", "dead_oscillator", "loss_recal", "registers", "bad_divide"] + [
         f"band_quench@{phase}" for phase in range(4)] + [
         f"{name}@{phase}" for name in ("reference_lost", "loss_hold") for phase in range(4)] + [
         f"{name}@{phase}" for name in ("write_div_ctrl", "write_ctrl_div") for phase in range(8)] + [
         "no_reference"] + [
         f"write_pending@{phase}" for phase in range(8)]
COLD = [f"cold{divide}@{phase}" for divide in (24, 25) for phase in range(4)]

# Cases that run once more from a random start state, each with its fixed seed
RANDOM_STARTS = [("cold24@0", 11), ("registers", 12), ("no_reference", 13), ("write_pending@3", 14)]

RESULT = re.compile(r"^result (\w+): (\d+) failed of (\d+) checks")
FIGURE = re.compile(r"^reset_unknowns = (\d+)\s*$")


class ToolError(RuntimeError):
    """A compiler or simulator that did not finish its job."""


def work_dir():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_tool(command, folder, log, limit=None):
    """Run one tool in folder, keep its output in folder/log and return it."""
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired as error:
        raise ToolError(f"{command[0]} ran past {limit} s") from error
    except FileNotFoundError as error:
        raise ToolError(f"{command[0]} is not installed") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise ToolError(f"{command[0]} exited with {result.returncode} (see {folder / log}):\n{tail}")
    return result.stdout


def build_testbench(folder):
    """Build the testbench, with an edge at time 0 on every signal's start value.

    An asynchronous reset acts on its edge in simulation and on its level in silicon. A domain reset
    that starts low, with its clock stopped, would otherwise leave its flops in their start state.
    """
    objects = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-Wno-TIMESCALEMOD", "--x-initial", "unique", "--x-initial-edge", "--top-module", "logic_tb",
               "-Mdir", str(objects)]
    run_tool(command + [str(path) for path in MODEL + RTL], folder, "verilator.log")
    return objects / "Vlogic_tb"


def run_case(binary, folder, name, corner, seed=None):
    """Run one case and return its failed checks, counting a case that cannot run as one.

    Without a seed every variable starts at one, with a seed from a random state drawn from it.
    """
    case, _, phase = name.partition("@")
    label = f"{name} at {corner}" if seed is None else f"{name} at {corner} from random state {seed}"
    log = f"case-{name.replace('@', '-')}-{corner}" + ("" if seed is None else f"-seed{seed}") + ".log"
    bandmap = ROOT / f"tests/cases/bandmap-{corner}.txt"
    if not bandmap.is_file():
        print(f"case {label}: cannot run, tests/cases/{bandmap.name} is missing", flush=True)
        return 1
    start = ["+verilator+rand+reset+1"] if seed is None else ["+verilator+rand+reset+2", f"+verilator+seed+{seed}"]
    command = [str(binary)] + start + [f"+case={case}", f"+map={bandmap}", f"+phase={phase or 0}"]
    try:
        output = run_tool(command, folder, log, CASE_LIMIT)
    except ToolError as error:
        print(f"case {label}: cannot run, {error}", flush=True)
        return 1
    for line in output.splitlines():
        if "FAILED" in line:
            print(f"case {label}: {line.strip()}", flush=True)
        elif line.startswith("  report "):
            print(f"case {label}: {line[len('  report '):].strip()}", flush=True)
    results = [RESULT.match(line) for line in output.splitlines()]
    results = [match for match in results if match]
    if len(results) != 1 or results[0].group(1) != case:
        print(f"case {label}: cannot run, no result line", flush=True)
        return 1
    failed, checks = int(results[0].group(2)), int(results[0].group(3))
    if checks == 0:
        print(f"case {label}: cannot run, no checks made", flush=True)
        return 1
    print(f"case {label}: {failed} failed of {checks} checks", flush=True)
    return failed


def flop_paths(folder):
    """Return the hierarchical names of every flop, from the elaborated netlist."""
    netlist = folder / "flat.json"
    script = (f"read_slang {' '.join(str(path) for path in RTL)} --top melclk_ctrl; "
              f"hierarchy -top melclk_ctrl; proc; flatten; write_json {netlist}")
    run_tool(["yosys", "-q", "-p", script], folder, "yosys.log")
    module = json.loads(netlist.read_text())["modules"]["melclk_ctrl"]
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        path = net.get("attributes", {}).get("hdlname", name).replace(" ", ".")
        for bit in net["bits"]:
            names.setdefault(bit, set()).add(path)
    paths = set()
    for cell in module["cells"].values():
        if "dff" in cell["type"]:
            for bit in cell["connections"]["Q"]:
                paths.update(names.get(bit, ()))
    if not paths:
        raise ToolError("no flops found in the elaborated netlist")
    return sorted(paths)


def reset_test(folder):
    paths = flop_paths(folder)
    (folder / "reset_state.svh").write_text("".join(f"`DEPOSIT(dut.{path})\n" for path in paths))
    print(f"reset test: {len(paths)} registers set from random and all-ones states", flush=True)
    run_tool(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "reset.vvp"),
              str(ROOT / "tb/reset_tb.sv")] + [str(path) for path in RTL], folder, "iverilog.log")
    output = run_tool(["vvp", "-n", str(folder / "reset.vvp")], folder, "reset.log", CASE_LIMIT)
    figure = None
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figure = int(match.group(1))
        elif line.startswith("reset from"):
            print(line, flush=True)
    if figure is None:
        raise ToolError("the reset test printed no count of unknown outputs")
    return figure


def main():
    folder = work_dir()
    start = time.time()
    try:
        print("logic: building the testbench in Verilator", flush=True)
        binary = build_testbench(folder)
        print(f"logic: built in {time.time() - start:.0f} s", flush=True)

        failures = 0
        for corner in CORNERS:
            for name in COLD:
                failures += run_case(binary, folder, name, corner)
        for name in CASES:
            failures += run_case(binary, folder, name, "tt")
        for name, seed in RANDOM_STARTS:
            failures += run_case(binary, folder, name, "tt", seed)
        print(f"failures = {failures}", flush=True)

        print("logic: reset test in Icarus", flush=True)
        unknowns = reset_test(folder)
        print(f"reset_unknowns = {unknowns}", flush=True)
    except ToolError as error:
        print(f"logic: {error}", flush=True)
        return 1
    cpu = melbench.CpuClock.now()
    print(f"logic: done in {time.time() - start:.0f} s, cpu {cpu:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
