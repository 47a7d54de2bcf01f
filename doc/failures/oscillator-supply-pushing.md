# Oscillator pushing of about 67 MHz/V

The ripple bench measured about 63 MHz/V of supply pushing at tt, against 25 MHz/V in the plan, and ripple_jitter failed. Stepping each supply by 50 mV on its own (runs/pushing-attempts.txt) gives -58 MHz/V from the core's supply, -30 MHz/V from the bias cell's and +21 MHz/V from the bank's. The follower drains are not the path. The varactor bias string is fed by M8 from vdd with only 0.27 V of headroom at tt, and M6, which sets the string current, has its drain on a node that follows vdd, so the centre-tap and both varactor gate biases move with vdd. The bias cell moves itail, and the open bank switches have their bottom plates lifted to vdd.

Fix: not made. Wider string mirrors saved about 7 MHz/V, and a cascode on M6 left the string with a zero-current state. The string needs a reference that does not follow vdd, with its own start-up path, and the open bottom plates need a quiet bias.
