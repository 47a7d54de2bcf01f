# Ten-cycle run released off the target

## Failure

With the band map placed over the extracted bank (4.65 µm units, 4.657 nH, 2.2 mA tail), the `loop` bench at tt read model_agreement 25.9% against its 20% limit. The transistor loop answered the 300 ps divider offset at about half the model's rate.

## Cause

The ten-cycle run trims vctrl once, at 190 ns at the 20 ps step, towards the target scaled by the trap rule's factor between the 20 ps and 6.4 ps steps, and nothing read the frequency at 6.4 ps before the release. At tt the hold ended at 3.12142 GHz, 3.58 MHz below the target, so the divider fell about 9 ps further behind in every reference cycle while the model started on the target (`runs/loop-extraction-diagnosis.txt`). The band, the gain and the model's other inputs were right. Starting the model at the held frequency instead was tried and reverted, because at ff on the landed cells it read 20.35%: the frequency of the last 20 ns did not predict the divider's drift after the release (`runs/loop-held-start-attempt.txt`).

## Fix

The hold now reads the frequency at the fine step over the two 20 ns windows before 300 ns. While the later window is more than 0.5 MHz from the target, a 1 ns charge on C1 retrims vctrl, and the pump stays held 71 ns longer before both windows are read again, at most twice. The charge goes to C1 and not to vcp, because a charge on vcp pulls it hundreds of mV for a moment. On the extracted bank the release is now within 0.36 MHz of the target at every corner, and model_agreement reads 6.83%, 6.49% and 16.62% at tt, ss and ff (`build/adopt-loop-*` runs, recorded in `runs/loop-*.txt`). The hold costs about 0.6 CPU minutes more a corner. The unit tests in `tests/test_loop.py` cover the window reading.
