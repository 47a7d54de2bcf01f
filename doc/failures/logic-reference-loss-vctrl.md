# vctrl fell to the rail before the watchdog parked the loop

When the reference stops while the loop is locked, the phase detector sees feedback edges and no reference edge, so it holds dn without a break. The watchdog on fb_div2 drops lock, holds the pump off and parks the filter only after 32 fb_div2 cycles without clk_ctrl. The notes and a comment in the logic said that clk_out stayed near the band's mid-rail frequency meanwhile, which is true only after the watchdog acts. The design review's run saw vctrl fall from 0.93 to 0.02 V first.

The logic bench's `reference_lost` case now follows vctrl from the stop until the loop is parked. In its behavioural loop at tt vctrl falls from 1.013 V below the 0.30 V bottom of the pump window within 19 ns and reaches 0.174 V, where the model's pump current fades out. The oscillator slows to 2.847 GHz, 5.1% under the 3.0 GHz target. The watchdog parks the loop 0.551 to 0.559 µs after the stop, and vctrl is back within 50 mV of mid-rail 7 ns later. The frequency only falls during the dip, and while parked clk_out runs at the band's mid-rail frequency, within the search error of the target.

The pump is not held earlier. vctrl leaves the window within about two reference periods of the first missing edge, through R1 and the small C2, while the logic sees the reference only as clk_ctrl at half its rate. An earlier hold could therefore shorten the dip but not prevent it, and a watchdog that fires within a few fb_div2 cycles could trip while fb_div2 runs fast during acquisition, as in `logic-watchdog-alias.md`. The README states how far vctrl falls instead (`make logic`, `runs/logic.txt`).
