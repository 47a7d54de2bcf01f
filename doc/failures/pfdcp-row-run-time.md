# pfdcp row bench too slow for CI

## Failure

The `pfdcp` row bench runs ten mismatch samples at each of tt, ss and ff, so 30 runs of `benches/pfdcp.py row` in a whole `signoff run`. In the clean-clone CI run of 5d0eda3 they took 43.5 CPU minutes, about 90 s a sample under the load of the other benches and 56 to 70 s run alone. That is too large a share of the 140 CPU minutes that CI may take (TR-1).

## Where the time went

The bench prints the CPU time of its two decks (`cpu_osc_s`, `cpu_loop_s`). On tt sample 1 of the committed bench (`build/dev-base-tt`, machine load about 4) they were:

| Deck | CPU | Time points | Where the points were |
| --- | --- | --- | --- |
| Oscillator gain | 41.8 s | 16483 | 8333 at the 6 ps step over 50 ns of windows and leads, 4950 in the 210 ns of start-up before them, 3200 in the dwell after the step |
| Loop | 36.8 s | 4490 | about 136 points and 1.1 s a reference cycle over 0.27 µs, plus about 3 s of parsing and operating point |

Started through en, the oscillator began to oscillate only after about 85 ns at ss, and its frequency still crept by 0.2 MHz in 10 ns at 240 ns, when the step came. The loop spent 20 of its 34 cycles in the reading window.

## Fix

The readings keep their trap step (6 ps in the frequency windows, reltol 1e-4 in the loop), and the settled checks stay.

- The oscillator starts from its operating point, with en high from the start and a kick of about 0.1 pC on gp. On ss sample 9 at 6 ps throughout, its frequency then moves by less than 0.06 MHz in 10 ns after 60 ns.
- The vctrl step comes at 120 ns instead of 240 ns. It cannot come earlier, because the current into vctrl, which the control input fit takes as its DC level, still decays from about 0.5 µA with about 35 ns after the start. With the step at 60 ns the fitted time constant came out 13 to 15% low, and ref_spur 0.9 to 1.2 dB high (tt sample 1 and ss sample 9).
- The frequency windows are 5 ns (14 to 16 cycles) instead of 10 ns, and the 6 ps step starts 2 ns before them instead of 30 and 10 ns. On a record at 6 ps throughout (ss sample 9), windows of 4 to 10 ns give the same gain within 0.06%. The dwell after the step stays at 90 ns: 70 ns read the high level 0.7% low, and the control input fit needs the whole span.
- Both decks keep only the vectors they write out. The output is the same byte for byte, and the oscillator deck took 15% and the loop deck 11% less CPU.
- The pump is released at 1 ns, before the first reference edge, instead of at 6 ns, so the loop works from the first cycle. The static error and spur are read over the last 8 of 20 reference edges, in a window that opens and closes between edges, instead of over the last 20 cycles of a 0.27 µs run. The run stops 6.5 ns after its last edge. The two halves of the window must agree within 0.8 ps, which is the former bound of 2 ps between two 10-cycle halves, scaled to halves 4 cycles apart. When they do not, the deck runs again over 40 edges.
- The decks include the four kit cells of `build/kitcells.spice` instead of the whole standard cell library, which saves about 0.5 s of parsing a run.

These were tried and set aside:

| Change | Result |
| --- | --- |
| trtol 20 and 40 on the oscillator deck | 31 and 40% fewer points, but the gain moved by -0.25 and -0.44% and the creep grew to 0.26 and 0.52 MHz |
| Step at 60 ns, with the DC level of the fit taken as a decaying exponential | the exponential was not determined by the quiet time before the step, and the fitted time constant moved by 9% between quiet times of 30 and 40 ns |
| Loop over the last 8 of 18 edges | ss sample 9 reads 0.34 ps lower with a drift of 0.53 ps, too close to the bound for samples that settle further |
| `.nodeset` of the pump's replica and dummy nodes | did not make the KLU operating point of ff sample 7 converge |

## Results

All ten samples at tt, ss and ff met both rows on b55b736 (`runs/pfdcp-tt.txt`, `runs/pfdcp-ss.txt`, `runs/pfdcp-ff.txt`), beside 4 to 7 other simulations on the machine:

| Corner | ref_spur | static_phase_error | Before | CPU a sample | Loop run twice |
| --- | --- | --- | --- | --- | --- |
| tt | -82.51 dBc | 10.976 ps | -82.7 dBc, 10.7 ps | 51.8 to 73.9 s | none |
| ss | -81.96 dBc | 18.806 ps | -82.2 dBc, 18.9 ps | 44.7 to 78.9 s | samples 3, 4, 5 |
| ff | -82.11 dBc | 7.569 ps | -82.42 dBc, 7.43 ps | 49.6 to 126.9 s | none |

No figure moved by more than 2 ps or 2 dB. The worst spur of each corner reads 0.2 to 0.3 dB higher. At ss and ff the control input's time constant fits 2 to 3% lower (6.10 to 6.43 ns against 6.32 to 6.55 ns at ff), because the current into vctrl is read 120 ns after the start instead of 240 ns after en. At tt, samples 1 and 2 moved by 0.06 dB or less. The most a sample moved was ff sample 7, by 0.72 dB.

Sample 1 run just after the committed bench, at the same load, took 0.67, 0.68 and 0.82 times as long at tt, ss and ff (50.3 against 74.7 s, 40.6 against 60.1 s, 61.7 against 75.3 s). Against the 56 to 70 s a sample that the committed bench took alone, that is about 38 to 57 s, so the target of 30 s was not reached. The loop deck takes 0.53 to 0.67 of its former time. The oscillator deck saves 20 to 30% at tt and ss and almost nothing at ff: most of its points are now taken at the truncation-limited coarse step, which costs more a point than the 6 ps step, and at ff it needs 54 points a nanosecond there. A sample whose loop runs a second time (three at ss) and ff sample 7, whose KLU operating point fails after about 21 s, cost 1.5 to 2 times as much. Both would be cheaper if the loop deck ran in one `melbench.Session` and was resumed to 40 edges, with a stop just after the operating point to change solver, instead of starting again; that was not done.

The attempts and their figures are listed in `runs/pfdcp-speed.txt`.
