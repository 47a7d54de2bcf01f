# Control input DC current from device bypass

The loop bench read 0.46 to 0.9 µA of DC current drawn from vctrl by the oscillator's control input (0.657 µA at ss, 0.654 µA at ff, 0.461 µA at tt in the clean-clone run), while the model and pfdcp benches read under 0.05 µA at the same bands and levels. The settling run carried that current into its behavioural oscillator, and the whole loop at tt has it in its transistors, so both loops built a static lag of about 20 to 30 ps from it.

The current comes from `.option bypass=1` in the loop bench's decks, not from the circuit. In vco_core, vctrl reaches the varactors only through R5 and R6, and the varactor nodes have no DC path other than junction leakage. With bypass the simulator keeps an nfet's old charges when its terminal voltages move less than its tolerances, so the varactors' charge is not kept exactly over a cycle, and the error shows as a steady current through R5 and R6. The same deck at ss (band 14, 0.849 V, 20 ps step) reads 0.657 µA with `reltol=2e-3 bypass=1` and 0.005 µA with `reltol=2e-3` alone, and the earlier record of 1.2 to 1.5 µA at 50 points a cycle fits an error that grows with the number of steps. The span and the start-up tail are not the cause: without bypass the current over 200 to 500 ns stays within ±0.014 µA.

The bench now reads the oscillator's band, tuning curve and control input in one run without bypass (`.option klu method=trap`, as in the osc and model benches), and fits the control input with `measure.control_input_fit`, as the model and pfdcp benches do. At ss it reads 1.263 pF behind 10.41 ns and 0.007 µA at 0.886 V, against 1.261 pF, 10.79 ns and 0.001 µA from the model bench at 0.857 V.

The transistor loop decks (the ten-cycle run and the whole loop of `make loop-forms`) kept `bypass=1` at first, because a held start of 0.3 µs at tt had taken 3.80 CPU minutes with it and 5.43 without on the cells of that time. The false current was therefore still inside both runs: in that held start it pulled vctrl 6 mV lower by the end of the hold and the oscillator 2 MHz slower.

They now run without bypass too (`.option klu method=trap reltol=2e-3`). On the present cells this costs almost nothing: the whole `loop` bench took 10.96 CPU minutes at tt and 11.97 at ff, against 10.91 and 10.75 with bypass in the clean-clone run of 08082c4. The ten-cycle run now agrees better with the model: model_agreement reads 3.07% at tt and 3.26% at ff, against 4.63% and 11.14% with bypass, and power reads 17.29 and 19.05 mW against 17.31 and 19.09 mW (`runs/loop-nobypass-tt.txt`, `runs/loop-nobypass-ff.txt`, extracted bank, schematic cells). `make loop-forms` at tt took 28.3 CPU minutes against 48.5 before (`runs/loop-forms-tt.txt`). Its whole loop reads 18.60 ps against 6.26 ps for the settling run, so about 12 ps of the gap between the two forms remains without bypass (12.9 ps with it on the older cells). That remainder did not come from bypass but from the reference buffer, which drove refb more slowly than the divider drove fb in the whole loop only (`pfdcp-reference-drive.md`). With the buffer changed, `make loop-forms` at tt reads 3.23 ps for the whole loop against 6.54 ps for the settling run.

Runs of the first diagnosis: `build/runs/loopspeed/ci-nobypass-ss` (0.005 µA), `build/signoff-loop-ss-0` (0.657 µA, the old deck), `build/runs/loopspeed/held-bypass-tt-20.0` and `held-nobypass-tt-20.0` (CPU of the held start). The figures come from the schematic.
