# Model agreement measured against the model's own oscillator

At ss and ff the `loop` bench compared the model's step response with the settling run of the two-run form. The settling run carries the same behavioural oscillator and dividers as the model, fitted to the same tuning curve and control input, so a wrong gain at the lock point, a wrong control-input pole or a wrong divider delay would have passed model_agreement unseen (TR-6). The only run with a transistor oscillator and dividers at those corners was the ten-cycle run, whose response to its 300 ps divider offset gave only the count and the sign.

model_agreement (`step_error_pct`) now compares the model with the ten-cycle run at every corner. The model is given the same start: its own lock point on the bench's tuning curve, the bench's pump currents, filter and control input, and the divider 300 ps behind the first reference edge, with the pump released before any divider edge (`loop.model_offset`). The figure is the largest difference of the two error records over the ten reference cycles, in percent of the 300 ps offset (`loop.offset_error_pct`). The offset is the input of the response, as the step is for the step comparison, so the 20% limit keeps its meaning. The response's own range would shrink when the loop barely moves within ten cycles and inflate every small difference. The bench prints the transistor and model error of each cycle.

The settling run's comparison with the model is still printed, as `model_step_pct`, because it checks the transistor detector, pump and filter against the model's behavioural ones.

| Corner | Transistors, cycle 1 to 10 | Model, cycle 1 to 10 | Largest difference | step_error_pct | model_step_pct (settling run) |
| --- | --- | --- | --- | --- | --- |
| tt | +296.9 to +111.2 ps | +300.0 to +102.2 ps | 21.3 ps at cycle 6 | 7.11 | 10.44 |
| ss | +295.0 to +89.3 ps | +300.0 to +92.1 ps | 5.0 ps at cycle 1 | 1.65 | 7.72 |
| ff | +295.5 to +87.6 ps | +300.0 to +97.3 ps | 14.8 ps at cycle 4 | 4.92 | 13.47 |

At tt the transistors lag the model by up to 21 ps from the third cycle on. The ten-cycle run there was held at 3.12259 GHz, 2.4 MHz below the target, at the release. A model started at that frequency instead of at its lock point lags further and reads 10.2% against the same run (`runs/loop-model-held-start-tt.txt`), so the held frequency does not explain the gap, and the model keeps the lock point as its start.

The first cycle differs by a few picoseconds because the bench places the reference on the divider edge that it predicts from the held run, and the transistor divider lands within about 3 ps of that prediction. A swapped sign of the model's correction reads about 200%. With the ss block figures, a model whose pump current or oscillator gain is off by a factor of two reads 32 to 39% against the ss ten-cycle run, and one whose control-input pole is three times too slow reads 15%, so the ten cycles catch a wrong loop gain but only a gross error of the pole (`runs/loop-model-sensitivity-ss.txt`).

Runs: `runs/loop-tt.txt`, `runs/loop-ss.txt`, `runs/loop-ff.txt`. Tests: `tests/test_loop.py` (a known answer, the worst cycle in both orders, a swapped sign, and a missing or garbled cycle that must fail).
