# Oscillator readings depend on the sweep direction

To shorten the two oscillator runs of the `model` bench, the band map was swept from band 15 down and the tuning curves from the top level down, each run starting 200 ns after en at its fast-starting end. The readings moved against the usual upward sweeps on the same cells (`runs/model-tt-descending-sweep.txt` against `runs/model-tt.txt`, both at tt):

| Reading | Upward sweep | Downward sweep |
| --- | --- | --- |
| Band 14 at mid-rail | 3.3220 GHz | 3.3250 GHz |
| Band 10 at 0.30 V | 2.9554 GHz | 2.9607 GHz |
| Band 10 at 0.60 V | 3.0360 GHz | 3.0326 GHz |
| Band 10 gain between 0.30 and 0.60 V | 269 MHz/V | 240 MHz/V |

The band map moved by up to 3 MHz and the curve by up to 5.3 MHz, against the 0.3 to 0.7 MHz left after a band change or a level step that `benches/osc.py` states for its waits. The shift at 0.6 V has the opposite sign from a tail of the last step, so part of it is a memory of the earlier levels, most likely the varactor gates' bias through their feed resistors. The gain near the bottom of the window, which sets the highest bandwidth, moved by 11%.

The downward sweeps saved about 0.3 CPU minutes at tt, and they were not kept, so that the bench's figures stay comparable with the earlier runs. How long a level really takes to settle is left to the owner of `benches/osc.py`.
