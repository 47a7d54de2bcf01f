# Control logic saw its inputs in reverse order

The first cold start of the behavioural loop with the logic in d_cosim never left reset. The logic drove hold and park high as expected, but the divider program read 1101 for N = 25 and the pump setting read 0, and the register writes never finished.

d_cosim connects the first node of each bracketed vector to the most significant bit of the Verilog port, so the wrapper's reset input was driven by the feedback clock and its bus clock by the lock window flag. The outputs were reversed in the same way.

Fix: the cold-start deck in `model/loop.py` lists both vectors from the top bit down, and the cold start fails when the logic drives any divider program other than N - 16 or a pump setting other than the reset value 2. `tests/test_model.py::test_cold_start_search_then_lock` runs one cold start at a tt-like band map and checks the band, the lock time and that the phase error settles before lock.
