# Whole transistor loop too long for CI at tt

The `loop` bench ran the whole transistor loop at tt for lock_tt, lock, power, divider_count and correction_sign. It took 31.8 CPU minutes run alone and 44.5 in the clean-clone CI run of 6d760de, of which the run after the release was 25.7. CI must come down from 242 to 140 CPU minutes (TR-1), and the whole loop alone takes most of what the loop bench could have at all three corners. The specification lets the two-run form serve where the whole loop would take over 30 minutes a corner, and the whole loop at tt sits at that limit run alone and above it under CI's load.

In CI the bench now runs the two-run form at every corner, tt included. Each figure names its run:

| Figure | Row | Run |
| --- | --- | --- |
| residual_error_ps | lock_tt, lock | settling run (behavioural oscillator and dividers, bias, detector, pump and filter on transistors) |
| step_error_pct | model_agreement | ten-cycle run against the model from the same 300 ps offset |
| count_errors | divider_count | ten-cycle run |
| correction_sign_ok | correction_sign | ten-cycle run |
| power_mw | power | ten-cycle run |

power_mw is the supply power of the ten-cycle run at N = 25, averaged over its ten whole reference cycles. It comes from the same deck as the whole loop's figure, with the same vdd source, output load and bias. The loop is in lock there except for the 300 ps it corrects, which adds at most about 9 µA of pump current (227 µA for up to 300 ps of each 8 ns cycle at tt), under 0.02 mW. The whole loop at tt stays as `make loop-forms`, which runs both forms at tt and compares them (`runs/loop-forms-tt.txt`).

`make loop-forms` ran both forms at tt on this code (`runs/loop-forms-tt.txt`, 48.5 CPU minutes beside other runs):

| Figure | Whole loop | Two-run form |
| --- | --- | --- |
| residual_error_ps | 26.25 | 13.31 (settling run) |
| power_mw | 15.84 (last 1 µs) | 15.87 (ten cycles) |
| count_errors | 0 over 298 cycles | 0 over 10 cycles |
| correction_sign_ok | 1 | 1 |
| step_error_pct | 5.80 (step, against the model) | 7.20 (ten cycles, against the model) |

The step responses of the whole loop and the settling run agree within 5.19% of the step. The two lock figures differ by 12.9 ps, mostly the static lag of about 20 ps that device bypass puts into the whole loop's control input (`loop-control-input-bypass.md`), which the settling run's behavioural oscillator does not have. lock_tt therefore reads 10 to 13 ps lower in CI than it did from the whole loop, and the whole loop's figure stays on record through `make loop-forms`.

The bench was also cut where that leaves the evidence as it was:

- The pump currents are read at a 60 ps step limit instead of 20 ps. At ss they move by 0.15% (up) and 0.30% (dn) in 38% of the CPU time.
- The settling run is one ngspice session. It reads vctrl at 240 ns, averaged over a reference period because the divider's edges kick it by about 0.3 mV, and a 1 ns current into C1 takes it to the fitted curve's lock point before the release. The reference joins the held divider as in the whole loop's run. This replaces the two or three held runs of 0.32 µs each. A trim into vcp was tried first: the 1 ns pulse moved vcp by about 0.8 V, vctrl dipped by 230 mV and was still 13 mV off at the release.
- The ten-cycle run starts its bias, oscillator and divider at a 40 ps step and keeps 20 ps from 120 ns, 70 ns before its frequency is read for the trim. At ss the reading moved by 0.16 MHz and the hold took 0.57 CPU minutes less.

Two further cuts were tried on the settling run and rejected, because they changed the evidence. A 150 ps step limit moved the divider's edges at the detector by about 60 ps and failed both settled checks. A 200 ps step between the edges, with 50 ps from 1 ns before each reference edge, changed the step response by up to 16 ps (3.2% of the step) and left 1 ps jumps in the last 20 cycles (`runs/loop-cuts.txt`).

| Stage (CPU min) | tt before, alone | tt | ss before, alone | ss | ff before, alone | ff |
| --- | --- | --- | --- | --- | --- | --- |
| band search | 0.70 | 0.88 | 0.57 | 0.79 | | 1.12 |
| tuning curve | 0.95 | 1.01 | 0.84 | 1.08 | | 1.40 |
| control input | 0.54 | 0.61 | 0.51 | 0.86 | | 0.87 |
| pump | 0.94 | 0.39 | 0.95 | 0.64 | | 0.50 |
| settling holds and run | | 3.06 | 3.87 | 4.05 | | 4.62 |
| whole loop with its held trials | 28.6 | | | | | |
| ten-cycle hold | | 3.88 | 3.85 | 3.54 | | 4.66 |
| ten cycles | | 3.03 | 2.66 | 3.19 | | 2.87 |
| total | 31.8 | 12.9 | 13.3 | 14.2 | 14.9 | 16.1 |

The tt run was the only one of this work on the machine (load average about 2 to 3 on 8 cores from other work) and took 12.9 CPU minutes, against 15.2 for the same run beside `make loop-forms` earlier. The ss and ff runs ran beside `make loop-forms` (load average about 6), and their stages whose code did not change took 1.2 to 1.7 times their earlier time, so run alone they would take roughly 10 to 12 CPU minutes. That is over the 8 minutes aimed at. What is left is the transistor part itself: the ten cycles at 50 points a cycle (about 2.7 minutes alone), the ten-cycle hold (about 3.2), which must last until the pump's servo has settled 230 to 270 ns after en, and the settling run's 2.7 µs at a 50 ps step (about 3). A preset of the servo's state, taken from the bench's own pump run, would be the next cut for the hold.

Runs: `runs/loop-tt.txt`, `runs/loop-ss.txt`, `runs/loop-ff.txt`, `runs/loop-cuts.txt`.
