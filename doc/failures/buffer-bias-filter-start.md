# Buffer bias filter too slow for the loop's start

## Failure

The first filter on the buffer's mirror gates (R16 51 kΩ with C11 3.2 pF, a 1 MHz corner) took the ripple_jitter row to 4.09 ps at ss, but it also charged from zero with a time constant of about 150 ns after power-up. clkd first switched 300 to 400 ns after en, after the loop bench's hold had ended at 300 ns, so the loop bench stopped with "the oscillator gave 0 cycles at 300 ns" at tt and ss. The buffer has no enable, so in the product its bias settles while the supply comes up. The loop benches start the supply and en together, which is the stricter case and the one that the sequencer's 1 µs start allows for.

## Fix

R16 is 17 kΩ and C11 is 1.6 pF, a corner of about 6 MHz, so the reference's 10 MHz ripple reaches the tails about halved instead of ten times smaller. The buffer then switches 56 ns after en at tt and 76 ns at ss, when the oscillator has just started (`build/runs/lead/buffer-start2-tt`, `buffer-start2-ss`, schematic). With the 51 kΩ and 3.2 pF filter clkd first switched at 121 and 170 ns even with R16 cut to 17 kΩ (`buffer-start-tt`, `buffer-start-ss`).

The ripple bench on the final filter reads 4.22, 4.07 and 3.78 ps at tt, ss and ff (`build/signoff-lead-ripple2-*`), against 4.10, 4.04 and 3.64 ps with 17 kΩ and 3.2 pF (`build/signoff-lead-ripple-*`) and 4.06, 4.09 and 3.57 ps with the first filter (`runs/ripple-attempts.txt`). The figures come from the schematic.
