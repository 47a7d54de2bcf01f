# Search window counted a quenched oscillator

A band change that switches several bank bits at once (1000 to 0100, or 0111 to 1000) can pull the tank's common mode down and quench the oscillator for about 100 ns or more at ss in the lowest bands, and the first search waited a fixed 64 ns after every band change. The logic bench's `band_quench` case stops the model oscillator for 0.3 µs after each such change. With the fixed wait one search window read 35.8 counts short of the model's own count, far more than the one count that a window may be off, so a SAR decision could go the wrong way.

Fix: after a band change the search waits at least 64 ns and until fb_div2 has had edges in four clk_ctrl cycles in a row, and it restarts a window in which a clk_ctrl cycle sees no edge (no more than three times for one band). When fb_div2 stays silent for 1 µs the search sets cal_fail, as before. Every window of `band_quench` is now within one count of the model at four start phases, and lock comes 15.2 µs after enable instead of 14.1 µs (`python3 benches/logic.py`).
