# Kick run ended before its last control span

The first run of the shorter kick run at tt stopped with "control input: the record does not hold the quiet time before the step and the span after it" (`runs/model-tt-kick-stop.txt`). The deck printed its stop time with seven significant digits. With the kicks starting at 320 ns, the stop time of 810.97973856 ns was printed as 8.109797e-07, 0.04 fs before the end of the second control span, and the fit refused the record. With the earlier kick start the rounding had happened to fall the other way.

The transient now runs 1 ps past the last span, well under one coarse step of 20 ps. The next run at tt read the control input at both levels (`runs/model-tt.txt`).
