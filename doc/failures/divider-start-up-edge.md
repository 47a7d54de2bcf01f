# Divider sweep stopped on its start-up edge

## Failure

At the ss_rc_low crossing the divider bench stopped at the lowest point of its sweep: at 3.6 GHz with N = 25 from state seed 11 the fb periods read 24.73, 25.005, 24.996, 25.004, 24.996, 25.004 input periods, and the bench failed on the first one (`runs/crossings-divider-ss_rc_low.txt`). The ff_hot_lv sweep ended at 4.75 GHz on the same pattern (24.728, then whole periods). Every count was right.

## Cause

The bench was at fault, not the divider. A rerun of the same deck with every stage's output kept (`build/runs/mspeed/div-ss_rc_low-3.6-p1-s11`, schematic netlists) shows the chain leaving its random start state. In the first 5 ns the second and third cells put out edges at other delays from their clocks than they do once the modulus pattern has run through the chain, so the first fb edge came 0.875 of an input period after an input crossing and every later one 0.604 to 0.610 after. The first fb period was therefore 0.27 of an input period short. The bench took the settled periods from the rounded counts, which were right from the first period, and then required every one of them to be whole, so the start-up period failed the run instead of being counted as settling.

## Fix

A period that lies more than a quarter of an input period from a whole number now counts as not settled, as a wrong count already did, so `settle_period` starts after it and the figure `settle_periods_max` includes it. Three settled whole periods are still required, so a late slip or a fractional period after the start fails as before. A unit test holds the ss_rc_low periods and a late fractional period. Rerun with the fix, the ss_rc_low sweep passes 3.6 GHz and stops at 3.8 GHz on a count of 26, as at ss, and the ff_hot_lv sweep now reaches 4.75 GHz instead of 4.5 (`runs/model-speed.txt`).
