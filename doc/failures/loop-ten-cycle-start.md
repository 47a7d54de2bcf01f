# Ten-cycle run started off frequency at ff

The ten-cycle run of the two-run form must start in lock, with only the divider 300 ps late, so that correction_sign sees the pump correct that lag within ten reference cycles. On the 05:03 vco_core and 05:02 filter, the run at ff (`runs/loop-ff.txt`) started its oscillator 15 MHz below the target. The held loop ran at 3.1099 GHz at the map's lock point of 0.9466 V, so the error grew from +298 to +359 ps over the first six cycles and was still +337 ps at the tenth. The pump moved vcp up by 1066 mV over the ten edges, which is the right way, but the error ended larger than it started and correction_sign read 0.

The run presets vctrl at the lock point of the 50-point tuning map, and nothing checks the held frequency before the release. On the earlier cells the same preset gave 3.1304 GHz (5.4 MHz fast), which helped the check pass. The 16-point whole loop at tt does not have this problem because it trims its preset on the held frequency.

The fix is to trim the ten-cycle run's preset the same way: the interactive run stops at the end of the hold, and when the held frequency is more than 0.5 MHz from the target it ends and a second run starts from the corrected preset. This costs one more held start of 0.3 µs at 50 points a cycle (about 10 minutes at ff under load). The bench now trims the held loop inside the same run instead (see the note on the ten-cycle run trimmed to the target before the release), and correction_sign is met at ss and ff. The ss run shows the same start: 3.1133 GHz held, 11.7 MHz slow, error +298 to +352 and back to +325 ps, vcp up by 823 mV (`runs/loop-ss.txt`).

Runs: `build/signoff-loop-ff4/spec/loop/ff/ten` and `build/signoff-loop-ss4/spec/loop/ss/ten` (held frequency from `held.txt`).
