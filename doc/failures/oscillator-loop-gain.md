# Oscillator loop gain was only about 1.2

With a narrow source-follower pair the small-signal loop gain of the Colpitts was about 1.2 against the Q = 10 coil, because the follower's body effect costs gm and the coil's parallel loss was high for a 3 nH coil.

Fix: the pair was widened to 160 µm and the coil raised to 5 nH, which raises the coil's parallel resistance. The small-signal growth rate at band 0 is now about 0.39 per ns.
