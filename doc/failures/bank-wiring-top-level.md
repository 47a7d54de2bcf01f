# Bank wiring estimate at the benches' top level

## Failure

The CI run after the bank was drawn failed most of the loop's benches at tt, on cells that had passed before. The `model` bench's impulse-sensitivity run and every `pfdcp` sample stopped at their first time point ("Transient op failed, timestep too small"), the `model` bench's cubic fit of band 11 erred by 3.7 MHz, the `ripple` bench ran past its 30 minutes, and model_agreement read up to 91.4% at ss. The planted filter fault could not be judged, because its row failed without it.

## Cause

When the bank's estimated wire loads left its schematic, they went into `spice/vco_bank_wiring.spice`, to be added to the bank's netlist for `signoff/melclk.toml`. Every deck also includes each file under `spice/` at its top level (`melbench.preamble`), so the same capacitors stood a second time outside the bank. Their bottom-plate nodes (xp0 to xn3) floated at the top level with nothing but a capacitor to vss, which left the operating point without a solution, and 15 fF more sat on each tank node. Decks started with `uic` ran on, off frequency.

## Fix

The estimate now lies in `layout/vco_bank_wiring.spice`, beside the layout whose wiring it stands for, and only the Makefile adds it to `build/estimated/vco_bank.spice`. `melbench.levels_above()` refuses a file under `spice/` with an element outside a subcircuit, so such a file fails the bench at once (unit tests in `tests/test_leaf_sources.py`). After the move the `model` bench at tt (`signoff sim signoff/melclk.toml model --corner tt -j 1`) read the landed figures again: bandwidth 1.0713 to 2.7597 MHz, phase margin at least 62.36° and jitter 0.3866 ps, and the `osc` bench read the landed band maps at tt, ss and ff (`runs/osc-*.txt`).

Once the extraction was adopted in every bench, the estimate and `build/estimated/vco_bank.spice` were removed. The check in `melbench.levels_above()` stays.
