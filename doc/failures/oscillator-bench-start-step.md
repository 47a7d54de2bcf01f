# osc bench ran its bias start at the fine step

## Failure

In the clean-clone CI run of 5d22fb6 the `osc` bench took 5.63, 5.34 and 5.94 CPU minutes at tt, ss and ff, and the bank fault `bank_msb_unit_size` reran it at every corner, which is about 30 of the 155.7 CPU minutes of that run (TR-1). Both runs of the bench held the 5 ps step from en until 20 ns after their swing passed 0.25 V, although nothing oscillates for the first 60 to 140 ns.

## Cause

ngspice spends its time in device evaluation, so the cost of a run follows its Newton iterations: 483566 for the band map run and 213334 for the gain curve run at tt. A point at 5 ps takes about 3 iterations and a point of a band or level wait at 20 ps about 4.5, with one LTE rejection for every six points. The waits take about half of the iterations, the two starts about a quarter and the 53 readings with their leads the rest.

After en the bias comes up and the tank's common mode rises to about 1.1 V in 60 to 90 ns, while the differential swing stays near 0.1 µV. The tank then grows from that seed in about 40 ns. The seed depends on the step in the last tens of nanoseconds before the growth. A run at 20 ps until the swing passed 1 µV agrees with the 5 ps run to four digits at 60 ns, is 11% larger at 90 ns and 3.3 times larger at 100 ns, and its band 0 starts 3.3 ns early (137.8 against 141.1 ns at tt).

## Fix

The `resolved` start of `benches/osc.py` now runs at the coarse step until v(gp) first passes `START_BIAS` (0.5 V), and at 5 ps from there as before. v(gp) passes 0.5 V 49 to 59 ns after t = 0, which is 13 ns before the growth of band 15 at ff and 40 ns or more before it elsewhere. The `coarse` and `fine` starts that `benches/model.py` uses are unchanged.

| Corner | Band map run, iterations before and after | Gain curve run | Start-up of band 0 and band 15 |
| --- | --- | --- | --- |
| tt | 483566, 466744 | 213334, 196429 | 141.1 and 92.9 ns, both unchanged |
| ss | 466821, 448454 | 199573, 181332 | 232.0 to 232.2 ns, 105.1 ns unchanged |
| ff | 520654, 506145 | 226755, 212094 | 104.1 to 104.3 ns, 78.3 to 78.0 ns |

None of the 53 readings moved by more than 0.009, 0.016 and 0.023 MHz at tt, ss and ff, and every row figure is the same to its printed digit except cm_ratio, which reads 0.0741 against 0.0740 at tt and 0.0723 against 0.0722 at ss (`runs/osc-tt.txt`, `runs/osc-ss.txt`, `runs/osc-ff.txt`). The start of band 15 at ff is the one closest to the switch. Run alone with the switch at 0.5 V it read 78.14 ns, and with the switch at 0.4 V 78.39 ns, so a few tenths of a nanosecond is how far that start moves for state differences of 1e-4 before its growth.

With the bank fault `bank_msb_unit_size` applied to a copy, the bench at tt still misses band_overlap with 0.170 of a band's range against at least 0.25, the same as in the CI run, and band 0 starts in 195.5 ns as before (`runs/osc-fault-tt.txt`).

The cut is 4 to 6% of the iterations, 0.2 to 0.3 CPU minutes a corner, not the 1 minute that was aimed for. Read the attempts below before trying again.

## Attempts set aside

The runs are in `runs/osc-speed-attempts.txt` (section of the s17 work).

| Attempt | Result |
| --- | --- |
| Lead of 1 ns at 5 ps before each reading instead of 2 ns | At tt no reading moved by more than 0.03 MHz, but at ff the gain curve read 0.08 to 0.13 MHz low. It saved 0.8% of that run's iterations. |
| Wait of 20 ns after a change of more than two bank bits instead of 30 ns | Band 8 at mid-rail read 2.19 MHz low, band 4 1.50 MHz and band 12 1.34 MHz. The tail reaches the next two bands. |
| Fine step of 5.6 ps, 50.7 points a cycle at the fastest reading | 5.3% fewer iterations on the band map, but fmax read 0.95 MHz and fmin 0.40 MHz low, as trap's slowing of the tank predicts. |
| Waits at 15 or 40 ps instead of 20 ps | 231503 and 220121 iterations on the gain curve run against 213334. |
| `itl4=40` | The same 213334 iterations, so every rejected point is an LTE rejection. |

The wait test also shows that 30 ns may not be enough after a change of many bits. Between 20 and 30 ns band 8 at mid-rail still moved by 2.19 MHz, and with a tail that falls by e in 10 ns the 30 ns reading would keep about 1.3 MHz of it. No row reads those bands, but the mid-rail map, the band step and the fine range do.
