# Linear model lagged the sampled loop

The continuous-time loop model lagged the ngspice behavioural loop by 3% of the step, because the pump delivers its charge at the edge while the continuous model spreads it over the period. The matrix exponential also overflowed when C2 or C3 was negligible.

Fix: the linear response is advanced by half a reference period, which brings the two within 0.17% of the step, and the step response is computed in modal form.
