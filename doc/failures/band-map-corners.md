# Band map missed the range at ss and ff

The first bank placed bands 0 and 15 at 2.86 and 3.29 GHz at mid-rail at tt. The map moves by +8.4% at ff and -6.3% at ss, mostly with the MIM capacitance, so band 0 started at 3.016 GHz at ff and band 15 reached 3.125 GHz at ss only near the top of the pump window. The fine range was 4.21 band steps at tt and 3.62 at ss.

Holding band 0 half a band below 3.0 GHz at ff and band 15 half a band above 3.125 GHz at ss needs about 1.22:1 between their mid-rail frequencies, against 1.15:1 before. The changes are:

| Part | Before | Now |
| --- | --- | --- |
| Bank unit (cap_mim_m3_1) | 3.42 µm, about 26 fF | 4.45 µm, about 42 fF |
| Bank switch | 6 µm a unit | 16 µm a unit |
| Bottom-plate pull-up | 0.42/1 µm for every bit | 0.42/0.5 µm a unit |
| Bank bus wiring | 5 fF a side | 15 fF a side, plus 1 fF a unit on each bottom plate |
| Varactor devices | 5.2/0.5 µm | 20/0.5 µm |
| Gate coupling | 10.99 µm | 13 µm |
| C1 (gate to source) | 24.81 µm | 16.6 µm |
| C2 (between the sources) | 17.49 µm | 14.5 µm |

The feedback capacitors were cut to make room for the larger bank and varactor in the tank. The fine range now exceeds 4.5 band steps at every corner, and the gain at mid-rail rose to 210 to 230 MHz/V at tt and ss, because 4.5 steps of about 42 MHz need about 170 MHz/V on average over the 1.11 V window at ss. The 110 MHz/V of the first plan cannot hold together with this fine range. The pull-ups scale with the bit so that every bit's bottom plates settle in a few nanoseconds after a band change. The stronger pull-ups cost about 7% of the negative conductance at band 15, where the margin is largest.

The `osc` row bench prints the whole map, the end bands' mid-rail frequencies and the fine range at tt, ss and ff (runs/osc-tt.txt, runs/osc-ss.txt, runs/osc-ff.txt).
