# First 2/3 cell divided by 26 at 4.5 GHz

With p = 1001 the chain counted 26 at 4.5 GHz. The modin from the second cell fell too late, and the first stage of the q flop (three pfets in series) could not recharge within the low half of the clock, so the cell swallowed a pulse twice in one cycle.

Fix: the first stage was widened to 4 µm, the q flop and its output inverters were strengthened, and the second cell's end-of-cycle flop was kept at full size because it sets the first cell's timing. The first cell now divides correctly up to 4.25 GHz behind the real buffer at tt. The loop from the first cell's output through the second cell back to its modin still limits it, and the /3 mode misses 3.6 GHz at ss.
