# Static phase error from a weak reference buffer

The detector's two inputs were driven by different cells. refb came from a kit clkbuf_2 (two 0.42 µm nfets and two 1.0 µm hvt pfets at its output) into the 15 fF route, the reference divider's clock and the detector, while fb came from the last 2/3 cell's 1.8/3.6 µm output inverter into the same kind of load. refb rose from 10 to 90% in 173 ps at tt and fb in 98 ps. The detector's input devices switch late in a slow edge, so the loop settled with fb after refb at 50% of vdd.

The `pfdcp` row bench did not show it, because it drove both detector inputs from identical clkbuf_2 cells loaded only by the detector. The loop bench's settling run did the same for fb.

Both benches now take the reference path and its wire loads from melclk_analog, and drive fb through a copy of the 2/3 cell's output stage with the fb_div2 divider and the route on it. With the clkbuf_2 still in place the row bench read, over its 10 mismatch samples (schematic cells, extracted bank):

| Corner | Static phase error | refb rise | fb rise |
| --- | --- | --- | --- |
| tt | 14.1 to 39.2 ps, 1 over 30 ps | 172 to 181 ps | 97 to 99 ps |
| ss | 23.8 to 56.9 ps, 8 over 30 ps | 205 to 214 ps | 113 to 116 ps |
| ff | 13.5 to 31.5 ps, 1 over 30 ps | 160 to 168 ps | 83 to 86 ps |

Fix: the reference buffer is now a leaf cell (`refbuf`) with the 2/3 cell's output stage, a 1.2/2.4 µm inverter into a 1.8/3.6 µm inverter with the same wire loads, so refb and fb have the same driver into the same load at every corner. The row bench then reads 0.3 to 13.3 ps at tt, 0.1 to 11.6 ps at ss and 0.4 to 10.6 ps at ff, with the rise times within 2.2 ps of each other. The project row `detector_edge_match` holds the gap under 15 ps. The runs are in `runs/pfdcp-reference-drive.txt`.

The whole transistor loop of `make loop-forms` at tt showed the same offset. Its largest phase error over the last 20 cycles was 18.60 ps against 6.26 ps for the settling run, and it is now 3.23 ps against 6.54 ps (`runs/loop-forms-tt.txt`). The loop bench's rows moved little (`runs/loop-reference-drive.txt`): lock reads 6.64, 22.67 and 3.22 ps at tt, ss and ff. model_agreement rose from about 3% to 6.0 to 7.2%. Over its ten cycles the transistor loop now falls below the model by up to 18 ps at tt, which the offset of about 20 ps had covered before. This reading comes from the ten-cycle record and was not tested further.
