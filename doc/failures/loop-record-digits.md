# Loop record refused after a femtosecond step

With `.option klu` the whole transistor loop at tt ran its full 2.5 µs record in 29 minutes and then stopped with "time must increase". ngspice had taken a step of about 1 fs after a breakpoint, and `wrdata` prints 9 significant digits by default, so the two time points were written as the same number. The crossing finder refuses a record whose time does not increase, which is right for a garbled file, but this record was valid.

`melbench.run` now writes `set numdgt=15` into the `.spiceinit` of every run folder, so every bench writes 16 significant digits. The unit tests in `tests/test_measure.py` write a record with two time points 1 fs apart at 16 digits and read it back in order through `read_table` and the crossing finder, show that the same record at 9 digits is refused, and check that a run through `melbench.run` writes 16 digits. The loop bench output at tt is in `runs/loop-tt.txt`.
