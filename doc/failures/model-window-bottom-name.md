# Cold starts took the lowest lock point as the pump window bottom

In `benches/model.py` the name `low` held the bottom of the pump window (0.3 V) and was then reused for the lowest lock point, the level of the second control input reading. The cold starts were handed `low` as vmin afterwards, so the behavioural oscillator clipped its tuning at 0.3235 V instead of 0.3 V at tt. Where the lowest lock point lay within 0.1 V of the nominal one, `low` was None, and `cold_deck` stopped with a TypeError that nothing caught, so the bench printed no lock time.

The window bottom and top now come from `pump_window(vdd)` and are kept as `window_bottom` and `window_top`. The second control level is returned by `second_control_level(points, nominal)` as `lowest_lock`, which is None where no second reading is needed. `cold_starts` and `cold_deck` are unchanged and receive the window bottom in every case.

`tests/test_model.py::test_lowest_lock_point_is_kept_apart_from_the_window_bottom` runs both cases, a lowest lock point of 0.3235 V against a nominal one of 0.937 V and one of 0.87 V within 0.1 V of it. It checks the second control level (0.3235 V, then None) and writes each cold-start deck through `cold_settings` and `cold_deck` on a stub in place of the simulation, which must give vmin = 0.3 V. The test calls `cold_starts` directly with the window bottom from `pump_window`, so the line in `main` that passes it is covered by reading only. The `model` bench at tt, ss and ff (`runs/model-tt.txt`, `runs/model-ss.txt`, `runs/model-ff.txt`) runs the cold starts with vmin = 0.3 V.
