# Static phase error set by the solver tolerance

The `pfdcp` row bench reads the static phase error from a locked loop of detector, pump and filter on transistors around the Verilog-A oscillator. In lock the pump moves only about 1 fC of net charge a cycle, which is 0.7 mV on C2. At the default reltol of 1e-3 ngspice accepts a Newton step once vcp moves by less than about 0.9 mV, so each time point can leave a charge error as large as the quantity that sets the lock point. The loop then settles where the numerical charge balances, not the circuit's. On one tt sample (seed 1) the bench read -12.3 ps, against -6.1 ps at reltol 1e-4 and -6.4 ps at 3e-5. Intermediate tolerances scattered (2e-4 read -4.8 ps, 3e-4 read -4.4 ps), and loosening the truncation error check instead (trtol 20 and 60 at reltol 1e-4) moved the figure by 2 and 11 ps.

Fix: the loop deck runs at reltol 1e-4 with the default truncation check. The same seed-1 samples moved as follows (new lpf of 04:11, 0.27 µs run):

| Corner | reltol 1e-3, 0.49 µs | reltol 1e-4, 0.27 µs | reltol 1e-4, long run |
| --- | --- | --- | --- |
| tt | -12.27 ps, -86.98 dBc | -5.92 ps, -87.41 dBc | -5.67 ps at 1.45 µs |
| ss | +12.49 ps, -88.59 dBc | -0.70 ps, -88.47 dBc | -0.67 ps at 0.95 µs |
| ff | -14.87 ps, -85.80 dBc | -4.29 ps, -86.03 dBc | -3.97 ps at 0.95 µs |

The tighter tolerance costs about as much as it saves in run length. The loop now reaches its lock point within 0.3 ps about 130 ns after the pump is released, so the pump is released 6 ns after the start instead of 30 ns and the run stops at 0.27 µs instead of 0.49 µs, with the same 20-cycle window at its end. What is left is a slow creep of about 0.3 ps over the next microsecond. The runs and the attempts that were set aside are listed in `runs/pfdcp-speed.txt`.
