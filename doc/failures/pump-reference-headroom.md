# Pump reference amplifier was starved

The amplifier that forces k·VDD across Rb had a pfet input pair, whose threshold of about 1 V left no headroom at the planned 0.55 V common mode, so the loop around Rb did not regulate.

Fix: k was lowered to 1/6, so k·VDD is 0.30 V. Rb is two units and the divider twelve units of the same res_high_po, so Icp·R1 still depends only on a resistor ratio and the supply.
