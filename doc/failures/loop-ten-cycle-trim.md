# Ten-cycle run trimmed to the target before the release

The ten-cycle run at ss and ff started its held loop 11.7 and 15 MHz below the target, so the imposed 300 ps lag grew for the first cycles and correction_sign read 0 (`loop-ten-cycle-start.md`).

Two things set the held frequency apart from the tuning map. The map came from `osc.tuning_map`, whose deck has no wire load on the tank, while the loop's top level puts 8 fF on gp and on gn. With those loads the same band reads 9 to 12 MHz (about 0.3%) lower at ss over the whole window, which is most of the offset. The rest came from device bypass in the loop decks, whose false current at the control input (`loop-control-input-bypass.md`) pulls vctrl a few millivolts down during the hold, about 2 MHz at tt.

The bench now reads the band, the tuning curve and the control input in its own oscillator run, with the top level's wire loads on gp and gn, so the map's lock point already belongs to the loop's tank. The ten-cycle run then trims itself while it is held, without a second start:

1. The hold runs at the coarse step (16 points a cycle) to 190 ns.
2. The frequency over the last 20 ns is compared with the target scaled by the trap factors of the coarse and fine steps. If it is more than 0.25 MHz off, a 1 ns current pulse into vcp puts on the filter, the control input and the wires the charge that moves vctrl by the error over the map's gain.
3. The last 50 ns of the hold run at the fine step, and the divider's period for the reference is read there.

The whole loop at tt trims its 16-point hold the same way, so the second held start is needed only when the in-run trim leaves the held loop more than 0.5 MHz off.

| Corner | Held at 190 ns (coarse) | Trim | Held at the release (fine) | Error, cycle 1 to 10 | vcp | correction_sign |
| --- | --- | --- | --- | --- | --- | --- |
| ss | 3.09028 GHz | −1.69 mV | 3.12572 GHz | +297 to +77 ps | +520 mV | 1 |
| ff | 3.09207 GHz | −10.48 mV | 3.12201 GHz | +299 to +92 ps | +754 mV | 1 |

At ff the held loop still runs 3 MHz slow after the trim, because the trap factors convert the coarse reading to the fine step only to about 0.1%. The lag still falls by 206 ps over the ten cycles, so the check is met with margin. The ten-cycle run now costs 7.6 CPU minutes at ss and 9.3 at ff, against 11.7 and 12.9 before.

Runs: `build/signoff-loop-ss-1` and `build/signoff-loop-ff-1` (schematic), recorded in `runs/loop-speed.txt`.
