# Replica servo starts late at ss

The replica servo of the pump has no preset and settles from en by itself. At ss it reaches 0.5% of its final source current 269 ns after en, against about 200 ns planned for the cold start of the loop bench (219 ns at tt, 168 ns at ff). Most of that time is the start of the pump reference in the bias cell, which the servo has to wait for, and the rest is the servo's own slewing of the trim gate.

The figure is `servo_startup_ns` of `benches/pfdcp.py servo` (`runs/pfdcp-block-ss.txt`). It is still open. Either the loop bench holds the pump off for 0.3 µs after en, or the servo tails are raised from 5 µA together with a faster start of the pump reference.
