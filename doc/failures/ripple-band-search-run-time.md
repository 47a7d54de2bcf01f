# Ripple bench band search run time

## Failure

In the clean-clone CI run of 5d22fb6 the `ripple` bench took 4.31, 4.25 and 4.93 CPU minutes at tt, ss and ff (0.55, 0.54 and 0.62 of them in the band search). Its share of the cut that TR-1 needs was set at 0.7 CPU minutes a corner.

## Where the time went

The ripple run of the tt deck was rerun alone with stops along the way (`runs/ripple-speed.txt`). The window holds most of the points, and the 95 ns of settling at the coarse step cost about as much as 12 ns at the fine step, because a coarse point takes 5.7 Newton iterations against 3.0.

| Part of the run | Time points | Iterations | CPU |
| --- | --- | --- | --- |
| settling, 0 to 95 ns at 20 ps | 5148 | 29,304 | 24.7 s |
| fine lead, 95 to 100 ns | 3102 | 9419 | 6.5 s |
| window, 100 to 200 ns at 200 points a cycle | 62,425 | 189,238 | 173.1 s |
| tail, 0.5 ns | 314 | 952 | 1.0 s |

The band search ran three checks: the middle band, the end band on the target's side, and the band that the line through them expects. Each check was an operating point run (1.3 s) and an 11 ns transient at 5 ps (8635 iterations). The ripple run then repeated the operating point run of the chosen band, whose deck is the same as the check's.

## Fix

The ripple run is the same deck as before, apart from its end, so the row's evidence is unchanged: one whole ripple period at 200 points a cycle, the swing and vctrl drift checks, and the clkbuf_16 and divider cell on transistors. The following changed.

- The second check goes to the band that a first guess of the bank expects from the middle band's reading. The guess (`CODE_FRACTION`) is that one code step moves 1/f² by 2.8% of its value at the middle band, which lies between 2.6% and 2.9% in the oscillator bench's maps. A band read within a third of a band step of 3.125 GHz is taken without a check of its neighbour, whether or not the checks lie on both sides of the target. The step comes from the line through the two checks. When the guess misses, further checks follow that line until the nearest band is found, as before. Two checks found the band at every corner (bands 8 and 10 at tt, 8 and 14 at ss, 8 and 5 at ff).
- A check runs at the coarse step until 5 ns and at 5 ps from there, and still reads over 6 to 11 ns. This cut the check's iterations by 25% and moved the tt reading by -0.04 MHz. The reading fails when any step from 6 to 11 ns is longer than 5 ps or gives fewer than 50 points a cycle (`band_reading`).
- The ripple run takes its kick from the chosen band's operating point run.
- The ripple run ends 20 ps after its window instead of 0.5 ns.

The band reading now uses `read_record`, `fine_window` and `osc.least_points` instead of copies of them, and `tie_parts` and `tone_fit` share one least-squares fit. The measurement of the three CI records of 5d22fb6 gives every figure unchanged after that change.

## What was left, and why

| Idea | Result |
| --- | --- |
| Shorter settling, with the ripple's phase moved so that the window still opens at its zero | with the window at 80 ns the vctrl drift read 382 µV at tt and 493 µV at ss (limit 500 µV), the bend grew to +0.77 and +1.23 ps, and dj_pp to 4.59 and 4.62 ps, for about 5 CPU seconds saved. The settling was kept |
| Coarse step above 20 ps | the trap error already limits the step to 9 to 17 ps once a carrier cycle, and 25 to 40 ps took as many iterations over 40 ns |
| Small-signal resonance (op and ac) as the first guess of the band | it lies 1.9% to 6.9% above the oscillating frequency, depending on corner and band, about two band steps of spread |
| Checks started by a current pulse from their own operating point | one ngspice run a check instead of two, but the tt reading moved by +1.1 MHz, which changes the record's step |

The fine lead stays at 5 ns, because the step change pulls vctrl down by about 0.15 mV and it recovers in about 5 ns (`ripple-bench-run-time.md`).

## Results

The final code was run one corner at a time, with four other helpers' simulations on the machine (load average 3.4 to 4.1). The records are `runs/ripple-tt.txt`, `runs/ripple-ss.txt` and `runs/ripple-ff.txt`.

| Corner | Band search, CI of 5d22fb6 | Band search now | Ripple run, CI of 5d22fb6 | Ripple run now | dj_pp before | dj_pp now |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.55 min | 0.33 min | 3.75 min | 3.85 min | 4.1672 ps | 4.1672 ps |
| ss | 0.54 min | 0.29 min | 3.71 min | 3.52 min | 4.0352 ps | 4.0352 ps |
| ff | 0.62 min | 0.35 min | 4.30 min | 3.99 min | 3.7948 ps | 3.7982 ps |

At tt and ss every figure is the same as before. At ff the band reading came out 0.15 MHz lower (3.12793 against 3.12808 GHz), which rounds the record's step to 1.599 ps instead of 1.598 ps, and dj_pp moved by +0.003 ps, the bend by +0.003 ps and the vctrl drift by -0.6 µV.

The stage times of these runs carry the machine load: the ripple run, whose deck did not change, took 2.92 CPU minutes at tt before the cut at a load of 1.3 to 2.4, and 3.85 minutes here. The ratio of the two stages depends much less on the load. The band search took 0.144 to 0.147 of the ripple run's time in the CI run, and 0.082 to 0.088 now. Scaled to the CI run's ripple run stages, the band search takes about 0.24 CPU minutes less at each corner, and the operating point run and the shorter tail that left the ripple run about 0.04 more. That is short of the 0.7 minutes aimed for. The rest would have to come from the settling or the window, and both hold the row's evidence as it stands.
