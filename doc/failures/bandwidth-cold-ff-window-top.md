# Loop bandwidth fell below 1.0 MHz at ff, -40 °C, 1.71 V

`make crossings` read 0.968 MHz of loop bandwidth at ff, -40 °C, 1.71 V on the trimmed bank (0.955 MHz before the trim, 1.067 MHz on the schematic bank of an earlier release), against the 1.0 MHz floor of the bandwidth row. The `model` bench judges every band that reaches each N, and its lowest point was N = 25 in band 3, which locks at 1.299 V near the top of the window, where the gain had fallen to 122.3 MHz/V. Across the eight range ends the bandwidth then spanned 0.968 to 2.973 MHz, a spread of 3.07:1 against the row's 3:1, so no change of pump current alone could meet both ends.

Cause: the varactor B group's gate sits on a stack of two nfet diodes fed 25 µA (M16 of `vco_core`). At the top of the window its gate-to-channel voltage falls below threshold, so both groups are depleted there and the gain falls. The A group's gate, 0.57 V below the centre tap, sets the gain below mid-rail only: a try with R2 cut from 55 to 45 µm (A gate about 0.1 V higher) left the gain at the top of the window unchanged (`runs/osc-varactor-bias-attempts.txt`).

Fix: M16 is 60 µm instead of 40 µm, so the stack carries 37.5 µA and the B gate sits higher. At ff, -40 °C, 1.71 V the gain at 1.138 V rose from 183.2 to 188.6 MHz/V, and `make crossings` reads 1.008 to 2.940 MHz over the eight ends, with the phase margin at least 58.6° (`runs/crossings-ranges.txt`). The gain spread over the five levels fell to 1.34, 1.35 and 1.32:1 at tt, ss and ff, but rose from 1.552 to 1.689:1 at ss, -40 °C, 1.71 V, where it was already over 1.5:1 (`corner_crossings`).
