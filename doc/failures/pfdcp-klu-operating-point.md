# pfdcp loop deck started from an unsolved operating point

## Failure

In the clean-clone CI run of commit 6d760de, mismatch sample 7 of the `pfdcp` row bench at ff stopped with "an edge pair is more than a quarter period apart, so the loop is not locked", so ref_spur and static_phase_error had no value there and the spec check ended in an error. The other 29 samples locked, with static errors of -5.0 to +6.4 ps at ff.

## Cause

The loop deck's operating point failed. With `.option klu`, dynamic gmin stepping, true gmin stepping and source stepping all failed for that sample, and ngspice went on into the transient from an unsolved state: vctrl started at 0.306 V instead of its 0.945 V preset, and the loop was still pulling in at the end of its 0.27 µs window. The same deck, with the bench's own `.spiceinit`, reproduces it (run on a copy of that run's `build/signoff/melclk/spec/pfdcp/ff_sample_7`). Without KLU, source stepping completes for that sample and vctrl starts at the preset. Every sample's log shows the two gmin methods failing, so the operating point of this deck was marginal before. The pump's new select units and trim (77.5% source units) are in the same deck, but the failure is the solver's: the sparse solver finds the operating point of this sample, and KLU that of sample 1, which the sparse solver fails.

## Fix

The row bench solves the loop deck's operating point with KLU, as before, and runs the deck again with the sparse solver when the log shows that source stepping failed; when both fail it stops with its own message instead of measuring a run that did not start from its preset. Running without KLU alone was tried first: sample 7 at ff then started from the preset, but sample 1, which KLU solves, failed its operating point instead (`build/signoff-lead-pfdcp-ff`). The ff row bench was run again on all ten samples with the fallback: sample 7 fell back to the sparse solver, and all ten met, with ref_spur at most -82.4 dBc and static_phase_error at most 7.4 ps (`runs/pfdcp-row-ff.txt`). The other benches keep KLU. Every ngspice log of the clean-clone run of 6d760de, faults included, was searched for "source stepping failed", and only this sample's loop deck had it.
