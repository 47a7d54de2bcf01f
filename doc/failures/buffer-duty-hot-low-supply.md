# Buffer duty over 55% hot at low supply

## Failure

At the crossing of ff transistors with res and cap low at 125 °C and 1.71 V, the buffer bench (`benches/buffer.py`, run by `make crossings`) read a clk duty of 0.5535 at 1.4 V differential input and 0.5553 at 2.4 V, against 45% to 55%. The same cell read 0.497 at ss, -40 °C and 1.89 V, so the duty moved by 6% across the crossings. The record is `runs/crossings-buffer-ff_hot_lv.txt`. The figures come from the schematic.

## Cause

The CML stages and the converter stay within 2% of 50% at every corner. Timed stage by stage (clk against the converter output x, 1.4 V input), the output driver's falling edge took 53.5 ps and its rising edge 34.8 ps at ff, 125 °C and 1.71 V, against 38.2 and 43.7 ps at ss, -40 °C and 1.89 V. Hot and at low supply, the 12 µm pull-down was too weak for the 32 µm pull-up, because its AC-coupled gate swings less above its 1.0 V replica bias while it discharges clk from the full supply.

## Fix

The driver's nfet (M16) is 14 µm instead of 12 µm. The p to n ratio is 2.3, and the duty now sits between the two extreme crossings instead of above them. A 28 µm pull-up with a 12 µm pull-down was also tried and left 0.531 at the hot crossing against 0.525 with the wider nfet.

| Corner | Duty before, worst of three swings | Duty after | Run after |
| --- | --- | --- | --- |
| tt | 0.523 | 0.497 | `runs/buffer-crossing.txt` |
| ss | 0.517 | 0.479 | `runs/buffer-crossing.txt` |
| ff | 0.518 | 0.495 | `runs/buffer-crossing.txt` |
| ff, 125 °C, 1.71 V, RC low | 0.555 | 0.525 | `runs/buffer-crossing.txt` |
| ss, -40 °C, 1.89 V, RC high | 0.492 | 0.474 | `runs/buffer-crossing.txt` |
| ss, 125 °C, 1.71 V, RC low | 0.537 | 0.507 | `runs/buffer-crossing.txt` |
| ff, -40 °C, 1.89 V, RC high | 0.512 | 0.489 | `runs/buffer-crossing.txt` |

Both edges' supply sensitivities stay inside 100 ps/V at every corner and crossing (table in the record).
