# First divider cell slow at the cold low-supply end

The first 2/3 cell (`div23_tspc`) is three TSPC flops: the q flop, which toggles and holds q low one extra input cycle to swallow a pulse, the s flop, which delays q by one cycle, and the end-of-cycle flop, which registers s and modin into modout. The first stage of the q flop charges qx through three pfets in series while clk is low: M1 (q), one of M2, M3 and M4 (s, p and modin in parallel, the swallow term) and M5 (clk). A swallow happens when s, p and modin are all high, and the three-high nfet stack then holds qx low.

## Failure

At ss, -40 °C and 1.71 V with res and cap high and the coil at 1.03, the oscillator reaches 3.362 GHz (design review TR-2). There the cell divided by 26 instead of 25 from about 3.33 GHz, while dividing by 24 stayed right to 3.5 GHz. The divider bench's sweep started at 3.6 GHz, so it never saw the failure below the oscillator's top. A loop that overshoots into that region during acquisition sees a slow feedback clock and drives vctrl further up.

## Cause

The cycle that ends a swallow is the slow one. Before it, q was low for two cycles and the swallow held qx low, so the node between the swallow term and M5 was discharged to qx. At the next edge q rises, and one cycle later q falls again together with modin. When clk then falls, qx has to charge from 0 V through M1, M4 alone (s and p are high) and M5, with the stack's own junctions still partly discharged. A probe of the divider chain through the buffer at this end and 3.36 GHz (`runs/divider-probe-ss_cold_lv.txt`, schematic) shows qx reaching half the supply 96 ps after clk fell in that cycle, against 38 ps in the other cycles, whose stack had been charged for a whole cycle. qx was then up only 44 ps before the next rising edge, too late for the evaluating stage, and q did not rise. q stayed low a third cycle, so the cell divided by 4 once in every output period and the chain counted 26. The modulus loop itself was not the limit, because modin had fallen before clk fell in that cycle.

Cold and at low supply the pfets' threshold is highest, so the three-high pull-up loses most there. At 125 °C the same cell reached 3.6 GHz (`runs/divider-ss.txt`, not run again).

## Fix

M1 to M5 are 6 µm in two fingers each instead of 4 µm in one. With two fingers the drain junctions on qx and on qu2 (between the swallow term and M5) come out smaller than with one 4 µm finger, so the drive grows by half while the load on the slow nodes does not. The clock load on the buffer grows by 2 µm of gate, to 23 µm. The second cell is unchanged.

Two fingers at the old 4 µm were tried first and still divided by 26 at 3.4 GHz at this end (trial points at the end of `runs/divider-probe-ss_cold_lv.txt`).

In the same probe the widened cell brings qx up 68 ps after clk falls in that cycle, 72 ps before the edge, and q rises 108 ps after the edge, as in the other cycles.

## Runs

The divider bench now sweeps the first cell from 0.95 of the oscillator's top at the corner in steps of 2% of the top to 1.15 of it, then in steps of 5% to 1.5 of it, and prints the highest pass in each modulus and its margin over the target, 1.05 of the top. The top comes from `MELCLK_OSC_TOP_GHZ`, from `--top-ghz`, or from the corner's `runs/osc-CORNER.txt`, and the bench stops at once when none of them gives it. The tops of the range ends are the osc bench's `fmax_ghz` at each end on the crossings branch, except at ss, -40 °C and 1.71 V, where the review's 3.362 GHz was used (the osc run gives 3.3616 GHz). All figures are from the schematic.

| Corner | Top, GHz | Target, GHz | Highest pass by 24 | Highest pass by 25 | Record |
| --- | --- | --- | --- | --- | --- |
| ss, -40 °C, 1.71 V | 3.362 | 3.530 | 4.539 (+28.6%) | 4.203 (+19.0%) | `runs/crossings-divider-ss_cold_lv.txt` |
| ss, -40 °C, 1.89 V | 3.3788 | 3.548 | 5.068, the sweep's end | 5.068, the sweep's end | `runs/crossings-divider-ss_cold_hv.txt` |
| ss, 125 °C, 1.71 V (the ss corner) | 3.3188 | 3.485 | 4.812 (+38.1%) | 4.314 (+23.8%) | `runs/crossings-divider-ss_hot_lv.txt` |
| tt | 3.5263 | 3.703 | 5.290, the sweep's end | 5.290, the sweep's end | `runs/divider-tt.txt` |

Above its highest pass, divide by 25 counts 24, so the swallow is then missed and the modulus loop through the second cell sets the limit. At the other five ends (ss at 125 °C and 1.89 V, and ff at both temperatures and both supplies) only the two points at 1.05 and 1.15 of the top were run, with the bench's own sweep point, and both moduli divide right at both (`runs/divider-spot-ends.txt`).

The divider chain takes 1.283 mW at tt against 1.241 mW before, within its 4.0 mW. At tt the buffer bench reads a duty of 0.497 to 0.506, a clkd duty of 0.528 at worst and delay sensitivities of -59.9 and -23.2 ps/V, as before (`runs/divider-buffer-tt.txt`), and the ripple bench reads ripple_jitter 4.17 ps, as before (`runs/divider-ripple-tt.txt`).
