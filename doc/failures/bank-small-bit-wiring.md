# Fine range fell short next to the bank's large steps

With the drawn bank in the loop, `make crossings` read 4.34 and 4.21 band steps of fine range at ss, -40 °C, 1.71 V and 1.89 V, against the 4.5 steps that the band placement keeps at every corner (runs of the previous release, kept in git history as `runs/crossings-osc-ss_cold_*.txt`). The least fine range sat in bands 7 and 8, beside the code 7 to 8 step: at ss, -40 °C, 1.89 V that step was 54.3 MHz against 35.3 and 39.2 MHz for its neighbours. The steps into codes 4 and 12, where bit 2 turns, were also large.

Cause: every bit has its own bus, riser, drain bar and jog down to its plate holders, about the same length for one unit as for eight. A small bit's open plates therefore carry more wiring a unit, and an open unit gives up less capacitance. On the bank bench at tt the step a unit was 15.0, 16.3, 16.8 and 17.5 fF for bits 0 to 3, so the code 7 to 8 step was 22.6 fF against a mean of 17.6 fF (0.28 LSB). The bench read within the 0.5 LSB of bank_dnl, but in the oscillator the same step came out about 1.45 times its neighbours in frequency.

The share of each kind of wiring was found by removing it from a copy of the extracted netlist and running the bank deck at tt: without any wiring capacitance the steps a unit were 18.4 to 19.2 fF (0.12 LSB), without the switches' junctions 15.8 to 18.1 fF (0.22 LSB), and without the wiring to vss alone 16.1 to 18.2 fF (0.18 LSB). Spacing the buses, risers and bars out, and moving the jogs off the select lines, changed the steps a unit by less than 0.1 fF (0.28 LSB still).

Fix, in `layout/vco_bank.tcl` and `xschem/vco_bank.sch`:

| Part | Before | Now | Why |
| --- | --- | --- | --- |
| Unit of bit 3 | 4.65 µm | 4.56 µm | a smaller band step, for 4.5 steps of fine range at ss, -40 °C |
| Units of bits 0, 1 and 2 | 4.65 µm | 4.76, 4.66 and 4.61 µm | make up for the wiring a unit of the small bits (9.0, 4.4 and 2.2% more area) |
| Coil | 4.657 nH | 4.676 nH | puts the map back between the placement's ends at ss and ff |
| Bus, riser and bar pitch | 1.6, 1.0 and 0.9 µm | 2.4, 2.0 and 1.8 µm | less coupling between bits; it changed little |

bank_dnl now reads 0.083, 0.076 and 0.091 LSB at tt, ss and ff, and the least fine range at the eight range ends is 4.59 steps (ss, -40 °C, 1.89 V). The tries are recorded in `runs/bank-dnl-attempts.txt`.
