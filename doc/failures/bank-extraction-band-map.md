# Band map fell with the drawn bank

The schematic bank carried 15 fF a side of bus wiring and 1 fF a unit on each bottom plate as estimates. The drawn bank's extraction (`signoff extract signoff/bank.toml vco_bank`) holds much more where the switches are open. Each switch's interleaved source and drain strips couple xp to xn by about 2.6 fF a unit (20.5 fF for bit 3), each bottom plate with its track and bus adds about 2.5 fF a unit to vss, and neighbouring bits' tracks and buses couple by up to 12 fF. The bank bench read 102 fF between gp and gn at code 15 against 70 fF on the schematic, and 340 fF at code 0 against 325 fF.

With 4.45 µm units and the 5.0 nH coil, the `osc` bench on the extraction (schematic core, extracted bank, `runs/osc-extracted-*.txt`, made with a copy of `signoff/melclk.toml` that gave the bank its layout) put bands 0 and 15 at 2.711 and 3.266 GHz at mid-rail at tt, against 2.738 and 3.377 GHz on the schematic. At ss band 15 sat at 3.078 GHz, 47 MHz below 3.125 GHz and far from the half band above it that the placement needs. range_high still passed at the top of the pump window.

Fix: the band span and the map were moved back over the targets.

| Part | Before | Now (try 5) | Why |
| --- | --- | --- | --- |
| Bank unit | 4.45 µm, about 43 fF | 4.65 µm, about 47 fF | wider span for the larger off-state capacitance |
| Coil | 5.0 nH | 4.657 nH | lifts the map by about 3.6% |
| Tail current | 18 × itail, 1.8 mA a side | 22 × itail, 2.2 mA a side | the smaller coil and the larger bank lowered the tank's parallel resistance at band 0 |

The first try (4.725 nH, 1.8 mA) met the placement but band 0 took 342.9 ns to start at ss against the 0.3 µs budget. It also put the lowest band that reaches 3.125 GHz at ff at 1.557 V, where the gain has fallen to 80 MHz/V, so the `model` bench read 0.762 MHz and 54.8°. The coil was cut by a further 1.4%, so that this band locks lower in the window, and the tail current was raised. The runs of both tries are kept in `runs/bank-placement-attempts.txt`.

The fifth try (4.65 µm, 4.657 nH, 2.2 mA) met range, overlap, placement, start-up and bandwidth at tt, ss and ff, but the `loop` bench at tt failed: model_agreement read 25.9% and the settling run failed its settled check. The landed design on the extraction also failed the settling run's check at tt (`runs/loop-extracted-tt.txt`) and read 0.815 MHz of bandwidth at ff (`runs/model-extracted-ff.txt`). Both loop failures came from the bench, not the loop. The ten-cycle run was released 3.58 MHz off the target (`doc/failures/loop-ten-cycle-release.md`), and the settling run's 50 ps step made the pump's charge per cycle uneven (`doc/failures/loop-settling-step.md`). With both repaired the fifth try passes the `loop` bench at tt, ss and ff, and it is the design that every bench of `signoff/melclk.toml` now simulates with the bank extracted. The tries are recorded in `runs/bank-placement-attempts.txt`, and the schematic and extracted band maps of the fifth try in `runs/osc-schematic-*.txt` and `runs/osc-*.txt`.
