# Reference edges moved by 10 ps in the model

The behavioural loop wrote its reference PWL times with 7 significant digits. At microsecond times that collapsed the 1 ps ramps, and some measured edges moved by 10 ps.

Fix: the times are written with 13 significant digits.
