#!/usr/bin/env python3
"""Block benches at the corner crossings."""
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import melbench  # noqa: E402

# Process corners at the ends of the temperature and supply ranges, each with its own passives
SS_PASSIVES = dict(res="high", cap="high", coil_scale=1.03)
FF_PASSIVES = dict(res="low", cap="low", coil_scale=0.97)
RANGE_ENDS = {
    f"{process}_{heat}_{level}": dict(process=process, vdd=vdd, temp=temp,
                                      **(SS_PASSIVES if process == "ss" else FF_PASSIVES))
    for process in ("ss", "ff")
    for heat, temp in (("cold", -40), ("hot", 125))
    for level, vdd in (("lv", 1.71), ("hv", 1.89))
}

# Passives at the other end from the process corner
PASSIVE_ENDS = {
    "ss_rc_low": dict(process="ss", vdd=1.71, temp=125, res="low", cap="low", coil_scale=0.97),
    "ff_rc_high": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high", coil_scale=1.03),
}

CROSSINGS = {**RANGE_ENDS, **PASSIVE_ENDS}

# The detector holds no kit resistor or capacitor, so at the passive crossings its transistors see
# the ss or ff corner, and its offset sweep is left out there
PASSIVE_CROSSINGS = ("ss_rc_low", "ff_rc_high")
DETECTOR_PART = "pfd"

# Run the oscillator and the loop model last
BLOCKS = {
    "bias": ["benches/bias.py"],
    "buffer": ["benches/buffer.py"],
    "divider": ["benches/divider.py"],
    "pfdcp": ["benches/pfdcp.py", "cp", "servo", "pfd", "win", "lpf"],
    "osc": ["benches/osc.py"],
    "model": ["benches/model.py"],
}


def header_text(name):
    """Return the model header of one crossing, built as melbench.header builds a corner's."""
    if name not in CROSSINGS:
        raise melbench.BenchError(f"unknown crossing {name!r}")
    return melbench.header_text(name, CROSSINGS[name])


def environment(name, folder, header):
    """Return the variables through which melbench.corner() and the benches see the crossing."""
    values = CROSSINGS[name]
    variables = dict(os.environ)
    variables.pop("SIGNOFF_NETLIST", None)
    variables.update(SIGNOFF_CORNER=name, SIGNOFF_PROCESS=values["process"], SIGNOFF_VDD=str(values["vdd"]),
                     SIGNOFF_TEMP=str(values["temp"]), SIGNOFF_COIL_SCALE=str(values["coil_scale"]),
                     SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder), PYTHONUNBUFFERED="1")
    return variables


def cell_dates():
    """Return one line with the time of every leaf netlist that the benches read."""
    sources = sorted((melbench.ROOT / "build/xschem").glob("*.spice"))
    if not sources:
        raise melbench.BenchError("no leaf netlists under build/xschem: run make netlist")
    stamps = [f"{path.stem} {time.strftime('%m-%d %H:%M', time.localtime(path.stat().st_mtime))}"
              for path in sources]
    return "cells: " + ", ".join(stamps)


def bench_arguments(block, name):
    """Return the bench script and its arguments for one block at one crossing."""
    if block not in BLOCKS or name not in CROSSINGS:
        raise melbench.BenchError(f"no bench for {block!r} at {name!r}")
    arguments = list(BLOCKS[block])
    if block == "pfdcp" and name in PASSIVE_CROSSINGS:
        arguments.remove(DETECTOR_PART)
    return arguments


def run_block(block, name):
    """Run one block bench at one crossing, echo its output and keep it under runs/."""
    folder = melbench.ROOT / "build/runs/crossings" / f"{block}-{name}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(name))
    record = melbench.ROOT / "runs" / f"crossings-{block}-{name}.txt"
    arguments = bench_arguments(block, name)
    command = [sys.executable] + arguments
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with record.open("w") as output:
        values = CROSSINGS[name]
        lines = [f"$ {' '.join(arguments)}   (crossing {name}: {values['process']}, {values['vdd']} V, "
                 f"{values['temp']} C, res {values['res']}, cap {values['cap']}, coil {values['coil_scale']})",
                 cell_dates()]
        for line in lines:
            print(line, flush=True)
            output.write(line + "\n")
        process = subprocess.Popen(command, cwd=melbench.ROOT, env=environment(name, folder, header),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            output.write(line)
        status = process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        line = f"{block} at {name}: exit {status}, {cpu:.0f} CPU s, run folder {folder.relative_to(melbench.ROOT)}"
        print(line, flush=True)
        output.write(line + "\n")
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", action="append", choices=list(BLOCKS), help="block to run (default: all)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="crossing (default: all)")
    args = parser.parse_args()
    blocks = args.block or list(BLOCKS)
    names = args.crossing or list(CROSSINGS)

    # Run every bench to the end, then report the ones that stopped
    stopped = []
    for block in blocks:
        for name in names:
            print(f"running {block} at {name}", flush=True)
            if run_block(block, name) != 0:
                stopped.append(f"{block} at {name}")
    for entry in stopped:
        print(f"FAIL: {entry} stopped with an error")
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main())
