# A target 5% beyond band 15 passed the search as reachable

With the band map of the trimmed bank (`tests/cases/bandmap-tt.txt` written by `make bandmaps` from `runs/osc-tt.txt`), the logic bench's case end_top_far failed: the target 5% above band 15 at mid-rail (-12.19 counts) ended the search with cal_done, not cal_fail (STATUS 0x04), and the loop was not parked (`make logic`, failures = 2).

Cause: the search judges an end band out of reach beyond two band steps, with the step read from its last two windows. One count was added to each of the two steps, so the limit was 2 x (step + 1) counts. At the top of the map a band step is only about 3.9 counts, and it reads 3 to 5 counts by the one count that each window can lose. Read as 5, the limit was 12 counts, 3.1 true steps, and the target at -12.19 counts read -12 and passed. The map of the previous release gave the same -12.19 counts and passed only because its step read lower.

Fix: `rtl/melclk_search.sv` adds the one count once, 2 x step + 1 counts. Read as 3 to 5 counts, the limit is now 7 to 11 counts, 1.8 to 2.8 true steps, so a target 5% beyond band 15 or band 0 fails in the search, and the case end_top_reach (1.5 steps beyond band 15, -6.18 counts) still locks. The specified targets lie at least half a band inside the end bands (LR-4), so no specified target comes near the limit. `make logic` reads failures = 0 (`runs/logic.txt`).
