# Supply ripple through the buffer's bias

## Failure

After the varactor bias fix, ripple_jitter still read 5.47 ps at ss (band 14) against its 5 ps limit, with 4.96 ps at tt and 4.12 ps at ff (`runs/ripple-{tt,ss,ff}.txt`). The figures come from the schematic.

## Cause

The ss deck of the ripple bench was run again with one part at a time taken off the supply or replaced by an ideal source. Every run keeps band 14, 200 points a cycle and the same window.

| Run at ss, band 14 | dj_pp at clk_out | Tank crossings | 10 MHz on vctrl |
| --- | --- | --- | --- |
| As the bench | 5.47 ps | 4.49 ps | 2.81 mV |
| vctrl held by an ideal source | 3.36 ps | 1.92 ps | 0 |
| Bank on a clean supply | 4.26 ps | 3.16 ps | 1.57 mV |
| Buffer reference from an ideal 93 µA source | 4.62 ps | 4.62 ps | 2.81 mV |

The largest share is the ripple on vctrl. It is carried by the tank's common mode (7.1 mV peak to peak of 10 MHz, 35% of the ripple), which reaches the varactor sources through C7 and C8 of vco_core and flows into the filter through R5 and R6. Most of that common mode comes from the bank, whose open switches lift their bottom plates to vdd. An AC analysis at the ss operating point puts 0.23 V/V of the 0.31 V/V on the tank from the bank's supply, 0.13 V/V from the bias cell's and 0.06 V/V from the core's.

The buffer adds the second share. Its reference current flows from vdd through the 10 kΩ R1 and follows the supply by 95%/V. The mirrors pass it on to the CML tails and to both replica biases, which moved the clk edge by 1.5 ps peak to peak in the rippled deck, within 50° of the phase of the tank's own error, so the two added. With the reference from an ideal source, the buffer bench's rising-edge sensitivity at tt falls from -60 to -12 ps/V.

## Fix

The cml2cmos mirror gates (tails M2 and M5, replica feeds M8 and M12) are fed from the reference diode through 51 kΩ (R16) with 3.2 pF to vss (C11). The corner is 1 MHz, so the reference's 10 MHz ripple should reach the tails about ten times smaller, while the DC bias and the buffer bench's static sensitivities stay as they were. The edge ripple that remains (1.8 ps peak to peak at ss) lags the supply by about 130° and partly cancels the tank's error instead of adding to it. The row's margin therefore rests partly on that cancellation: with the new buffer on a flat supply the ss deck reads 4.59 ps, which is the oscillator's own share. A 3.2 pF capacitor on the CML gate bias (vcm) as well gave 4.10 ps against 4.13 ps and was left out.

| Corner, band | dj_pp before | dj_pp after | Tank crossings after | Run after |
| --- | --- | --- | --- | --- |
| tt, 10 | 4.96 ps | 4.06 ps | 4.43 ps | `runs/ripple-attempts.txt` |
| ss, 14 | 5.47 ps | 4.09 ps | 4.60 ps | `runs/ripple-attempts.txt` |
| ff, 5 | 4.12 ps | 3.57 ps | 3.70 ps | `runs/ripple-attempts.txt` |

Halving R5 and R6 of vco_core to 5 kΩ gave 4.77 ps at ss on the cells as they were, but it moved the tt band map by up to 0.16% (band 14's top, oscillator bench) and was not kept. The bank's pull-ups to vdd remain the largest source of the ripple that reaches vctrl.
