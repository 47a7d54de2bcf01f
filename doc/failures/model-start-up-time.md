# Model bench paid for three slow oscillator starts

## Failure

The `model` bench runs three transistor oscillator decks before its loop model: the band map, the tuning curves of the bands nearest the targets, and the kick run for the impulse sensitivity and the control input. After the first cut (12 kicks) they still took 1.43, 2.08 and 2.43 of the bench's 7.50 CPU minutes at tt (`runs/model-tt.txt` on 715a23c). The planted fault `model_filter_r1_half` reruns the bench at every corner, so each of those minutes costs six in CI (TR-1).

## Where the time went

Each deck started the tank through en and spent a fixed 320 ns on start-up at the coarse 20 ps step before its first reading. For the map that is about as many points as its 16 readings. The kick run then took its 12 kicks at 200 points a cycle over about 44 ns, and its two control input steps over about 450 ns more.

Probed alone at tt (`runs/model-start-probes.txt`):

- Through en, the swing checks of `osc.tuning_map` find the swing settled 160 ns after en in the map run and 140 ns after en in the curve run.
- From its operating point with en high and a differential pulse of about 0.1 pC, the kick run's swing is within 0.1% of its final value from 60 ns on.

## Fix

- The map and curve runs pass a first check window of 160 ns to `osc.tuning_map` instead of its default 320 ns (`START_WINDOW` in `benches/model.py`). The checks still go on every 20 ns until the swing has settled within 3%, so a slower start at another corner only costs its own time. `benches/osc.py` is unchanged.
- The kick run starts from its operating point with en high and a 1 mA, 90 ps differential pulse (`START_PULSE` in `model/jitter.py`), and the kicks begin at 160 ns instead of 320 ns. The check that the swing agrees within 3% between the two 20 ns spans before the first kick stays, as do the 200 points a cycle over the kicks and the kick spacing.

## Effect on the readings

In the probes the first readings after the start move slightly. Bands 0 to 4 of the map read 0.1 to 1.0 MHz lower, and the 0.3 V readings of bands 7 and 10 read 0.7 and 0.3 MHz lower. The bands that reach the targets (5 to 13) read the same to 0.1 MHz at mid-rail.

The impulse sensitivity is unchanged within the scatter of its fit: 1.573e12, 1.559e12 and 1.546e12 rad/C with the kicks at 160 ns, half a carrier cycle later, and at 320 ns, against 1.556e12 rad/C before. The control input reads differently after an operating-point start. At 0.937 V it is 1.100 to 1.107 pF behind 8.19 to 8.29 ns, against 1.130 pF behind 8.39 ns after a start through en, and at 0.323 V it is 1.285 to 1.290 pF behind 9.45 to 9.68 ns, against 1.259 pF behind 9.01 ns. Because the operating-point start with the kicks at 320 ns gives the same readings as at 160 ns, the move comes from the start and not from the earlier kicks. The cause within the cells was not traced. With the loop of `runs/model-tt.txt`, these readings move the phase margin by -1.1 to +0.4% and the bandwidth by -0.4 to +0.2%, and the lowest margin (N = 25, band 13, setting 3) by -0.8%.

## Results

The bench on 89bf11c is recorded in `runs/model-tt.txt`, `runs/model-ss.txt` and `runs/model-ff.txt`, each run alone (load average below 2), with the CPU time of every stage. At tt, against 715a23c:

| Stage | Before (min) | After (min) |
| --- | --- | --- |
| band map | 1.43 | 1.12 |
| tuning curves | 2.08 | 1.62 |
| pump currents | 0.86 | 0.81 |
| kick run | 2.43 | 1.96 |
| noise runs and budget | 0.19 | 0.19 |
| cold starts | 0.61 | 0.55 |
| whole bench | 7.50 | 6.15 |

| Row at tt | Before | After |
| --- | --- | --- |
| lock_time | 14.367 µs | 14.367 µs |
| bandwidth, lowest and highest | 1.0730 and 2.7652 MHz | 1.0686 and 2.7602 MHz |
| phase_margin, lowest | 62.90° | 62.35° |
| jitter | 0.3867 ps | 0.3868 ps |

The lowest margin moves by -0.87%, mostly through the control input above. The lowest bandwidth moves by -0.41%, partly because the pump's dn current at setting 0 read 202.0 µA instead of 204.1 µA, although the pump deck is unchanged and its vcp (the N = 25 lock point of band 10, 0.937 V in both runs) moved by less than 1 mV. That sensitivity of the pump reading was not traced.

At ss and ff (the records before are 715a23c's, with one cold start each, so their cold starts and totals do not compare):

| Stage | ss before | ss after | ff before | ff after |
| --- | --- | --- | --- | --- |
| band map | 1.24 | 1.51 | 1.43 | 1.21 |
| tuning curves | 1.42 | 1.38 | 2.07 | 1.47 |
| pump currents (unchanged) | 0.74 | 0.93 | 0.81 | 0.67 |
| kick run | 1.82 | 1.74 | 2.43 | 1.95 |

The unchanged pump deck moved by +26% and -17% between the two sets of runs, so these stage times carry that much noise. At ss the map's swing check first passed 240 ns after en, and the control input at 0.856 V read 1.252 pF behind 10.28 ns against 1.302 pF behind 11.05 ns. The rows at ss (lock_time 14.623 µs, bandwidth 1.311 to 2.8903 MHz, phase_margin 57.83°, jitter 0.6078 ps) and at ff (14.623 µs, 1.0139 to 2.4768 MHz, 60.19°, 0.3186 ps) are within 0.6% of 715a23c's bandwidth, phase margin and jitter, and lock_time is the same as in the runs with the spread cold starts (`runs/model-starts-ss.txt`, `runs/model-starts-ff.txt`).

The bench before the cut (a91b910), run at ss just after these runs (`runs/model-ss-before-start-cut.txt`), took 7.86 CPU minutes against 7.80 (band map 1.36, curves 1.57, pump 0.79, kick run 1.84, cold starts 2.42), so at ss the cut is within the noise. Its lock_time was 14.751 µs (13.983 to 14.751), one lock grid step above the 14.623 µs after the cut.

The cut is 1.35 CPU minutes at tt and about 0.1 at ss, short of the 2 minutes a corner aimed for. Running the tuning curves in the same ngspice session as the map, which would save the curve run's start-up as well, was not done.
