# Loop bench over its CPU budget

The loop bench is allowed about 30 CPU minutes at tt and 10 at ss and ff. On the final cells it took 45.7 minutes at tt, 27.5 at ss and 29.5 at ff, so it misses both budgets.

Most of the time goes to three things:

- The pump grew to 144 transistors with its replica servo, and the whole transistor loop now costs about 0.7 CPU seconds for each nanosecond at 16 points a cycle (0.43 s/ns before), even with `.option klu`, reltol 2e-3 and device bypass. The run to 2.9 µs is about 34 minutes of the tt total.
- The servo settles 220 to 270 ns after en, so the pump is held for 0.3 µs and the step comes at 0.9 µs (see `loop-start-through-en.md`). At ss and ff the ten-cycle run must then simulate 0.3 µs of start-up at 50 points a cycle, twice (the held run and the run itself), which is about 15 CPU minutes.
- The band and the first preset come from `osc.tuning_map` at more than 50 points a cycle, a 16-band call and a curve call, each with a 300 ns start, about 5.5 CPU minutes at every corner.

The preset trim now needs one or two held runs, because the first preset is the map's corrected by the trap factor of the 16-point step, and the reference joins the divider after the held run instead of in extra alignment runs.

Since then the ten-cycle run continues from its held run in one ngspice session and trims itself there, and the band search, the tuning curve and the control input come from one oscillator run with the logic's binary search. The bench took 43.2, 17.6 and 20.3 CPU minutes at tt, ss and ff after those cuts (`runs/loop-speed.txt`), still over the budgets. What remains is the transistor loop itself: the whole loop after the release at tt (about 36 minutes), the ten-cycle run's 0.3 µs hold and ten cycles at ss and ff (8.7 to 9.9), and the settling run (3.9 to 4.7).
