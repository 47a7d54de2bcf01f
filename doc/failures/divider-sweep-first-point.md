# Divider sweep stopped at its first point

## Failure

At ss, -40 °C and 1.71 V the first 2/3 cell already divides by 26 instead of 25 at 3.6 GHz, the lowest point of the divider bench's sweep (design review TR-2). The bench then stopped with a traceback from `highest_passing` and printed none of its figures, not even the ratios, duty cycles and power that it had already measured (design review TR-8).

## Cause

The sweep stopped at the first frequency where either modulus failed, and `highest_passing` raised when no frequency had passed. The figures were printed only at the end, so the error took all of them with it.

## Fix

The sweep now runs each modulus upward on its own until that modulus fails, and a failed point is a figure. The bench prints the modulus, the frequency and the reason of each failure, and then these figures with the others:

| Figure | Meaning |
| --- | --- |
| `fmax_n24_ghz`, `fmax_n25_ghz` | highest sweep frequency that the modulus passed, below its first failure |
| `fail_n24_ghz`, `fail_n25_ghz` | first sweep frequency at which the modulus failed |
| `fmax_first_ghz` | the lower of the two highest passes, as before |

A modulus that fails at the lowest point gets no `fmax` figure and a printed line that says so, and `fmax_first_ghz` is then left out. An ngspice error in a sweep run still stops the bench, because it is not a measured division. The divider itself is unchanged. The sweep's frequencies (3.6 to 5.0 GHz) are also unchanged, so they still start above the 3.33 GHz where the cell fails at the cold crossing.

The unit tests in `tests/test_divider.py` run the sweep on a stand-in cell: a first-point failure of divide by 25, the two moduli failing in both orders, a cell that passes the whole sweep, both moduli failing at once, an empty sweep and a simulation error. At tt after the change (`runs/divider-tt.txt`) divide by 25 fails at 4.5 GHz on counts of 26 and 27, and divide by 24 then runs on and passes the whole sweep: `fmax_n24_ghz` 5, `fmax_n25_ghz` 4.25, `fail_n25_ghz` 4.5 and `fmax_first_ghz` 4.25, as before the change. No run was made at ss or at the crossings.
