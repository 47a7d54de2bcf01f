# Loop still settling before the step at ff

On the final cells the settling run of the two-run form at ff is released at 0.3 µs within 6 ps of the reference, and the phase error then falls to about −50 ps (feedback leading) and comes back to about −6 ps only around 0.65 µs. The two 20-cycle windows before the step at 0.9 µs have means of −12.4 and −5.8 ps, 6.6 ps apart against the 5 ps of the settled check, so the loop bench fails at ff. The end of the run is settled (−5.7 and −5.3 ps), with a residual of 8.7 ps and a model agreement of 10.6%.

The cause is not found. The held vctrl sits 3 mV above the preset at the release, which is far too little for a 45 ps excursion at the measured gain, so the pump's servo or the filter's charge after the release is the more likely source. The step was already moved from 0.7 to 0.9 µs for the same failure on the earlier cells (see `loop-start-through-en.md`). The case stays open, and `lock` and `model_agreement` at ff keep their best figures in the pending list.

Run: `runs/loop-ff.txt` (folder `build/signoff-loop-ff/spec/loop/ff/settling`).
