# Varactor bias string that followed vdd

## Failure

The oscillator moved by -68 MHz/V of supply at tt (band 11, mid-rail, +50 mV steps), against 25 MHz/V in the plan, and ripple_jitter missed its 5 ps at tt and ss. Split by supply, the core's vdd gave -58 MHz/V, the bias cell's -30 MHz/V and the bank's +21 MHz/V.

## Cause

The varactor B gate bias (vbb) was the top of the string, fed by M8 from vdd with 0.25 V of headroom at tt and 0.15 V at ss. M8 sat in triode, so vbb moved by 0.37 V/V with vdd at tt and by 0.79 V/V at ss. The oscillator moves by -209 MHz/V of vbb at tt, which accounts for the core's share. The bias cell's share came the same way, because the string current is a copy of itail (36 %/V of the bias cell's supply) and vbb was the string current times its resistors.

A string that is only made independent of vdd does not keep the band map. With M8 saturated and vbb set by a resistor from the centre tap, vbb rose by 0.13 V from tt to ss and fell by 0.12 V from tt to ff, because the string voltages grow with the constant-gm current, which is highest at ss. Band 15 at ss then fell 13 MHz and band 0 at ff rose 12 MHz, outside their 8 and 12 MHz margins. The cells as they were had hidden this spread by pinning vbb to the low supply at ss.

## Fix

vco_core now biases the string and the varactor B gate apart.

| Device | Role |
| --- | --- |
| M6, M17 | string reference (50 uA), M17 cascodes M6 so its drain stays near 0.35 V |
| M18, M19 | cascode gate, a diode fed with 10 uA from the varactor B branch |
| M7, M8 | string mirror at L = 1, M8 feeds the centre tap with 0.5 V of headroom at ss |
| M14, M15, M16 | varactor B branch, 25 uA from itail |
| M21, M22 | two stacked nfet diodes that set vbb |

The diode stack replaces R1. Its voltage depends only weakly on its current, and it falls with temperature, which offsets the rise of the current at ss. vbb is 1.51, 1.46 and 1.55 V at tt, ss and ff, against 1.56, 1.56 and 1.43 V before. The centre tap, the varactor A gate and the replica M9 keep their resistors. The cascode's gate comes from the varactor B branch, which starts from itail alone, so the string has no zero-current state.

Pushing, +50 mV steps from an enabled start (build/runs/supply/push2-U4-tt, -ss and -ff):

| Corner, band | Core | Bank | Bias | Sum |
| --- | --- | --- | --- | --- |
| tt, 11 | -3.2 | +23.0 | -0.7 | +19.1 MHz/V |
| ss, 14 | -11.5 | +30.9 | -25.2 | -5.8 MHz/V |
| ff, 5 | +3.6 | +11.9 | +3.7 | +19.2 MHz/V |

The cells as they were gave -67.7, -134.3 and -45.2 MHz/V at the same points.

The band map keeps its margins (band 15 at ss 31 MHz and band 0 at ff 26 MHz beyond the half band), every band starts within 250 ns at ss, and the gain's spread over the middle 75% of the window at ff falls from 1.86:1 to 1.35:1.

| Corner | dj_pp at clk_out | Tank crossings | 10 MHz on vctrl | Before, previous bench |
| --- | --- | --- | --- | --- |
| tt, band 10 | 4.97 ps | 4.31 ps | 1.77 mV | 6.50 ps |
| ss, band 14 | 5.47 ps | 4.49 ps | 2.81 mV | 8.92 ps |
| ff, band 5 | 4.12 ps | 3.60 ps | 1.04 mV | 4.55 ps |

ss still misses its 5 ps. With the pushing this small, the larger share is now the ripple that reaches vctrl, because the tank's common mode follows vdd at 10 MHz and C7 and C8 carry it onto the varactor sources. The bank's +23 MHz/V at tt, from the bottom plates of its open switches lifted to vdd, is the largest pushing term left. The records are in runs/pushing-attempts.txt, and the oscillator and ripple figures on the new cells are in runs/osc-{tt,ss,ff}.txt and runs/ripple-{tt,ss,ff}.txt.
