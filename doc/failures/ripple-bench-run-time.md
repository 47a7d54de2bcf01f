# Ripple bench run time

## Failure

The ripple bench took 340 CPU seconds at tt when run alone (5d0eda3, `runs/ripple-tt.txt` of that commit) and 25.3 CPU minutes for its three corners in the clean-clone CI run (design review TR-1). Its share of the 140-minute budget is 2.5 CPU minutes a corner.

## Cause

The ripple run held 200 points a cycle for all of its 202 ns (126,000 steps), and only the second ripple period was measured. The first period only settles the start. Each step took about three Newton iterations, and two thirds of each step went to loading the devices. The clk_out load (a clkbuf_16 on transistors) and the first divider cell on clkd hold 81 of the deck's 185 transistors, and 10 ns of the tt deck took 17.3 s with them and 9.4 s with both as capacitors. The three band checks ran 40 ns each at the oscillator bench's 5 ps step.

## Fix

The bench keeps the row's evidence: 20 mV peak to peak of 10 MHz on vdd, the oscillator, bias, bank and buffer on transistors, vctrl held through the filter, one whole ripple period at 200 points a cycle, the window one ripple period after the start, and the swing and vctrl drift checks. The following changed.

- The run settles at the oscillator bench's 20 ps step and returns to 200 points a cycle 5 ns before the window. The step change lifts the swing by 0.3% and pulls vctrl down by about 0.15 mV, which recovers in about 5 ns, so with a 1 ns lead the drift check read up to 250 µV more. The bench fails when any step in the window is longer than 1/(200·f).
- The loads stay on transistors, a clkbuf_16 with 100 fF of wire on clk and the first divider cell on clkd, because each block is loaded with its next stage. A variant with both loads as their input capacitance (107 fF on clk, 40 fF on clkd) cut each step by 46% and read dj_pp 4.205 ps against 4.180 ps on transistors at tt (`runs/ripple-attempts.txt`), but it was not kept.
- A band check runs 11 ns and reads its frequency over 6 to 11 ns at the 5 ps step. That is 2 to 4 MHz above the old reading over 15 to 40 ns, against band steps of about 45 MHz. A reading at fewer than 50 points a cycle fails.
- The bench prints its CPU minutes for the band search, the ripple run and the measurement, and two more figures. `tie_tone_pp_ps` is the 10 MHz tone of the TIE, and `tie_bend_ps` is the signed peak-to-peak of its quadratic part.

The table below is the capacitor variant, as run before the loads went back to transistors. The final bench, with the loads on transistors, read dj_pp 4.17, 4.04 and 3.79 ps at tt, ss and ff in 224, 193 and 239 CPU seconds, run one corner at a time beside other simulations (`runs/ripple-tt.txt`, `runs/ripple-ss.txt`, `runs/ripple-ff.txt`).

| Corner | dj_pp before | dj_pp now | TIE tone | Bend | Tank | vctrl drift | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4.22 ps | 4.20 ps | 3.37 ps | +0.40 ps | 4.38 ps | +238 µV | 140 s |
| ss | 4.07 ps | 3.97 ps | 3.63 ps | +0.61 ps | 4.64 ps | +385 µV | 127 s |
| ff | 3.78 ps | 3.80 ps | 3.17 ps | +0.16 ps | 3.57 ps | +178 µV | 137 s |

The CPU times were measured with the other helpers' benches running beside the bench, at a machine load of 4 to 6 on 8 cores. Under that load the old bench took 495 s at tt against its recorded 340 s, and the final code took 164 s and 140 s at tt in two runs with the same figures.

## The figure and the settling

dj_pp moved by at most 0.10 ps at any corner. The row figure is still sensitive to how the run settles, because a start leaves a slow fall of the oscillator's frequency (about 50 kHz across the window, still present at 200 to 300 ns), which bends the TIE after the straight-line fit. The settled checks do not catch it. In the attempts at tt the tone stayed within 0.03 ps of 3.37 ps, while the bend ranged from -0.30 to +0.42 ps and dj_pp from 3.48 to 4.22 ps: a 6.4 ps step for the last 10 ns of the settling gave 3.93 ps, and a window one period later gave 3.48 ps. The cut keeps the old settling time and returns to the fine step early, so the bend stays as it was. A figure that does not depend on the start would be the tone with its harmonics, or a settled check on the bend. Either one changes what the row measures.
