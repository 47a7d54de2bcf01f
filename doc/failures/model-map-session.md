# Model bench started the oscillator twice and wrote its cold starts as text

## Failure

In the clean-clone CI run of 5d22fb6 the `model` bench took 5.75, 7.24 and 7.82 CPU minutes at tt, ss and ff, and the planted fault `model_filter_r1_half` runs it again at every corner (TR-1). The band map and the tuning curves were two transistor runs, and each paid its own oscillator start of 160 to 240 ns. The eight cold starts at ss and ff took about 2.4 CPU minutes.

## Where the time went

The two oscillator runs at tt accepted 39,911 and 49,282 time points. Of the curve run's points, 11,700 went to the start (7,300 at the coarse step and 4,400 at the fine step of the swing checks).

A cold start at ss (`cold25_3` of the CI run, 176,198 time points for 17.1 µs) took about 12 CPU seconds in ngspice and 1.7 s more to read its record in Python. Run without its record, the same deck took about 2.5 s less, and with only the recorded vectors kept (`save`) a further 0.3 to 2 s less, within the noise of the shared machine. The `wrdata` record was 77 MB of text. The points themselves follow the reference and divider edges, the pump pulses and the filter's response to them, so none of them was cut.

The control input steps of the kick run (idea 2 of the brief) already run at `jitter.COARSE_STEP` (20 ps, 16 points a cycle), not at the kicks' 200 points a cycle. They take 25,100 of its 60,500 points at tt. Reading them in the map session would need the same waits and spans, so it would not save time, and it would move the readings, which depend on the deck and on the start (see `model-start-up-time.md`). They were left in the kick run.

## Fix

- `benches/model.py` reads the band map and the curves in one interactive ngspice session (`MapSession`, on `melbench.Session`), with the circuit, loads, steps and start of `osc.tuning_map`. The swing checks of the start are those of the osc bench (first check 160 ns after en, then every 20 ns). Band pins and vctrl are pulse sources with 100 ps edges that the bench moves between readings. Each reading waits `osc.settle_time` and is read at `osc.STEP` (50 points a cycle or more) over the osc bench's lead and window.
- The curves are read in the osc bench's order, starting at the lowest level. Their first move, from the map's band 15 at mid-rail to the lowest level, is a step of more than `osc.LARGE_STEP` and so waits `osc.LARGE_SETTLE`. The mid-rail points are read again in the curves, because the map reads some bands up to 2.5 MHz away from the curve run (band 2 at ff, 3.0149 against 3.0174 GHz), which would move the gain next to mid-rail by about 2%.
- Every reading passes a settled check before it is used (`reading`): the frequencies of the two halves of the window must agree within 2 MHz and their swings within `osc.SETTLE_TOLERANCE`. The bench prints the largest difference of the halves (0.53 MHz at tt, 1.08 MHz at ss, 0.68 MHz at ff). The same check passes every reading of the CI run's separate curve runs, within 0.96 MHz (`runs/model-curve-halves-before.txt`).
- The cold starts keep only the recorded vectors and write them as a binary raw file (`model.loop.read_raw`), which also keeps the full precision of the time points.

## Failures on the way

The settled check stopped four development runs at tt (`runs/model-map-session-failures.txt`):

- The wait of a point was first taken after the move had already replaced the previous point, so band 8 waited 8 ns after band 7 instead of 30 ns. Its halves differed by 2 MHz and its swing by 6%.
- Starting the curves at mid-rail moved band 15 to band 7, which flips only bit 3. After `osc.BAND_SETTLE` (8 ns) the halves differed by 10 MHz, and after `osc.MANY_BITS_SETTLE` (30 ns) by 0.7 MHz. The osc bench's waits were set for the changes of its own sweeps, which flip bit 2 or 3 only together with the lower bits, so a jump of eight bands needs a longer wait. The curves now start with the level step instead.
- A tolerance of 0.5 MHz refused band 10 at 0.3 V 30 ns after band 7 (halves 0.53 MHz apart), although it read 2.9554 GHz against 2.9552 GHz in the separate curve run. The osc bench's readings differ by up to 0.96 MHz between halves, so the tolerance is 2 MHz. It still refuses the jump above.

## Effect on the readings

The band map and the curves agree with the CI run within 0.2 MHz, except the first two readings of the curves at 0.3 V. The separate curve run took them right after its start, and the session takes them 120 ns after a move. They read 0.5 and 0.2 MHz higher at tt, 1.3 MHz higher at ss, and 0.1 and 0.0 MHz at ff. At ss this lowers the slope of the lowest segment of band 14 by 1.0%, so the lowest lock point (N = 24, band 15) moves from 0.327 to 0.323 V and its gain from 340.2 to 336.6 MHz/V. The highest bandwidth at ss therefore falls from 2.897 to 2.865 MHz (-1.1%). The control input at that lower level reads 1.409 pF behind 11.73 ns against 1.378 pF behind 11.73 ns. The kick run is unchanged, so this 2.2% comes from the 4 mV lower level and from the control input's sensitivity noted in `model-start-up-time.md`.

## Results

The bench on 2fa01dc is recorded in `runs/model-tt.txt`, `runs/model-ss.txt` and `runs/model-ff.txt`. Each ran alone in this worktree but beside the benches of four other helpers (load average 3 to 4.4 on 8 cores), while the CI run was pinned to two cores. The unchanged pump deck and kick run moved by -11% to +32% against the CI run, so the stage times below carry that much noise. The counts of time points and the back-to-back timing of one cold start do not.

| Stage (CPU min) | tt CI | tt after | ss CI | ss after | ff CI | ff after |
| --- | --- | --- | --- | --- | --- | --- |
| band map | 1.17 | 1.19 | 1.36 | 1.34 | 1.30 | 1.25 |
| tuning curves | 1.59 | 1.50 | 1.20 | 1.19 | 1.61 | 1.53 |
| pump currents (unchanged) | 0.63 | 0.83 | 0.70 | 0.78 | 0.76 | 0.68 |
| kick run (unchanged) | 1.75 | 1.76 | 1.67 | 1.84 | 1.74 | 1.62 |
| noise runs and budget | 0.20 | 0.18 | 0.14 | 0.13 | 0.16 | 0.20 |
| cold starts | 0.52 | 0.45 | 2.41 | 2.03 | 2.50 | 2.10 |
| whole bench | 5.75 | 5.80 | 7.24 | 7.19 | 7.82 | 7.25 |

The map session accepts 83,652, 91,766 and 85,128 time points at tt, ss and ff, against 89,193, 97,508 and 90,822 in the two runs before (-6%), which is about 0.17 CPU minutes a corner. One cold start at ss, run back to back in both forms (`runs/model-cold-records-profile.txt`), took 12.2 CPU seconds with its binary record against 15.8 s with the text record and its read, so the cold starts save about 0.12 CPU minutes at tt and 0.54 at ss and ff. The expected cut is therefore about 0.3 CPU minutes at tt and 0.7 at ss and ff, and twice that in CI with the filter fault. That is short of the 1.2 minutes a corner aimed for, because the curves' waits replace most of the start they no longer pay.

| Row | tt CI | tt after | ss CI | ss after | ff CI | ff after |
| --- | --- | --- | --- | --- | --- | --- |
| lock_time (µs) | 13.983 to 14.367 | 13.983 to 14.367 | 13.855 to 14.623 | 13.855 to 14.623 | 13.855 to 14.623 | 13.855 to 14.623 |
| bandwidth (MHz) | 1.0735 to 2.7669 | 1.0713 to 2.7597 | 1.3127 to 2.8971 | 1.3149 to 2.8651 | 1.0120 to 2.4819 | 1.0121 to 2.4781 |
| phase_margin, lowest (deg) | 62.33 | 62.36 | 57.82 | 57.82 | 60.16 | 60.16 |
| jitter (ps) | 0.3868 | 0.3866 | 0.6077 | 0.6075 | 0.3189 | 0.3184 |

Every cold start locks at the same time as in the CI run. Apart from the highest bandwidth at ss (above), the rows move by 0.3% or less. The control input at the nominal lock point reads within 0.2% in capacitance, and its time constant moved by +1.2% at ss (10.283 to 10.408 ns) and at the lowest level at ff (7.175 to 7.261 ns), with the kick run unchanged and its level within 1 mV.
