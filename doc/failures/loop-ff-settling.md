# Loop still settling before the step at ff

On the final cells the settling run of the two-run form at ff is released at 0.3 µs within 6 ps of the reference, and the phase error then falls to about −50 ps (feedback leading) and comes back to about −6 ps only around 0.65 µs. The two 20-cycle windows before the step at 0.9 µs have means of −12.4 and −5.8 ps, 6.6 ps apart against the 5 ps of the settled check, so the loop bench fails at ff. The end of the run is settled (−5.7 and −5.3 ps), with a residual of 8.7 ps and a model agreement of 10.6%.

The cause was found later: the settling run was preset where a straight line through the map meets 3.125 GHz, 12.9 mV off the lock point of the behavioural oscillator's fitted curve, and the pump's start kicked vcp by about 100 mV on top. The preset now comes from the fitted curve and is trimmed by short held runs (`loop-settling-preset.md`), and the check before the step passes at ff with 1.4 ps.

Run: `runs/loop-ff.txt` (folder `build/signoff-loop-ff/spec/loop/ff/settling`).
