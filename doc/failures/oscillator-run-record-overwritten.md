# Oscillator runs wrote one record over another

The `osc` bench runs two transients in one folder: the band map, started in band 0, and the gain curve, started in band 15. Both decks wrote their waveforms to `wave.txt`, so the gain curve run replaced the band map's record. The bench printed only the smallest swing over both runs (`swing_min_v`), and nothing on disk showed where it came from. At ss, -40 °C and 1.71 V the smallest swing was 0.158 V, against 0.429 V in the gain curve run that was left on disk, so it could not be traced to a band (design review finding TR-8). `osc.tuning_map` of the `model` bench had the same name for every run, but there each run has its own folder.

Each run now writes `NAME-wave.txt` (`map-wave.txt`, `curve-wave.txt`, `tuning_map-wave.txt`), and the bench prints the smallest swing with the run, band and vctrl level where it was read, and the record that holds it:

```
smallest swing 0.528 V in band 0 at 0.300 V (map run, map-wave.txt)
```

The readings that the figures come from are unchanged. Unit tests cover the record names, the deck's `wrdata` line and the choice of the smallest swing in either order (`tests/test_osc.py`). The runs at tt, ss and ff are `runs/osc-tt.txt`, `runs/osc-ss.txt` and `runs/osc-ff.txt`.
