# Model bench stopped on a curve reading at 1.89 V

## Failure

At the range ends ss, -40 °C, 1.89 V and ss, 125 °C, 1.89 V (`make crossings`) the `model` bench stopped in its map session, before any loop figure, on a refused tuning-curve reading. At 125 °C the first curve point after the band map (band 14 at 0.3 V) drifted by 2.1 MHz between the halves of its window, against the 2 MHz that a reading may move. At -40 °C three points of band 13 still grew in swing by about 4% between the halves (0.471 to 0.490 V at 0.3 V), against 3%.

## Cause

The session waits after each move for the time that the `osc` bench waits, and refuses a reading that has not settled. At 1.89 V with the ss passives the swing is small and its amplitude loop is slow, so a few points need longer than that wait. The check was right to refuse them, but a refused reading ended the bench.

## Fix

A refused reading is swept again at the end of the session, with its own wait and 100 ns more, and up to three times with the extra wait growing by 100 ns each time. A reading still refused after that stops the bench as before. Nothing changes where every reading passes at the first check, which is the case in every run at tt, ss and ff.

## Runs

`runs/crossings-model-ss_hot_hv.txt` reads band 14 at 0.3 V again once and `runs/crossings-model-ss_cold_hv.txt` reads three points of band 13 again once. Both then finish with every reading's halves within 1.7 MHz. `tests/test_model.py` covers a point that settles on its second reading and one that never settles.
