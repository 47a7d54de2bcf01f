# Buffer edges followed the supply

## Failure

The first `cml2cmos` was a self-biased inverter chain on each side of the tank. Its falling edge moved by -211 ps/V at tt and -336 ps/V at ss, and at ss its duty reached 0.73 with 0.8 V of differential swing. At the ripple row's 20 mV that alone costs 4 to 7 ps of the 5 ps budget.

A first differential version kept the chain behind two resistor-loaded CML stages, with each side AC-coupled into a self-biased inverter. The CML stages moved by less than 15 ps/V, but the three inverters after them still gave -170 to -210 ps/V at tt.

## Cause

The pfet_01v8 threshold is about 0.9 V, so an inverter biased at its trip point, or driven by a swing of a few hundred millivolts, runs its pull-up with only 0.2 to 0.5 V of overdrive, measured from vdd. Its current, and so every edge after it, follows the supply. Even a clean rail-to-rail chain of two inverters into the clk_out load moves by about -60 ps/V at tt and -75 ps/V at ss, because the final pull-up is judged at the fixed threshold of its load.

## Fix

The CML stages are kept, with tails mirrored from a resistor reference. The differential-to-single-ended converter and the output driver are split-gate stages: each gate is AC-coupled from the stage before and biased from a replica, the nfet gates at 1.05 V from vss and the pfet gates at 1.19 V below vdd. The pull-up overdrive is then set from vdd and no longer moves with it. What is left comes from the replica current, which follows the supply through its 10 kΩ reference resistor, and from the load threshold, which stays put while the output swing moves. The clkd branch uses the same converter with two inverters, because the divider does not set the output edge.

| Corner | Rise, ps/V | Fall, ps/V | Duty, worst | Power, mW | Run |
| --- | --- | --- | --- | --- | --- |
| tt | -59.6 | -24.3 | 0.523 | 5.77 | `runs/buffer-tt.txt` |
| ss | -66.5 | -23.6 | 0.517 | 4.82 | `runs/buffer-ss.txt` |
| ff | -52.3 | -25.7 | 0.518 | 6.94 | `runs/buffer-ff.txt` |

The sensitivities are the worse of a 0.5 V and a 1.4 V differential input, measured at 3.125 GHz with the clk_out load on a fixed supply.
