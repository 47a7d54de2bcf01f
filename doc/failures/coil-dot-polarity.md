# Coil model gave 1.5 nH instead of 4.5 nH

The second half of the centre-tapped coil was written with its nodes reversed, so the mutual inductance subtracted from the self inductance of each half. An AC check of the differential inductance showed the error.

Fix: the node order of that half was reversed, so both halves carry the differential current in the same sense. The coil now gives 5.0 nH differential with Q = 10.0 at 3.06 GHz.
