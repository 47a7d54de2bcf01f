#!/usr/bin/env python3
"""Bias bench: tail and pump reference currents and start-up."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import melbench  # noqa: E402

EN_TIME = 10e-9
STOP = 600e-9
# res_high_po of the filter's R1 size, about 7.5 kohm
R1_W = 1.0
R1_L = 21.9
LOW_RESISTANCE = "resistance too low or not given"


def main():
    values = melbench.corner()
    folder = melbench.work_dir(f"a-bias-{values['name']}")
    print(f"bias bench at {values['name']}", flush=True)
    deck = melbench.preamble(folder, "bias bench") + f"""
Vdd vdd 0 {{vdd}}

* enable with a real edge
Ven ens 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 100e-12:g} {{vdd}})
Ren ens en 1k
Xbias en itail icp vdd 0 bias

* tail diode as in the oscillator core
Vtail itail tail 0
Xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2

* pump diode, an estimate of the pump's input
Vpump icp pump 0
Xpump pump pump 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* filter resistor sample for Icp*R1
Vr1 r1 0 1
Xr1 r1 0 0 sky130_fd_pr__res_high_po W={R1_W} L={R1_L}

.tran 0.1n {STOP:g}
.control
set num_threads=1
set wr_singlescale
run
wrdata current.txt i(vtail) i(vpump)
meas tran itail_a avg i(vtail) from={STOP - 50e-9:g} to={STOP:g}
meas tran icp_a avg i(vpump) from={STOP - 50e-9:g} to={STOP:g}
meas tran ir1_a avg i(vr1) from={STOP - 50e-9:g} to={STOP:g}
meas tran idd_a avg i(vdd) from={STOP - 50e-9:g} to={STOP:g}
.endc
.end
"""
    figures = melbench.run(deck, folder, "bias")

    # Refuse a kit resistor that ngspice shorted with only a warning
    if LOW_RESISTANCE in (folder / "bias.log").read_text():
        raise melbench.BenchError(f"ngspice reports '{LOW_RESISTANCE}', a resistor of zero or negative size")
    for key in ("itail_a", "icp_a", "ir1_a", "idd_a"):
        if key not in figures:
            raise melbench.BenchError(f"measurement {key} missing")
    data = np.loadtxt(folder / "current.txt", ndmin=2)
    if data.shape[1] != 3:
        raise melbench.BenchError(f"current.txt: expected 3 columns, found {data.shape[1]}")
    time, tail, pump = data.T

    # start-up: both currents within 10% of final, from the enable edge
    settled = []
    for wave, final in ((tail, figures["itail_a"]), (pump, figures["icp_a"])):
        outside = np.nonzero(np.abs(wave - final) > 0.1 * abs(final))[0]
        if outside.size == 0 or abs(final) < 1e-6:
            raise melbench.BenchError("reference current never started")
        settled.append(time[min(outside[-1] + 1, time.size - 1)])
    r1 = 1.0 / abs(figures["ir1_a"])

    print(f"itail_ua = {figures['itail_a'] * 1e6:.2f}")
    print(f"icp_ua = {figures['icp_a'] * 1e6:.3f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"icp_r1_v = {figures['icp_a'] * r1:.4f}")
    print(f"startup_ns = {(max(settled) - EN_TIME) * 1e9:.1f}")
    print(f"power_mw = {-figures['idd_a'] * values['vdd'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except melbench.BenchError as error:
        print(f"bias bench failed: {error}")
        sys.exit(1)
