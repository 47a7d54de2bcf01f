# Circuit faults reran their benches at every corner

In the clean-clone CI run of 5d22fb6 (`runs/ci-5d22fb6.txt`) the two circuit faults took 28.7 of the 155.7 CPU minutes. A fault whose `fails` names a row reruns that row's bench at each corner of the row, so `bank_msb_unit_size` ran the `osc` bench at tt, ss and ff (13.5 minutes) and `model_filter_r1_half` the `model` bench at all three (15.2 minutes), although each fault already fails its row at every corner: band_overlap read 0.167 to 0.194 against at least 0.25, and 65 of the 196 phase margins fell below 55 deg, down to 37.9 deg at ff.

Each circuit fault is now aimed at a project row that holds the same figure and limit at tt alone, `band_overlap_tt` and `phase_margin_tt` in `signoff/melclk.toml`, so that it reruns its bench at one corner. The rows band_overlap and phase_margin still hold every corner in the main run, and the two new rows pass there with the same figures. Neither fault patch changed.

A run of the faults alone on this configuration (`signoff run signoff/melclk.toml --only faults -j 3`, on the benches of 79b0a18) ran the `osc` bench only at tt for the bank fault, which read band_overlap 0.170, and the `model` bench only at tt for the filter fault, whose lowest phase margin there read 44.7 deg. That run was stopped while it went on to a clean run of the other benches, so it gave no verdict of its own.
