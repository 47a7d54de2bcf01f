#!/usr/bin/env python3
"""Flow bench: the control logic through the OpenROAD flow, timed at the slow and fast corners."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import melbench

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow/melclk_ctrl.sdc"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RC_DIR = PDK_ROOT / "sky130A/libs.tech/openlane"
DESIGN = "sky130hd/melclk_ctrl/base"

# Each corner's library and extraction rules, slow with maximum RC and fast with minimum RC
CORNERS = {
    "slow": (LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib", RC_DIR / "rules.openrcx.sky130A.max.calibre"),
    "fast": (LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib", RC_DIR / "rules.openrcx.sky130A.min.calibre"),
}

# Clock edges that must be timed beside the clocks themselves (the edge counter's falling-edge registers)
EDGES = ("fb_div2.fall",)

# The kept gates of the analog controls: output, gate instance, cell kinds and the sources of its inputs
KEPT_GATES = {
    "pending": ("u_pending_gate/", ("xor2",), ("u_watchdog.lost_toggle", "lost_seen")),
    "lock": ("u_lock_gate/", ("nor2b", "and2b"), ("u_sequencer.locked", "u_pending_gate/")),
    "hold": ("u_hold_gate/", ("or2",), ("u_sequencer.hold", "u_pending_gate/")),
    "park": ("u_park_gate/", ("or2",), ("u_sequencer.hold", "u_pending_gate/")),
}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT"}
BUFFER = re.compile(r"__(buf|clkbuf|dlygate\w*|dlymetal\w*)_\d+$")
FLOP = re.compile(r"__(df\w*|edf\w*|sdf\w*)_\d+$")

TIMING = re.compile(r"^timing (\w+) ([\w.]+) (setup|hold) (-?\d+\.\d+|none)\s*$")
CLOCK = re.compile(r"create_clock\s+-name\s+(\w+)")


class FlowError(RuntimeError):
    """A flow step, a report or a check that did not give what the bench needs."""


def declared_clocks(sdc_text):
    """Return the clock names that the constraints create."""
    clocks = CLOCK.findall(sdc_text)
    if not clocks:
        raise FlowError("the constraints declare no clock")
    return clocks


def parse_timing(text, corner, clocks):
    """Return {(clock, check): slack} from one corner's timing session, for every clock and edge."""
    slacks = {}
    unconstrained = None
    done = False
    for line in text.splitlines():
        if not line.startswith("timing "):
            continue
        match = TIMING.match(line)
        if match:
            if match.group(1) != corner:
                raise FlowError(f"{corner} timing: line of corner {match.group(1)}: {line!r}")
            name, check, value = match.group(2), match.group(3), match.group(4)
            if (name, check) in slacks:
                raise FlowError(f"{corner} timing: {name} {check} given twice")
            slacks[(name, check)] = None if value == "none" else float(value)
        elif re.fullmatch(rf"timing {corner} unconstrained (\d+)\s*", line):
            unconstrained = int(line.split()[-1])
        elif line.strip() == f"timing {corner} done":
            done = True
        else:
            raise FlowError(f"{corner} timing: cannot read {line!r}")
    if not done:
        raise FlowError(f"{corner} timing: the session did not finish")
    if unconstrained is None:
        raise FlowError(f"{corner} timing: no count of unconstrained endpoints")
    result = {}
    for name in list(clocks) + list(EDGES):
        for check in ("setup", "hold"):
            if (name, check) not in slacks:
                raise FlowError(f"{corner} timing: clock {name} is missing from the report")
            if slacks[(name, check)] is None:
                raise FlowError(f"{corner} timing: clock {name} has no {check} path")
            result[(name, check)] = slacks[(name, check)]
    return result, unconstrained


def worst(values):
    """Return the smallest of the values, which must not be empty."""
    values = list(values)
    if not values:
        raise FlowError("no figure to take the worst of")
    return min(values)


def count_route_violations(drc_report, route_log):
    """Return the DRC count after detailed routing and the antenna violations the router's check found."""
    drc = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not totals:
        raise FlowError("the routing log gives no final count of violations")
    if int(totals[-1]) != drc:
        raise FlowError(f"the DRC report lists {drc} violations and the routing log {totals[-1]}")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not antennas:
        raise FlowError("the routing log gives no antenna check")
    return drc, int(antennas[-1])


def read_metrics(path, keys):
    """Return the named figures from one of the flow's metric files."""
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    data = json.loads(path.read_text())
    missing = [key for key in keys if key not in data]
    if missing:
        raise FlowError(f"{path.name} lacks {', '.join(missing)}")
    figures = {}
    for key in keys:
        if not isinstance(data[key], (int, float)):
            raise FlowError(f"{path.name}: {key} is {data[key]!r}")
        figures[key] = data[key]
    return figures


def read_netlist(text):
    """Return the instances of a flat gate-level netlist as {name: (cell, {pin: net})}, and its assigns."""
    body = re.sub(r"//[^\n]*", "", text)
    instances = {}
    aliases = {}
    for left, right in re.findall(r"assign\s+(\S+)\s*=\s*(\S+?)\s*;", body):
        aliases[left] = right
    pattern = re.compile(r"^\s*(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
    for cell, name, ports in pattern.findall(body):
        pins = dict(re.findall(r"\.(\w+)\((\\\S+ |[^()\s]+)\s*\)", ports))
        instances[name.lstrip("\\")] = (cell, {pin: net.strip().lstrip("\\") for pin, net in pins.items()})
    if not instances:
        raise FlowError("the routed netlist holds no cells")
    return instances, aliases


def is_named(instance, name):
    """Tell whether an instance is the register or the gate module that name gives."""
    if name.endswith("/"):
        return instance.startswith(name)
    return instance.startswith(name) and instance[len(name):][:1] in ("$", "[")


def check_kept_gates(text):
    """Check that each analog control is one kept gate fed by the flops, and return a line for each."""
    instances, aliases = read_netlist(text)
    drivers = {}
    for name, (cell, pins) in instances.items():
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers[net] = name

    def source(net):
        """Follow a net back through buffers to the cell that makes its value."""
        for _ in range(len(instances)):
            net = aliases.get(net, net)
            if net not in drivers:
                raise FlowError(f"net {net} has no driving cell")
            name = drivers[net]
            cell, pins = instances[name]
            if not BUFFER.search(cell):
                return name
            net = pins["A"]
        raise FlowError(f"net {net} runs through a loop of buffers")

    lines = []
    for output, (prefix, kinds, expected) in KEPT_GATES.items():
        gates = [name for name in instances if name.startswith(prefix)]
        if len(gates) != 1:
            raise FlowError(f"{output}: the routed netlist has {len(gates)} cells under {prefix}, not one")
        gate = gates[0]
        cell, pins = instances[gate]
        if not any(f"__{kind}_" in cell for kind in kinds):
            raise FlowError(f"{output}: {gate} is {cell}, not one of {', '.join(kinds)}")
        if output != "pending" and source(output) != gate:
            raise FlowError(f"{output}: the port is driven by {source(output)}, not by {gate}")
        inputs = sorted(source(net) for pin, net in pins.items() if pin not in OUTPUT_PINS)
        for name in inputs:
            if not name.startswith("u_pending_gate/") and not FLOP.search(instances[name][0]):
                raise FlowError(f"{output}: {gate} is fed by {name} ({instances[name][0]}), not by a flop")
        for want in expected:
            if not any(is_named(name, want) for name in inputs):
                raise FlowError(f"{output}: {gate} is fed by {', '.join(inputs)}, not by {want}")
        lines.append(f"{output}: {gate} ({cell}) fed by {', '.join(inputs)}")
    return lines


def run_flow(work, log, arguments=()):
    """Run the flow script in work, keep its output in log and print its steps."""
    print(f"flow: running flow/run.sh {' '.join(arguments)} in {work}".replace("  ", " "), flush=True)
    env = dict(os.environ, FLOW_WORK=str(work), TMPDIR="/tmp")
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(["bash", str(ROOT / "flow/run.sh"), *arguments], cwd=ROOT, env=env,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError as error:
            raise FlowError("bash is not installed") from error
        for line in process.stdout:
            output.write(line)
            if line.startswith("flow: "):
                print(line.strip(), flush=True)
            elif line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        status = process.wait()
    if status != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-20:])
        raise FlowError(f"the flow exited with {status} (see {log}):\n{tail}")


def time_corner(results, corner, folder, sdc=SDC):
    """Time the routed block at one corner in openroad and return its session's output."""
    library, rules = CORNERS[corner]
    for path in (library, rules):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    env = dict(os.environ, FLOW_RESULTS=str(results), CORNER=corner, CORNER_LIB=str(library),
               CORNER_RC=str(rules), FLOW_SDC=str(sdc))
    command = ["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow/corner_timing.tcl")]
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise FlowError("openroad is not installed") from error
    (folder / f"timing-{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad timing at {corner} exited with {result.returncode} "
                        f"(see {folder / f'timing-{corner}.log'})")
    return result.stdout


def figure_name(name):
    return name.replace(".", "_")


def main():
    start = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        clocks = declared_clocks(SDC.read_text())
        print(f"flow: clocks declared: {', '.join(clocks)}", flush=True)
        run_flow(work, folder / "flow-run.log")

        print("flow: reading the flow's reports", flush=True)
        for path in (reports / "5_route_drc.rpt", logs / "5_2_route.log", results / "6_final.v"):
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        drc, antennas = count_route_violations((reports / "5_route_drc.rpt").read_text(),
                                               (logs / "5_2_route.log").read_text())
        final = read_metrics(logs / "6_report.json", [
            "finish__timing__setup__ws", "finish__timing__hold__ws", "finish__design__die__area",
            "finish__design__instance__area__stdcell", "finish__design__instance__count__stdcell",
            "finish__design__instance__count__class:tap_cell"])

        print("flow: checking the kept gates in the routed netlist", flush=True)
        for line in check_kept_gates((results / "6_final.v").read_text()):
            print(f"kept gate {line}", flush=True)

        slacks = {}
        for corner in CORNERS:
            print(f"flow: timing the routed block at {corner}", flush=True)
            corner_slacks, unconstrained = parse_timing(time_corner(results, corner, folder), corner, clocks)
            if unconstrained:
                raise FlowError(f"{corner} timing: {unconstrained} endpoints are unconstrained")
            for (name, check), slack in corner_slacks.items():
                slacks[(corner, name, check)] = slack
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: FAIL: {error}", flush=True)
        return 1

    for (corner, name, check), slack in sorted(slacks.items()):
        print(f"{corner}_{figure_name(name)}_{check}_ns = {slack:.4f}")
    print(f"flow_report_setup_slack_ns = {final['finish__timing__setup__ws']:.4f}")
    print(f"flow_report_hold_slack_ns = {final['finish__timing__hold__ws']:.4f}")
    setup = worst([slack for (_, _, check), slack in slacks.items() if check == "setup"]
                  + [final["finish__timing__setup__ws"]])
    hold = worst([slack for (_, _, check), slack in slacks.items() if check == "hold"]
                 + [final["finish__timing__hold__ws"]])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"route_violations = {drc + antennas}")
    print(f"area_um2 = {final['finish__design__die__area']:.1f}")
    print(f"cell_area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
    print(f"cells = {final['finish__design__instance__count__stdcell']}")
    print(f"tap_cells = {final['finish__design__instance__count__class:tap_cell']}")
    cpu = melbench.CpuClock.now()
    print(f"flow: done in {time.time() - start:.0f} s, cpu {cpu:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
