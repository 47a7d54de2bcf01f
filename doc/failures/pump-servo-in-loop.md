# Pump servo acted inside the loop

The matching servo of the first pump compared the steering dummy node with vcp and trimmed the source current until they agreed. The dummy node (about 1 pF) also collected the current that the loop's own pulses steered away from vcp, so one 0.5 ns dn pulse lifted it by about 100 mV, and the servo then retrimmed the up current over many reference cycles. After the 0.5 ns phase step the transistor loop overshot to +200 ps where the model reached +75 ps, and the step response missed the model by 22.6% at tt.

Fix: a unity-gain buffer now holds the dummy node at vcp, and the trim comes from a replica of the whole pump (source and sink units, select switches and copies of the on switches) whose middle node xcp.vrep is held at vcp by a two-stage servo with Miller compensation. No pulse reaches the replica. The servo settles by itself from en, with no preset, in 219 ns at tt, bias start-up included, and one 0.5 ns dn pulse at mid-rail now moves the up current by -0.02% over the next 2 µs (`servo_shift_pct` and `servo_startup_ns` from `benches/pfdcp.py servo`, see `runs/`).
