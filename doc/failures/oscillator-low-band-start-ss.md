# Lowest bands started slowly at ss

At ss (125 °C, 1.71 V) band 0 took 399 ns from en to 90% of its swing, and its swing was only 0.36 V. The widened band map made this worse: band 0 moved down to about 2.55 GHz at ss, where the coil's parallel resistance is 30% lower than at 3.06 GHz, and with the larger bank the follower pair had too little loop gain left (small-signal growth about 0.1 per ns, and none at the window ends).

Most of the lost gain was the followers' body effect. Each follower now sits in its own p-well in a deep n-well, with its body on its source. The deep n-well is tied to the centre-tap bias, which is decoupled to vss, so the junction capacitance returns to the tank's own reference and not to vdd. The tails were raised from 1.6 to 1.8 mA a side and the bank switches from 6 to 16 µm a unit. The small-signal growth of band 0 at ss is now 0.12 to 0.30 per ns over the pump window, and band 0 reaches 90% of its swing 234 ns after en at ss (`osc` bench, runs/osc-ss.txt).

The osc bench measures the start-up of the lowest and the highest band from the en edge at every corner (startup_low_ns, startup_high_ns), and lengthens its start window until the swing has settled.
