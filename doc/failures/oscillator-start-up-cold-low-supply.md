# Band 0 starts slowly at ss, -40 °C and 1.71 V

The `osc` bench at the eight range ends (`make crossings`, `runs/crossings-osc-*.txt`) found band 0 at ss, -40 °C and 1.71 V with res and cap high reaching 90% of its swing 350.8 ns after en, against the block budget of 0.3 µs for every band at ss. Its smallest swing there was 0.158 V (band 0 at vctrl 0.3 V), and the band map's first check at 320 ns had to be lengthened to 380 ns before the swing settled. At ss, -40 °C and 1.89 V band 0 started in 259.0 ns with 0.219 V, and the hot ss ends gave 232.2 and 185.0 ns.

The cause has not been diagnosed. The case combines the cold, low-supply corner with the lowest band at the bottom of the pump window, where the tank's parallel resistance is lowest (see `oscillator-low-band-start-ss.md`), so the follower loop gain is the first place to look.

No fix has been made, because the oscillator cell was outside this work. The miss is listed with the range-end figures in `runs/crossings-ranges.txt` and the osc record `runs/crossings-osc-ss_cold_lv.txt` (run folder `build/runs/crossings/osc-ss_cold_lv`).
