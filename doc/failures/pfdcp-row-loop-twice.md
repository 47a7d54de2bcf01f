# pfdcp row samples that ran their loop deck twice

## Failure

In the clean-clone CI run of 5d22fb6 the `pfdcp` row bench took 27.7 CPU minutes for its 30 mismatch samples, too much of the 140 minutes that CI may take (TR-1). Four samples cost far more than the others. The loop deck of ss samples 3, 4 and 5 took 48 to 58 s and that of ff sample 7 took 95 s, against 14 to 31 s for the rest.

## Cause

Both are loop decks that ran twice.

- When the two halves of the window over the last 8 of 20 edges differ by more than 0.8 ps, the bench ran a new deck over 40 edges. The first 20 edges were simulated twice, and the whole loop stage cost about three 20-edge runs.
- For ff sample 7, KLU failed the operating point of the loop deck. Direct Newton, both gmin methods and ngspice's default adaptive source stepping all fail it. ngspice then ran the whole 20-edge transient from the unsolved state (vctrl at 0.30 V instead of its 0.945 V preset), and the bench ran the deck again with the sparse solver, whose adaptive source stepping converges. With KLU, 50 fixed source steps (`srcsteps=50`) also failed, and `gminsteps=50` or 100 or `itl1=500` or 2000 alone did not help. With 100 fixed steps KLU converges, and its operating point agrees with the sparse solver's within 1 mV at all 206 printed nodes (`build/scratch/ff7`, a copy of the CI deck).

## Fix

The loop deck now runs in one `melbench.Session`, with its stop time at 40 edges.

- The run first stops at the end of the 20-edge run, where the former deck stopped, and the figures are read over the last 8 of 20 edges. When the drift is above 0.8 ps, the same run is resumed to 40 edges and read again over its last 8, so a drifting sample pays only for its extra 20 edges. The window, the drift bound and the reading are unchanged.
- While the first part runs, the bench watches the log. When it shows "source stepping failed", ngspice is ended there and the next solver starts, so a failed operating point costs only its own solve. The solvers are plain KLU, then KLU with `srcsteps=100`, then the sparse solver with its defaults (the CR-13 fallback). A sample whose operating point KLU solves runs exactly as before.

Two versions were set aside.

- A stop at the pump release (1 ns) to check the operating point before the transient moved ss sample 1 from 5.532 to 5.469 ps and its drift from 0.601 to 0.474 ps, because the stop and resume change the sequence of time steps (`build/signoff-pfdcp-ss5`). A stop at 1 ps also cut the first time step from 0.1 ps to 0.01 ps. Without that stop, ss sample 1 read 5.532 ps again (`build/signoff-pfdcp-ss1b`).
- KLU with `srcsteps=100` as the first solver. Every ff sample needs source stepping, and 100 fixed steps failed samples 1, 3, 4, 5 and 6, which the default adaptive stepping solves. Samples 3 to 6 fell back to the sparse solver, and sample 1, which the sparse solver fails too, stopped with no figure (`runs/pfdcp-ff-source-steps.txt`).

## Results

All ten samples were run at each corner, one corner at a time, beside four other helpers' benches: tt and ss on 2adaf2c, whose runs stand for the final bench because none of their samples steps its sources, and ff on the final bench (`runs/pfdcp-tt.txt`, `runs/pfdcp-ss.txt`, `runs/pfdcp-ff.txt`).

Every sample reads the static error, drift and spur of the CI run to the printed digit, except two. ss sample 3 reads 12.613 ps and -83.53 dBc against 12.646 ps and -83.55 dBc. Its run stops at 20 edges, where the time step is cut to meet the stop, and goes on from there instead of running 40 edges straight. ff sample 7 reads -7.566 ps and -84.31 dBc on KLU with 100 source steps, against -7.569 ps and -84.31 dBc on the sparse solver. The rows read ref_spur -82.51, -81.96 and -82.11 dBc and static_phase_error 10.976, 18.806 and 7.566 ps at tt, ss and ff, as in the CI run except 7.566 against 7.569 ps at ff.

| Corner | Oscillator stage, CPU min (CI run) | Loop stage, CPU min (CI run) | Whole corner (CI run) |
| --- | --- | --- | --- |
| tt | 5.53 (4.96) | 3.65 (3.04) | 9.18 (8.01) |
| ss | 4.26 (3.67) | 3.91 (4.59) | 8.16 (8.26) |
| ff | 6.21 (6.20) | 3.96 (5.18) | 10.18 (11.38) |

The oscillator stage is unchanged, so its ratio to the CI run gives the load: 1.11 at tt, 1.16 at ss and 1.00 at ff. Scaled by it, the 30 samples take about 25.5 CPU minutes against 27.7. The loop stages of the four samples that ran twice took 134 s against 249 s. The target of 5 minutes off was not reached, because the oscillator deck, the larger half, was not cut.

## Oscillator deck, not cut

The oscillator deck is the larger half of each sample. It was not changed, because every change tried moved what it reads. On tt sample 1 the deck takes 63175 Newton iterations over 11712 accepted and 4037 rejected time points. The 6 ps windows take about 3100 points, and the start-up before them and the dwell after the vctrl step take the rest at a truncation-limited step of about 15 points a cycle.

| Change (tt, ss and ff sample 1) | Iterations | Result |
| --- | --- | --- |
| vctrl step at 90 ns instead of 120 ns | -13% tt, -12% ss, -13% ff | tt low level 0.21 MHz higher and gain 0.3% lower, so the oscillator still drifts at 90 ns, although the creep check passes (-0.003 MHz) |
| Coarse step at most 25 ps instead of 100 ps | -13% tt, -6% ss, -2% ff | frequencies unchanged within 0.01 MHz, but the control input's time constant moves by -1.8% at tt and ss and its leak by up to 0.04 µA |

The control input fit integrates the pin current over the dwell, which runs at the coarse step, so its time constant depends on that step by about 2%. That sensitivity was found here and not pursued.
