# Ripple bench settling

The `ripple` bench reads ripple_jitter as the peak-to-peak TIE of clk_out over one whole ripple period, after a straight-line fit, with 20 mV peak to peak of 10 MHz on vdd and the oscillator open loop. The run starts from the enabled operating point, settles at the oscillator bench's coarse step and records the window at 200 points a cycle.

## Failure

The figure depended on how the run had settled. Over the settling variants in the record of the ripple bench's attempts, the tt figure moved from 3.48 to 4.22 ps on the older schematic cells, while the TIE's 10 MHz tone stayed at 3.37 ps. The bench had no check that told a settled window from one that was not. In the clean-clone CI run of 08082c4 the row read 3.89, 3.48 and 3.84 ps at tt, ss and ff.

## Cause

Two transients were still in the window, which opened 100 ns after the start.

The start leaves a slow fall of the oscillator's frequency, which bends the TIE across the window. The bench as it was, run again on the cells of 08082c4, gave the CI figures to the last digit with a bend of +0.30, +0.46 and +0.22 ps at tt, ss and ff. The tt deck was then run at the fine step up to 500 ns, and each whole ripple period was measured on its own.

| Window at tt | dj_pp | Bend | vctrl drift |
| --- | --- | --- | --- |
| 100 to 200 ns | 3.888 ps | +0.302 ps | +306.7 µV |
| 200 to 300 ns | 3.592 ps | +0.013 ps | -13.8 µV |
| 300 to 400 ns | 3.590 ps | +0.005 ps | -16.5 µV |

The bend had died out by 200 ns, and it had lifted the tt figure by 0.30 ps. A bend adds to dj_pp almost one for one.

The return from the coarse to the fine step bends the TIE as well, for about 10 ns. With the fine step 5 ns before the window, the first window read a bend of -0.05 ps and dj_pp 3.154 ps at ss, whether it opened at 300 or at 400 ns, against 3.196 ps one period later.

Note that a fit of the bend beside the tone alone is not enough. Over one period the TIE's second harmonic in cosine phase looks much like a quadratic, and the fit reads it as a bend of about 7.4 times its amplitude. The windows that had settled read -0.01 to -0.03 ps that way, with second harmonics of 0.007 to 0.022 ps peak to peak.

## Fix

The row's definition is unchanged: dj_pp is the peak-to-peak TIE of one whole ripple period after the straight-line fit. The bend is judged, never subtracted, and the swing and vctrl drift checks still fail the bench at once. The settling changed as follows.

| Setting | Before | Now |
| --- | --- | --- |
| First window | 100 ns after the start | 300 ns, three ripple periods |
| Fine step from | 5 ns before the window | 15 ns before the window |
| Bend fitted beside | the 10 MHz tone | the tone and its second harmonic |
| Settled check | none | bend within 0.05 ps, 1% of the 5 ps limit |
| Run on | none | up to two more whole ripple periods at the fine step |

The run is held in an interactive ngspice session. When the bend of a window is over 0.05 ps, the session runs on for one more ripple period and the next period is judged, so a window still opens at the ripple's zero. When the third window has not settled either, the bench fails with "the TIE still bends after 3 ripple periods". If you see that message, look at the bends that it lists. A bend that shrinks from one window to the next means a start that settles more slowly than before, and a bend that holds its size means a drift that the circuit itself sustains. Do not raise the limit to get past either one.

The bench prints each judged window with its bend and dj_pp, and the figure `window_ns` gives the start of the window that was measured. The extension was tried in real runs with the limit set to 1e-6 ps in a driver script. At tt the session ran on to 500 ns and the bench failed after the third window, as it should.

## Results

Runs of 93e564e through `signoff sim`, one corner at a time and one ngspice thread each. The bank is extracted and the other cells are schematic. Every corner settled in its first window. The bends before are those of the bench as it was, fitted as now.

| Corner | dj_pp, CI of 08082c4 | Bend then | dj_pp now | Bend now | vctrl drift now |
| --- | --- | --- | --- | --- | --- |
| tt | 3.888 ps | +0.302 ps | 3.556 ps | -0.020 ps | -0.4 µV |
| ss | 3.480 ps | +0.458 ps | 3.189 ps | +0.012 ps | -6.7 µV |
| ff | 3.845 ps | +0.218 ps | 3.657 ps | -0.030 ps | -41.1 µV |

The settled windows of the other runs, and the period after the first window at ff, agree with these figures within 0.05 ps (3.580 to 3.592 ps at tt, 3.196 ps at ss and 3.705 ps at ff, where the bend read +0.006 ps). That is the spread that the bend limit allows.

The bench's CPU depends on the machine's load, so the ripple runs as they were and as they are now were also run side by side with `ngspice -b`. The longer settling costs 0.49 CPU minutes at tt and 0.42 at ss. An extension by one more period would cost about 1.2 CPU minutes more.

| Corner | CI of 08082c4 | Bench as it was, rerun at load 4 to 5 | Bench now, at load 1 to 2 | Ripple run side by side |
| --- | --- | --- | --- | --- |
| tt | 1.63 min | 1.89 min | 2.19 min | 1.42 to 1.91 min |
| ss | 1.55 min | 1.54 min | 2.22 min | 1.45 to 1.87 min |
| ff | 1.69 min | 1.63 min | 2.18 min | not run |

## What stays open

The figure depends on the ripple's phase at the window. Over one period the least-squares line takes up part of the tone, by an amount that depends on where the tone starts. In the settled runs, windows opened at other times than a whole number of periods after the start read 2.93 to 3.62 ps at tt and 3.16 to 3.91 ps at ss. The same windows with the line fitted beside the tone and its harmonics read 3.17 to 3.20 ps at tt and 3.43 to 3.46 ps at ss, whatever the phase. The bench keeps the window at the ripple's zero, which reads 0.38 and 0.42 ps above that at tt and ff (3.23 ps) and 0.27 ps below it at ss. The limit holds with either reading.
