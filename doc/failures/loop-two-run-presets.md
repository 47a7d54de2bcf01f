# Two-run form started from settled presets

This cut was tried on a branch and not kept. It saves about 0.3 CPU minutes a corner, and it changes the settling run that `make loop-forms` also runs, so the recorded comparison of the two forms (`runs/loop-forms-tt.txt`) would no longer be of the bench's code. The loop bench still starts both runs through en and holds them to 0.3 µs. The runs of the branch are kept as `runs/loop-presets-attempt-tt.txt`, `runs/loop-presets-attempt-ss.txt` and `runs/loop-presets-attempt-ff.txt` (the first on its final code 5dab742, the other two on 4bb40f0, whose ten-cycle run is the dropped preset start below).

In the clean-clone CI run of 5d22fb6 the loop bench took 14.6 CPU minutes at tt. The settling run and the ten-cycle run both held the pump for 0.3 µs after en, because the pump's replica servo settles 230 to 270 ns after en (`loop-start-through-en.md`). The ten-cycle hold alone took 4.46 minutes, and its time points show where: 2974 points from 0 to 120 ns at 40 ps, 6709 from 120 to 250 ns at 20 ps, and 7814 in the last 50 ns at the fine step.

## What changed

The pump stage now also prints every internal node of the bias and the pump (102 nodes, `bias_nodes`) 20 ns before its first pulse, where the servo has settled. The settling run starts from those values with en high, trims C1 at 136 ns and is released at 196 ns. Its step (0.596 µs) and stop (2.596 µs) move with the release, so it runs exactly as long after the release as before. Both runs print the servo's trim node over the last reference period before the release, less the pump run's value (`servo_offset_mv` for the settling run, `loop_servo_offset_mv` for the ten-cycle run), and fail above 5 mV. The ten-cycle run and the whole loop of `make loop-forms` keep their start through en and their schedule.

## Failures on the way

- With the presets the transient stopped within 0.2 ps with "timestep too small", with and without KLU and device bypass. A first step of 1 fs (the `.tran` print step) passes, so the preset deck uses it (`runs/loop-preset-start-tt.txt`).
- Even from the presets the start of the unpreset nodes throws the servo: its trim node falls from 1.14 V to 0.89 V within 40 ns and is back within a few mV about 120 ns after the start. The presets halve the servo's wait but do not remove it. The kick was not traced further.
- The settling run released at 200 ns stopped 0.1 ns before a behavioural divider edge, which moved that edge by 13 ps, and the first form of `join_reference` rebound its new argument (`runs/loop-tt-settling-release-200ns.txt`). The behavioural divider's edges sit 0.0 to 0.2 ns after each multiple of 8 ns at every corner, so the release is now 196 ns.
- The ten-cycle run was also started from presets, with the oscillator's core nodes taken from the tuning session's means and gp and gn 0.1 V either side of their mean. With 75 ns from the trim at 130 ns to the release it held 4.6 MHz slow and model_agreement read 11.8% (`runs/loop-tt-ten-hold-75ns.txt`), because the trim's 1 ns pulse knocks vcp down by about 0.2 V and the filter takes about 60 ns to recover. With the whole loop's 110 ns restored (release at 240 ns) the hold took 16022 points against 17698, but read at 130 ns the oscillator was still slowing, the trim was −4.84 mV against −2.75 mV, and the run held 3.6 MHz slow instead of 2.4 MHz. model_agreement moved from 7.11% to 11.32% at tt and from 1.65% to 8.43% at ss, far outside its noise, for about 0.6 CPU minutes a corner. That start was dropped (`runs/loop-tt-ten-presets.txt`, and the ten-cycle parts of `runs/loop-presets-attempt-ss.txt` and `runs/loop-presets-attempt-ff.txt`, all of commit 4bb40f0 on that branch).

## Before and after

| tt | CI run of 5d22fb6 | Settling run from presets |
| --- | --- | --- |
| Settling hold, CPU min (points) | 0.46 (6036) | 0.31 (3987) |
| Settling run, CPU min (points) | 3.48 (48956) | 3.51 (48938) |
| residual_error_ps | 16.05 | 20.06 |
| model_step_pct | 10.44 | 10.46 |

The settling run keeps 2049 of its 54992 time points, about 0.15 CPU minutes, and the hold about as much again, so the bench saves about 0.3 CPU minutes a corner. The target of 2 minutes is not met.

The residual moved by 4 ps within its own noise. The settling errors scatter by about ±8 ps from cycle to cycle, and the largest error over a 20-cycle window, slid over the last 100 cycles, spans 16.1 to 20.6 ps in the CI run and 14.4 to 23.3 ps here. At ss it reads 24.91 ps against 25.05 ps.

Most of the held start's time is the fine step's last 50 ns and the start itself, whose points cost several Newton iterations each. A shorter hold needs a trim that does not knock the filter (a longer, smaller pulse) or a second reading after the trim.
