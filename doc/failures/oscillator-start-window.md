# Oscillator bench stopped at a fixed start window

The `osc` bench and `osc.tuning_map` used to rerun a whole deck with a start window 1.5 times longer whenever the swing had not settled, and stopped after three tries with "swing still growing 720 ns after en". Two cases ended there: the DR-6 crossing (ff models, 1.71 V, -40 °C) and the bank fault `bank_msb_unit_size` at ss. In neither case was the swing growing.

At the DR-6 crossing the bias cell never leaves its start-up state. Node su stays at 1.51 V, because M11, whose gate is on vn at 0.63 V, stays below its threshold at -40 °C and cannot pull su down against M10. M13 therefore keeps vp tied to vn, M7 and M8 carry about 3 µA with 1.08 V of source-gate voltage (about their threshold there), and the tail reference is 6 µA. The core draws 12 µA and the tank never oscillates. The bias cell alone stays in that state for 5 µs (`build/runs/osc/biascold`).

With the bank fault at ss, band 0 has no small-signal gain left. The oversized MSB units add their bottom-plate capacitance in band 0, which moves it down to where the coil's parallel resistance is lower, and the differential seed decays by about 5% a nanosecond for 1.5 µs (`build/runs/osc/probe-ss-fault`).

The bench now lets ngspice check the swing itself. After the first window (320 ns for the map run, 200 ns for the gain curve run) it compares the swing peaks of the last two 10 ns spans every 20 ns, at most 84 times (about 2 µs after en). The band and level schedule starts at the first check that finds a swing of at least 50 mV whose peaks agree within 3%, so a slow start costs only its own extra time and no rerun. At the limit the bench fails with one of two messages:

| Message | Meaning |
| --- | --- |
| band B at V V does not start | the peak differential swing is under 50 mV, for example a dead bias cell or a tank without loop gain |
| swing of band B at V V still moving | the oscillator runs but its amplitude has not settled, for example a relaxation or a slow amplitude loop |

On the normal cells the first check already finds the swing settled, so the figures at tt are the same as before to the last printed digit. The start-up time of the lowest and highest band is still printed as `startup_low_ns` and `startup_high_ns`.
