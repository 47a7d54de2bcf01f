#!/usr/bin/env python3
"""pclk sweep: the flow at longer pclk periods, to find the fastest pclk that closes at the slow corner."""
import argparse
import re
import shutil
import sys
import time
from pathlib import Path

import flow
import melbench

SWEEP = flow.ROOT / "build/pclk-sweep"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("periods", nargs="+", type=float, help="pclk periods in ns")
    args = parser.parse_args()
    start = time.time()
    sdc_text = flow.SDC.read_text()
    if not re.search(r"^set apb_period [0-9.]+$", sdc_text, re.M):
        print("sweep: FAIL: the constraints set no apb_period", flush=True)
        return 1
    clocks = flow.declared_clocks(sdc_text)
    status = 0
    for period in args.periods:
        folder = SWEEP / f"{period:g}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

        # Copy the constraints with only pclk's period changed, and map for it as the flow does
        sdc = folder / "melclk_ctrl.sdc"
        sdc.write_text(re.sub(r"^set apb_period [0-9.]+$", f"set apb_period {period:g}", sdc_text, flags=re.M))
        arguments = ["finish", f"SDC_FILE={sdc}", f"ABC_CLOCK_PERIOD_IN_PS={round(period * 500)}"]
        print(f"sweep: pclk period {period:g} ns ({1000 / period:.1f} MHz)", flush=True)
        try:
            flow.run_flow(folder / "flow", folder / "flow-run.log", arguments)
            results = folder / "flow" / "results" / flow.DESIGN
            for corner in flow.CORNERS:
                slacks, unconstrained = flow.parse_timing(flow.time_corner(results, corner, folder, sdc),
                                                          corner, clocks)
                for (name, check), slack in sorted(slacks.items()):
                    print(f"period {period:g} {corner} {name} {check} {slack:.4f}", flush=True)
                print(f"period {period:g} {corner} unconstrained {unconstrained}", flush=True)
                setup = flow.worst(slack for (_, check), slack in slacks.items() if check == "setup")
                hold = flow.worst(slack for (_, check), slack in slacks.items() if check == "hold")
                closed = setup >= 0 and hold >= 0 and unconstrained == 0
                print(f"period {period:g} {corner} {'closes' if closed else 'misses'} "
                      f"(setup {setup:.4f} ns, hold {hold:.4f} ns)", flush=True)
        except flow.FlowError as error:
            print(f"sweep: FAIL at {period:g} ns: {error}", flush=True)
            status = 1
    cpu = melbench.CpuClock.now()
    print(f"sweep: done in {time.time() - start:.0f} s, cpu {cpu:.0f} s", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
