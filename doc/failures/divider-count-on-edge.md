# Divider count flipped between 23 and 25

## Failure

At ss with N = 24, the divider bench refused both random start states at 3.0 GHz: the input edges counted inside each fb period alternated 25, 23, 25, 23 and never settled, although the same chain passed at 3.6 GHz.

## Cause

The chain divided correctly. At that corner and frequency every fb edge landed within 0.6 ps of an input crossing, and the fb_div2 flop loads fb differently on alternate cycles, which moves the fb edge by about 1.3 ps. The edge therefore fell on either side of the same input crossing in turn, and counting edges inside each period gave one too many and then one too few. The period ratio stayed at 24.000 ± 0.005.

## Fix

The bench now takes each fb period in units of the mean input period over the same span, rounds it, and fails when a settled period lies more than a quarter of an input period from a whole number. The fb_div2 check uses the same measure. A unit test puts the output edges on the input edges with that alternating offset.
