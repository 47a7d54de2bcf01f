# Eight cold starts that ran one start eight times

## Failure

The `model` bench runs eight cold starts at ss with N = 25 and at ff with N = 24 (DR-4), so that the count rounding of the band search falls either way at an end band. In the clean-clone run of 5d0eda3 the lock times of seven of the eight starts at ss were 14.480 to 14.486 us in steps of exactly 1 ns, and at ff 13.840 to 13.846 us. Read from the records, all eight ss starts opened their first count window with fb_div2 at 48 to 49 degrees and counted 232, 248, 256, 252 and 256 edges in the five windows.

## Cause

The starts differed only in the reference delay, in steps of 1 ns. The oscillator model starts from en, which the logic drives from clk_ctrl (the reference halved), and its divider always began at the same phase. The oscillator's phase against the reference and the count windows was therefore the same in every start, and the whole run only moved in time.

## Fix

The reference delay is now the same in every start, and the oscillator's divider starts at a different phase (`start_phase` of the cold start, in fb_div2 periods). The search counts both edges of fb_div2, so two starts half a period apart round every count alike. The eight phases are therefore k/16 of a period, with every second one moved by half a period: they cover the whole fb_div2 period with a widest gap of 67.5 degrees, and differ within each half.

For each start the bench prints the fb_div2 phase at the reference edge that opens the first count window and the edge count of each of the five search windows, and for the eight starts the widest gap between their phases and how many different count sequences they gave. A gap over 90 degrees fails the bench. The counts are read from the record: each window ends three clk_ctrl cycles before the band decision that it feeds (the two-flop synchroniser and the edges register) and lasts 128 cycles. Every count is checked against the band that the logic then chose, and a record whose counts disagree with the logic, whose windows are off their schedule or that ends before the search does fails the start.

A first version of the reading counted an ff start's last window one edge short, because a fb_div2 edge fell 17 ps after the reference crossed mid-rail. The bridges see both at the first time point after them, where fb_div2 passes one gate fewer than clk_ctrl, so the logic counted that edge. The reading now takes each window's ends at the first recorded time point after the reference crossing.

## Runs

`runs/model-starts-ss.txt` and `runs/model-starts-ff.txt` hold the model bench at ss and ff of commit e901f95, and `runs/model-starts-tt.txt` the same bench at tt, where each N has one start at the old phase and locks at the same times as before.

| Corner, N | fb_div2 phases at the first window | Widest gap | Count sequences | Bands chosen | Lock times |
| --- | --- | --- | --- | --- | --- |
| ss, 25 | 26.6 to 341.7 deg | 67.5 deg | 6 of 8 different | 14 | 13.855 to 14.623 us |
| ff, 24 | 17.8 to 355.3 deg | 67.5 deg | 7 of 8 different | 1 (5 starts), 2 (3 starts) | 13.855 to 14.623 us |

At ff the last two windows read 254 on band 1 and 257 or 258 on band 2, so the rounding decides between the two bands, which is the case that DR-4 asks for. At ss band 14 read 256 in every start. Each window's count can take only its two roundings, so some of the eight starts share a sequence. The lock times step by 0.128 us because lock is confirmed at the end of a phase window of eight clk_ctrl cycles, and the starting phase does not move that grid.
