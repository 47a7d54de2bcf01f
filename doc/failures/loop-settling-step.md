# Settling run resting on the pump's step error

## Failure

On the extracted bank at tt the settling run of the `loop` bench failed its settled check before the step. Its residual error was 30.4 ps, and the means of the two 20-cycle windows before the step differed by 5.8 ps against the 5 ps tolerance. Single cycles read 9 to 13 ps low, and some pump kicks on vctrl were twice the size of their neighbours with no larger phase error.

## Cause

The settling run ran at a 50 ps step limit, and ngspice took 44 to 50 ps steps around the pump pulses. A testbench of the bias, detector and pump with ideal edges into a fixed vcp showed the net charge per reference cycle rising smoothly with the phase offset at a 5 ps step, with its balance at about +4.5 ps at 0.81 V. At the 50 ps step the same charge was not monotonic (-2.33 fC at +23.3 ps, +23.0 fC at +24.1 ps, +7.3 fC at +29.9 ps), so the loop could rest at several offsets and wander between them. The control input's leak (0.13 ps), the pump's DC mismatch (2 to 4 ps), the lower lock point and the filter's slow zero were ruled out (`runs/loop-extraction-diagnosis-2.txt`).

## Fix

The settling run takes a 10 ps step limit. On the extracted bank it settles before and after the step at every corner, with residuals of 9.06, 8.06 and 4.70 ps at tt, ss and ff (`runs/loop-*.txt`). The settling run now costs about 6 CPU minutes a corner instead of about 1.4. The lock figures of earlier releases were read at the 50 ps step and carry its error.
