# Supply ripple jitter over 5 ps

## Failure

The ripple row bench runs the oscillator, bias, buffer and first divider cell open loop, with 20 mV peak to peak of 10 MHz on vdd through 0.5 Ω and vctrl held at mid-rail through the filter. It misses the 5 ps limit at every corner.

| Corner | Band | dj_pp at clk_out, ps | Tank zero crossings, ps | 10 MHz on vctrl, mV pp | Run |
| --- | --- | --- | --- | --- | --- |
| tt | 11 | 7.58 | 6.21 | 2.35 | `runs/ripple-tt.txt` |
| ss | 14 | 14.21 | 12.96 | 4.04 | `runs/ripple-ss.txt` |
| ff | 4 | 5.01 | 3.94 | 1.37 | `runs/ripple-ff.txt` |

## Cause

The bench also times the tank's own zero crossings in the same record. Most of the jitter is already there, so the oscillator's response to the supply holds the row, and the buffer adds 1.1 to 1.4 ps in phase (about 60 ps/V, as its own bench shows). Between 7 and 20% of the supply ripple reaches vctrl although the pump side of the filter is held, which is up to about 5 ps at ss at the oscillator's gain of about 250 MHz/V. The rest is pushing through the core itself.

## Fix

The varactor bias string stopped following vdd, which took the pushing to +19, -6 and +19 MHz/V at tt, ss and ff, and the buffer's mirror gates were filtered against the supply (see the note on supply ripple through the buffer's bias). The bench prints `tank_dj_pp_ps` and `vctrl_ripple_uv` beside `dj_pp_ps` so that each share can be followed.
