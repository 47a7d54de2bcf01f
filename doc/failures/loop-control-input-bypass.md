# Control input DC current from device bypass

The loop bench read 0.46 to 0.9 µA of DC current drawn from vctrl by the oscillator's control input (0.657 µA at ss, 0.654 µA at ff, 0.461 µA at tt in the clean-clone run), while the model and pfdcp benches read under 0.05 µA at the same bands and levels. The settling run carried that current into its behavioural oscillator, and the whole loop at tt has it in its transistors, so both loops built a static lag of about 20 to 30 ps from it.

The current comes from `.option bypass=1` in the loop bench's decks, not from the circuit. In vco_core, vctrl reaches the varactors only through R5 and R6, and the varactor nodes have no DC path other than junction leakage. With bypass the simulator keeps an nfet's old charges when its terminal voltages move less than its tolerances, so the varactors' charge is not kept exactly over a cycle, and the error shows as a steady current through R5 and R6. The same deck at ss (band 14, 0.849 V, 20 ps step) reads 0.657 µA with `reltol=2e-3 bypass=1` and 0.005 µA with `reltol=2e-3` alone, and the earlier record of 1.2 to 1.5 µA at 50 points a cycle fits an error that grows with the number of steps. The span and the start-up tail are not the cause: without bypass the current over 200 to 500 ns stays within ±0.014 µA.

The bench now reads the oscillator's band, tuning curve and control input in one run without bypass (`.option klu method=trap`, as in the osc and model benches), and fits the control input with `measure.control_input_fit`, as the model and pfdcp benches do. At ss it reads 1.263 pF behind 10.41 ns and 0.007 µA at 0.886 V, against 1.261 pF, 10.79 ns and 0.001 µA from the model bench at 0.857 V.

The transistor loop decks keep `bypass=1`, because it saves about 30% of their CPU time: a held start of 0.3 µs at tt (band 10, 1.1355 V, 20 ps step) took 3.80 CPU minutes with it and 5.43 without. The fake current is therefore still inside the whole loop at tt and the ten-cycle run. In that held start it pulls vctrl 6 mV lower by the end of the hold (1.1310 against 1.1373 V) and the oscillator 2 MHz slower (3.12483 against 3.12679 GHz), and the whole loop's static lag of about 20 ps at tt is mostly this current. It is not in the model or in the settling run.

Runs: `build/runs/loopspeed/ci-nobypass-ss` (0.005 µA), `build/signoff-loop-ss-0` (0.657 µA, the old deck), `build/runs/loopspeed/held-bypass-tt-20.0` and `held-nobypass-tt-20.0` (CPU of the held start). The figures come from the schematic.
