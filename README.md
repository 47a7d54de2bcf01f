# melclk

melclk is an integer-N charge-pump PLL for SKY130 that makes 3.000 or 3.125 GHz from a 125 MHz reference (N = 24 or 25). It is the general clock generator of a system on chip and is meant to sit beside noisy digital blocks, so the oscillator is a differential CMOS Colpitts whose tank hangs from the gates of a common-drain pair on a ground-referenced bias. The supply reaches the tank only through the drain capacitance. It runs from 1.8 V ±5% over -40 to 125 °C.

```
            +-----+  up   +------+      +------+ vctrl +---------------------+   +----------+
ref_in ---->|     |------>|      |----->| LPF  |------>| VCO: core + bank    |-->| CML2CMOS |--+--> clk_out
 (125 MHz)  | PFD |  dn   |  CP  |      | 3rd  |       | + coil (pi, Q = 10) |   | buffer   |  |
        +-->|     |------>|      |      | ord. |       +---------------------+   +----------+  |
        |   +-----+       +------+      +------+              ^ band[3:0]                     |
        |   fb |  up, dn --> lock_win --> phase_wide          |                               |
        +------+---------- 2/3 - 2/3 - 2/3 - 2/3 <-------------|-------------------------------+
                           (TSPC)      div_p[3:0] = N - 16     |
                              +--> TSPC /2 --> fb_div2         |
ref_in --> TSPC /2 --> clk_ctrl                     band, div_p, hold, park, icp_sel, en
```

## Results

This release runs every row of the specification at tt, ss and ff on the transistor cells, with the control logic in SystemVerilog and the behavioural loop model. "Schematic" means the transistor netlists of the xschem cells with junction areas and estimated wire loads. The band bank is drawn in Magic, signed off on its own and extracted (see the band bank layout below), and every bench that holds it simulates its extraction. Every other cell is its schematic, and nothing else is drawn yet. "Extracted" in a row means the schematic cells with the bank's extraction. "Model" means the behavioural loop fitted to block runs at that corner. Unless a row says otherwise, the figures come from `signoff run signoff/melclk.toml` as `.ci/run` ran it in a clean clone of commit 08082c4 with an empty HOME on the machine as it is, eight cores and not pinned (`runs/ci-08082c4.txt`; its run folders are `build/signoff/melclk/spec/BENCH/CORNER`), and the worst value at each corner is shown. The commits after 08082c4 change only records and documents. The `loop` bench's figures are not comparable with those of earlier releases: its settling run now takes a 10 ps step and its ten-cycle run is retrimmed at the fine step, and the figures of the same cells also moved by about 5 ps between two machines (16.05 and 21.29 ps at tt, `runs/ci-b0b6892.txt` and `runs/ci-ca221e5.txt`). The same benches run one at a time through `signoff sim` are recorded under `runs/`.

| Row | Limit | tt | ss | ff | Source | Bench |
| --- | --- | --- | --- | --- | --- | --- |
| range_low, lowest frequency | at most 3.0 GHz | 2.6721, met | 2.4979, met | 2.8739, met | extracted | `osc` |
| range_high, highest frequency | at least 3.125 GHz | 3.4825, met | 3.2818, met | 3.7130, met | extracted | `osc` |
| band_overlap | at least 0.25 of a band's range | 0.797, met | 0.782, met | 0.812, met | extracted | `osc` |
| common_mode (project row), cm to differential ratio | at most 0.15 | 0.0760, met | 0.0753, met | 0.0822, met | extracted | `osc` |
| lock_time, cold start with band search | at most 20 µs | 14.51, met | 14.51, met | 14.77, met | model with block runs on the extracted bank; eight oscillator phases at ss (N = 25) and ff (N = 24) | `model` |
| bandwidth, every band that reaches each N, every pump setting | 1.0 to 3.0 MHz | 1.237 to 2.413, met | 1.144 to 2.524, met | 1.316 to 2.157, met | model with block runs on the extracted bank | `model` |
| phase_margin, the same points | at least 55° | 64.6, met | 60.4, met | 63.7, met | model with block runs on the extracted bank | `model` |
| jitter, 10 kHz to 40 MHz | at most 1.5 ps rms (stretch 1.2) | 0.36, met | 0.51, met | 0.30, met | estimate from simulated sensitivities and device noise, extracted bank | `model` |
| ref_spur, 10 mismatch samples | at most -40 dBc | -83.75, met | -82.9, met | -83.74, met | extracted, with a Verilog-A oscillator of the measured gain behind the measured control input | `pfdcp` |
| static_phase_error, 10 mismatch samples | at most 30 ps | 10.7, met | 18.6, met | 7.4, met | extracted, with a Verilog-A oscillator of the measured gain behind the measured control input | `pfdcp` |
| ripple_jitter, 20 mV of 10 MHz on vdd | at most 5 ps peak-to-peak | 3.89, met | 3.48, met | 3.84, met | extracted, open loop | `ripple` |
| power in lock, N = 25 | at most 30 mW | 17.31, met | | | extracted, ten-cycle run of the two-run form | `loop` |
| lock_tt, phase error over the last 20 cycles after a 0.5 ns step | at most 50 ps | 6.11, met | | | settling run of the two-run form (behavioural oscillator and dividers fitted on the extracted bank, the rest schematic) | `loop` |
| lock, the same at every corner | at most 50 ps | 6.11, met | 22.67, met | 3.20, met | settling run of the two-run form | `loop` |
| model_agreement, response to a 300 ps divider offset | at most 20% | 4.63, met | 6.28, met | 11.14, met | model against the ten-cycle run (extracted) | `loop` |
| divider_count (project row), cycles not counting N | 0 | 0, met | 0, met | 0, met | extracted, ten-cycle run | `loop` |
| correction_sign (project row) | 1 | 1, met | 1, met | 1, met | extracted, ten-cycle run | `loop` |
| logic_bench, failed checks | 0 | 0, met | | | RTL in Verilator around the logic bench's model | `logic` |
| logic_reset, unknown outputs after reset | 0 | 0, met | | | RTL in Icarus | `logic` |
| logic_setup_slack, logic_hold_slack, logic_route | no negative slack, no violation | not run | | | the OpenROAD flow is not built | |

Block figures from the same runs and from the block benches:

| Figure | tt | ss | ff | Budget | Source, run |
| --- | --- | --- | --- | --- | --- |
| Band 0 and band 15 at mid-rail | 2.7599, 3.3513 GHz | 2.5771, 3.1551 GHz | 2.9729, 3.5664 GHz | half a band beyond 3.0 and 3.125 GHz at ss and ff | bank extracted, `runs/osc-*.txt` |
| Band step | 39.4 MHz | 38.5 MHz | 39.6 MHz | | bank extracted, `runs/osc-*.txt` |
| Fine range | 5.34 band steps | 5.05 | 5.76 | at least 4.5 | bank extracted, `runs/osc-*.txt` |
| Reach below and above mid-rail | 3.01, 2.31 steps | 2.79, 2.26 | 3.18, 2.58 | | bank extracted, `runs/osc-*.txt` |
| Gain at mid-rail, and its spread over five levels in the middle 75% of the window | 213.3 MHz/V, 1.34:1 | 254.8, 1.35:1 | 199.2, 1.32:1 | within 1.5:1 | bank extracted, `runs/osc-*.txt` |
| Control input of the oscillator seen from vctrl, at the `model` bench's two lock points | 1.13 to 1.19 pF behind 8.4 to 8.8 ns | 1.23 to 1.39 pF, 10.2 to 11.5 ns | 1.00 to 1.15 pF, 6.6 to 7.4 ns | | extracted, `model` bench of the clean-clone run of 08082c4 |
| Supply pushing at mid-rail (core, bank, bias) | +19 MHz/V | -6 MHz/V | +19 MHz/V | 25 MHz/V | schematic, `runs/pushing-attempts.txt`, on the cells before the bank was drawn and re-placed; not run again |
| Start-up of band 0 and band 15 | 155, 96 ns | 239, 110 ns | 115, 80 ns | at most 0.3 µs at ss | bank extracted, `runs/osc-*.txt` |
| Smallest swing (band 0 at 0.3 V at every corner), core and bias power | 0.587 V, 8.69 mW | 0.421 V, 8.91 mW | 0.674 V, 8.77 mW | | bank extracted, `runs/osc-*.txt` |
| Icp·R1 against tt | 0.1880 V | -4.0% | +4.4% | within ±10% | schematic, `runs/bias-*.txt` |
| Buffer delay supply sensitivity, rise and fall | -59.9, -23.2 ps/V | -69.6, -21.7 | -52.3, -24.6 | at most 100 ps/V | schematic, `runs/buffer-*.txt` |
| Buffer duty from 0.5 to 2.4 V of input, supply within 50 mV | 0.491 to 0.506 | 0.470 to 0.491 | 0.491 to 0.501 | 45 to 55% | schematic, `runs/buffer-*.txt` |
| Up current moved by one 0.5 ns dn pulse over 2 µs | -0.012% | -0.010% | -0.014% | less than 0.5% | schematic, `runs/pfdcp-block-*.txt` |
| Pump up and dn match over 0.3 V to VDD - 0.3 V, both on | 1.70% | 1.33% | -0.60% | at most 2% | schematic, `runs/pfdcp-block-*.txt` |
| Pump settings 0 to 3, up current at the nominal lock voltage | 201 to 239 µA | 164 to 194 µA | 247 to 294 µA | settings 1.19:1 apart | schematic, `runs/pump-settings.txt` |
| Replica servo settled after en | 201 ns | 248 ns | 154 ns | at most 250 ns | schematic, `runs/pfdcp-block-*.txt` |
| Lock window threshold | 0.55 ns | 0.90 ns | 0.35 ns | flags 1.5 ns, ignores 200 ps | schematic, `runs/lockwin-*.txt` |
| First divider cell, highest input passed, both moduli | 5.29 GHz (end of the sweep) | 4.29 GHz by 25, 4.95 by 24 | 5.59 GHz (end of the sweep) | 1.05 times the oscillator's top in both moduli at every range end, and at least 3.6 GHz at ss | schematic, `runs/divider-tt.txt` (the previous release's map and fixed drive); extracted map and drive, `runs/crossings-divider-ss_hot_lv.txt` and `runs/crossings-divider-ff_cold_hv.txt` (the range ends equal to ss and ff); the sweep runs from 0.95 to 1.5 times the top |

### Band bank layout

`layout/vco_bank.tcl` draws the band bank in Magic from the kit's own devices, with hand-placed wires (`make layout` writes `build/layout/vco_bank.gds` and its extraction). Each side holds a 4 × 4 array of cap_mim_m3_1 units in common-centroid order (bit 3 on the edge centres, bit 2 on the corners, bit 1 on one inner diagonal, bit 0 and a dummy on the tank node on the other), and the two sides mirror each other about the axis between gp and gn, so both tank nodes see the same wiring. Bit 3's units are 4.56 µm; the units of bits 0, 1 and 2 are 4.76, 4.66 and 4.61 µm, because every bit has a bus, riser, drain bar and jog of about the same length, so a small bit's open plates carry more wiring a unit (`doc/failures/bank-small-bit-wiring.md`). The switches with their pull devices and the drivers sit in a row below the arrays. The script gives the reason for each size beside it. `signoff run signoff/bank.toml` passes DRC in Magic and KLayout, LVS and capacitance extraction, and its `bank` bench measures the differential capacitance between gp and gn at 3.06 GHz at every code:

| Figure | tt | ss | ff | Limit | Source, run |
| --- | --- | --- | --- | --- | --- |
| bank_dnl, largest step error | 0.083 LSB, met | 0.076, met | 0.091, met | at most 0.5 LSB | extracted, `runs/bank-signoff.txt` |
| Capacitance at code 0 and code 15 | 362.5, 105.1 fF | 416.2, 111.8 fF | 313.6, 98.4 fF | | extracted, `runs/bank-signoff.txt` |
| The same, schematic | 338.3, 58.1 fF (bank_dnl 0.190 LSB) | | | | schematic, `runs/bank-schematic-tt.txt` |
| Area (`vco_bank.area_um2`), wiring capacitance (`vco_bank.wiring_fF`) | 5587.0 µm², 374.6 fF | | | | extracted, `runs/bank-signoff.txt` |

The extraction holds much more capacitance than the schematic where the switches are open. Each switch's interleaved source and drain strips couple its two bottom plates, each bottom plate with its track adds about 2.5 fF a unit to vss, and the tracks of neighbouring bits couple (`doc/failures/bank-extraction-band-map.md`). Every bench of `signoff/melclk.toml` that holds the bank simulates its extraction, with the other cells on their schematics, and the band map was placed over it: the units grew from 4.45 to 4.65 µm, the coil fell from 5.0 to 4.657 nH and the oscillator's tail rose from 1.8 to 2.2 mA a side; then the units were trimmed bit by bit for their wiring and cut to 4.56 µm for bit 3, and the coil set to 4.676 nH. `make osc-schematic` runs the `osc` bench with the bank's schematic in its place, which shows what the drawn wiring moves:

| Figure | tt | ss | ff | Source, run |
| --- | --- | --- | --- | --- |
| Band 0 and band 15 at mid-rail, bank schematic | 2.8018, 3.5169 GHz | 2.6117, 3.3017 GHz | 3.0233, 3.7527 GHz | schematic, `runs/osc-schematic-*.txt` |
| The same, bank extracted | 2.7599, 3.3513 GHz | 2.5771, 3.1551 GHz | 2.9729, 3.5664 GHz | extracted, `runs/osc-*.txt` |
| Shift of band 0 and band 15 | -41.9, -165.6 MHz | -34.6, -146.6 MHz | -50.4, -186.3 MHz | |
| The same in band steps of the schematic | -0.88, -3.47 | -0.75, -3.19 | -1.04, -3.83 | |
| Band step, schematic and extracted | 47.7, 39.4 MHz | 46.0, 38.5 MHz | 48.6, 39.6 MHz | |
| range_low, range_high, band_overlap, bank schematic | 2.7081 GHz, 3.6691 GHz, 0.783 | 2.5275, 3.4475, 0.766 | 2.9176, 3.9243, 0.799 | schematic, `runs/osc-schematic-*.txt` |
| Fine range, bank schematic | 5.09 band steps | 4.72 | 5.49 | schematic, `runs/osc-schematic-*.txt` |

On the extraction band 15 sits 30.1 MHz above 3.125 GHz at mid-rail at ss and band 0 27.1 MHz below 3.0 GHz at ff, both more than half their band step (26.7 and 12.6 MHz), and the fine range is at least 5.05 band steps (the rows in the results table). The schematic records of the bank come from the same cells; on its schematic the trimmed small bits are too large for want of their wiring, so the schematic bank reads 0.190 LSB at tt (`runs/bank-schematic-tt.txt`). Before the trim the drawn bank had 4.65 µm units and a 4.657 nH coil, and its code 7 to 8 step read 0.27 LSB (`runs/bank-dnl-attempts.txt`). The design of the previous release (4.45 µm units, 5.0 nH, 1.8 mA) on the extraction put band 15 at 3.0783 GHz at mid-rail at ss, read 0.815 MHz of bandwidth at ff and failed the `loop` bench's settling check at tt (`runs/osc-extracted-*.txt`, `runs/model-extracted-ff.txt`, `runs/loop-extracted-tt.txt`); the tries of the placement are in `runs/bank-placement-attempts.txt`.

![Band bank layout, drawn by layout/vco_bank.tcl](doc/plots/bank_layout.png)

The loop filter is R1 6.26 kΩ, C1 74.3 pF, C2 0.25 pF, R3 1.03 kΩ and C3 0.25 pF. vctrl reaches the varactors through R5 and R6 of `vco_core`, so the oscillator follows a node about 1.0 to 1.4 pF behind 6 to 12 ns, and that pole is part of the loop: the model, the `pfdcp` bench and the settling run of the `loop` bench each measure it at their corner and carry it, and the filter's own C2 and C3 are small because the control input does their shunting. The model's step response agrees with its linear model to 0.17% of the step with the control input and 13.4% without it.

The loop bench finds its band as the control logic does, by four binary decisions from band 8 and one comparison with the neighbour, on its own oscillator run at 50 points a cycle with the top level's wire loads on the tank, and reads the tuning curve and the control input in the same run. In CI it uses the specification's two-run form at every corner, tt included, because the whole transistor loop at tt took 31.8 CPU minutes run alone and 44.5 under CI's load, more than the 30 minutes a corner that the specification allows for it and more than the run-time budget has room for. The settling run holds the behavioural oscillator and dividers fitted at that corner and the bias, detector, pump and filter on transistors. It is one ngspice run at a 10 ps step, preset at the fitted curve's lock point and trimmed by a 1 ns charge on C1 while the pump is held, and it gives lock_tt and lock. At the 50 ps step of earlier releases the pump's charge per cycle was not monotonic in the phase error, so the loop could rest anywhere within about 10 ps (`doc/failures/loop-settling-step.md`). The ten reference cycles of the whole transistor loop run at 50 points a cycle, started with the divider 300 ps late after an in-run trim of vctrl at the 20 ps step. The held loop is read again at the fine step, and while it runs more than 0.5 MHz from the target a charge on C1 retrims it and holds it 71 ns longer, at most twice (`doc/failures/loop-ten-cycle-release.md`). They give the divider count of every cycle, the sign of the pump's correction and, at tt with N = 25, the power. model_agreement compares the model, started from the same 300 ps offset at its own lock point, with those ten transistor cycles, cycle by cycle, as the largest difference in percent of the offset; the settling run's agreement with the model is printed as `model_step_pct`. The transistor loop decks run with device bypass, which puts a false DC current of 0.5 to 1.5 µA on the oscillator's control input; the oscillator readings run without it (`loop_bypass_current` in `signoff/pending`). `make loop-forms` runs the whole transistor loop at tt (16 points a cycle, preset trimmed while the pump is held) beside the two-run form. Its run on the cells of d84fd1d, before the first divider cell was widened (`runs/loop-forms-tt.txt`, schematic), reads a lock residual of 26.25 ps for the whole loop against 13.31 ps for the settling run, power 15.84 mW against 15.87 mW, no count error in 298 and 10 cycles, and the right correction sign in both; the two step responses agree within 5.19% of the step. Most of the 13 ps between the lock figures is the whole loop's static lag of about 20 ps from bypass, which the settling run's behavioural oscillator does not have. The lock plot below is that whole-loop run.

The open rows and items, each with its best figure, are in `signoff/pending`. The `model` bench judges bandwidth and phase margin at every band that reaches each N inside the pump window, each at its own lock voltage with the gain from the bench's own tuning curves, and at every pump setting: 40, 36 and 48 lock points and settings at tt, ss and ff on the extracted bank. In the clean-clone run of 08082c4 the lowest bandwidth is 1.237 MHz at tt (N = 24, band 6, setting 0, 147.9 MHz/V), 1.144 MHz at ss (N = 24, band 10, setting 0, 143.4 MHz/V) and 1.316 MHz at ff (N = 25, band 3, setting 0, 153.0 MHz/V), and the highest is 2.413 MHz at tt (N = 25, band 13, setting 3, 267.6 MHz/V), 2.524 MHz at ss (N = 24, band 15, setting 3, 288.3 MHz/V) and 2.157 MHz at ff (N = 25, band 8, setting 3, 221.5 MHz/V). The bandwidth row therefore rests on the pump's settings, which are drawn 1.19:1 apart (7.72, 8.22, 8.72 and 9.22 units of 25 µA) instead of 1.5:1, so that the gain's spread over the lock points fits the 3:1 of the row, and the smallest margin is setting 0 at ss, 14.4% above the 1.0 MHz floor. In the run of d6d2bdf, before the varactor B gate's current was raised, a band that locked N = 24 at 1.480 V at tt read 1.011 MHz. The first filters tried for the wider settings are in `runs/model-attempts.txt`, and the settings' currents in `runs/pump-settings.txt`.

The three planted faults of `signoff/melclk.toml` are the oscillator core's S/D coupling capacitors drawn to swapped tank nodes, the filter's R1 drawn at half its length and lock detection that ignores phase_wide. Each circuit fault is aimed at a project row that holds its figure and limit at tt alone (`band_overlap_tt` in the `osc` bench and `phase_margin_tt` in the `model` bench), so that it reruns its bench at one corner; band_overlap and phase_margin still hold every corner. The logic fault is aimed at logic_bench. The core fault replaces the bank's MSB units drawn too large, which no simulation reaches once the bank is drawn. It leaves each varactor coupled to one side of the tank. `signoff/bank.toml` plants a layout fault, a plan row of `layout/vco_bank.tcl` that marks one MSB unit a dummy, so bit 3 keeps seven units a side, and its LVS check catches it. In the clean-clone run of 08082c4 the core fault cut band_overlap at tt to -1.574 (extracted bank), the filter fault moved 23 of the 40 phase margins at tt below 55°, down to 47.3° (model), and the logic fault gave failures = 4. The faults check caught all three in 263 s. Before the bank was drawn, the core fault run alone at tt read a fine range of 0.37 band steps and band_overlap -1.839 (`runs/osc-fault-varactor-coupling-tt.txt`, schematic; the slips screened for it are in `runs/osc-fault-attempts.txt`). In the run of 5d22fb6, with each circuit fault run at every corner, the filter fault read 37.9° at its lowest (at ff), so it fails its row at every corner (`doc/failures/fault-runs-every-corner.md`).

`make crossings` runs the `osc`, `divider` and `model` benches once at the eight ends of the specification's temperature and supply ranges at ss and ff (-40 and 125 °C, 1.71 and 1.89 V), each with the passives of its process corner, outside CI. Its summary `runs/crossings-ranges.txt` is generated from the records `runs/crossings-<block>-<end>.txt` (osc and divider extracted, model with block runs on the extracted bank), all made on one set of cells, and it flags no end whose records differ in their cells. range_low, range_high and band_overlap hold at all eight ends, and the fine range is at least 4.62 band steps (at ss, -40 °C, both supplies), above the 4.5 that the band placement keeps; before the small bits' units were trimmed it was 4.34 and 4.21 at the two cold ss ends (`doc/failures/bank-small-bit-wiring.md`). The divider bench drives the buffer at each end with the tank's swing and common mode at the top of the range, read from that end's `osc` record, and its record states the drive (from 0.700 V at 1.079 V at ss, -40 °C and 1.71 V to 2.156 V at 1.400 V at ff, 125 °C and 1.89 V). The first divider cell divides right in both moduli at least 19% above 1.05 times the oscillator's top at every end (design review TR-2): its smallest margin is at ss, -40 °C and 1.71 V, 4.165 GHz by 25 against a top of 3.332 GHz. The `model` bench holds the bandwidth row's 1.0 to 3.0 MHz at every end, 1.008 MHz at ff, -40 °C and 1.71 V to 2.940 MHz at ss, -40 °C and 1.89 V, with the phase margin at least 58.6°; before the varactor B gate's current was raised, ff at -40 °C and 1.71 V read 0.968 MHz (`doc/failures/bandwidth-cold-ff-window-top.md`). The oscillator misses its gain spread of 1.5:1 over the middle 75% of the window at the two cold ss ends (1.689:1 at 1.71 V and 1.779:1 at 1.89 V), and band 0 starts in 334.2 ns at ss, -40 °C and 1.71 V against its 0.3 µs budget; a larger tail current starts it sooner but spreads the gain at tt past 1.5:1 (`runs/osc-tail-attempts.txt`, on the cells before the varactor change). These misses are listed as `corner_crossings`. `make crossings-passives` runs every block bench at the two crossings whose passives sit at the other end from the process corner (ss at 125 °C and 1.71 V with res and cap low, ff at -40 °C and 1.89 V with res and cap high). Its last round, with ss at -40 °C, 1.89 V and ff at 125 °C, 1.71 V beside them (`runs/crossings-summary.txt`, on the cells before this release's divider cell), passed bias, buffer, divider, pump, lock window, filter and detector at all four and missed the oscillator's fine range (4.27 band steps) and gain spread (4.00:1) at ff with res and cap high, and the `model` bench read up to 3.555 MHz there. `make drift` (design review case DR-6) locks N = 24 in band 2 at ff, 1.71 V and -40 °C, and lock holds while the die warms to 125 °C, with vctrl inside 0.892 to 0.989 V (`runs/model-drift.txt`, on the cells of the release before the corners release; not run again since).

`.ci/run` in a clean clone of commit 08082c4 with an empty HOME and a read-only copy of the shared folder beside it, on the machine as it is (eight cores, not pinned), took 21.6 minutes of wall time and 77.0 CPU minutes (user 4531.8 s, system 89.6 s), and ended with exit status 0 (`runs/ci-08082c4.txt`). `signoff run signoff/bank.toml` ended SIGNOFF PASS, and `signoff run signoff/melclk.toml` ended SIGNOFF OPEN: the spec check passed 21 of 24 items in 980 s, with the three flow rows open on the pending list, and the faults check caught all three faults in 263 s. `make osc-schematic` ran on three of the other cores for about 8 of its minutes. That is within the 30 minutes of wall time on eight cores and the 180 CPU minutes of the whole run (140 for `signoff/melclk.toml` with its faults), so a 2-core machine needs about 40 minutes of its 120. The run of d6d2bdf, before the varactor B gate's current was raised, took 94.9 CPU minutes and 25.7 minutes (`runs/ci-d6d2bdf.txt`), the previous release 86.3 CPU minutes and 25.1 minutes in the run of bc6efe8 (`runs/ci-bc6efe8.txt`, with `make crossings` on four other cores), and the benches before the bank's extraction 126.5 CPU minutes pinned to two cores on the slower machine of b0b6892 (`runs/ci-b0b6892.txt`). Most benches read 10 to 24% less CPU time in the run of 08082c4 than in that of d6d2bdf (the filter fault's `model` run 6% more), with the same number of retrims in the loop bench; the cause of this spread between two runs on the same machine was not looked into. The CPU minutes of each bench, as the benches printed them (`build/signoff/melclk/spec/BENCH/CORNER/command.log` and `build/signoff/melclk/faults/FAULT/run/spec/...`), are:

| Bench | tt | ss | ff | Sum | Run of d6d2bdf |
| --- | --- | --- | --- | --- | --- |
| `osc` | 2.51 | 2.41 | 2.70 | 7.6 | 9.0 |
| `pfdcp`, 10 samples a corner | 4.08 | 3.95 | 4.39 | 12.4 | 15.6 |
| `ripple` | 1.63 | 1.55 | 1.69 | 4.9 | 5.9 |
| `model` | 3.57 | 3.22 | 3.69 | 10.5 | 11.7 |
| `loop`, two-run form | 10.91 | 10.63 | 10.75 | 32.3 | 42.4 |
| `logic`, once | 0.78 (48 s of wall time) | | | 0.8 | 1.1 |
| fault `osc_varactor_coupling_swapped` (`osc`), at tt | 2.41 | | | 2.4 | 2.8 |
| fault `model_filter_r1_half` (`model`), at tt | 3.40 | | | 3.4 | 3.2 |
| fault `logic_lock_ignores_phase` (`logic`), once | 0.82 (49 s of wall time) | | | 0.8 | 1.1 |
| `signoff/bank.toml`: DRC, LVS, extraction, the `bank` bench at tt, ss and ff and its layout fault | about 13 s of wall time | | | 0.2 | 0.2 |

The benches printed 75.1 CPU minutes in all. The rest of the 77.0, about 1.9 minutes, went to the package installs, the build (netlists, Verilog-A models, the Verilator library and the bank's layout and extraction), the bank's sign-off and the unit tests (503 passed in 24 s). The `loop` bench takes 42% of the total: its settling run at the 10 ps step costs about 5 to 6 CPU minutes a corner, and its ten-cycle hold retrims twice at tt and ss and once at ff.

![Phase error of the whole transistor loop at tt and the behavioural model around the 0.5 ns step](doc/plots/lock.png)

![Tuning curves of the 16 bands at tt](doc/plots/tuning.png)

The tuning curves are drawn by `make plots` from `runs/osc-tt.txt` (bank extracted, trimmed units, this release). The lock plot is the whole-loop run of `runs/loop-forms-tt.txt` on the cells of d84fd1d (schematic) and the phase noise plot comes from the `model` bench of an earlier release's cells; neither was drawn again for the drawn bank.

![Phase noise by source at tt, an estimate from simulated sensitivities and device noise](doc/plots/phase_noise.png)

The plots are generated by `benches/plots.py` (`make plots`): the lock plot from the whole transistor loop of the `make loop-forms` run at tt on the cells of d84fd1d, before the first divider cell was widened (`runs/loop-forms-tt.txt`, schematic, against the model), the phase noise from the `model` run folder at tt of the clean-clone run of d84fd1d (an estimate; the jitter at tt is 0.3866 ps in both runs), and the tuning curves from `runs/osc-tt.txt` (bank extracted). The lock and phase noise plots come from cells before the bank was drawn and were not redrawn. `make plots` also draws the bank layout plot from `build/layout/vco_bank.gds` with `layout/plot.py` in the klayout module of `$PYTHON_EXE`.

## Using it

Two commands do all the set-up on a fresh machine:

```
make        # netlist every leaf cell, compile the models, run the typical lock transient (two-run form)
make test   # unit tests, then signoff run on every configuration in signoff/
```

`make` ends with the `loop` bench at tt through `signoff sim`, which prints the lock figures of the two-run form. The whole transistor loop at tt is `make loop-forms`. `make test` runs the unit tests under `tests/`, then `signoff run signoff/bank.toml` and `signoff run signoff/melclk.toml`, and fails if either fails. `make` and `make test` also draw the bank in Magic and extract it (`make layout`). `.ci/run` installs the packages that these need and calls `make test`.

The row benches of `signoff/melclk.toml` run at tt, ss and ff (`signoff sim signoff/melclk.toml BENCH --corner X` runs one):

| Bench | What it runs | Rows |
| --- | --- | --- |
| `osc` | oscillator over 16 bands and the pump window on transistors at 50 or more points a cycle, started through en; each run keeps its own record, and the smallest swing is printed with its band and level | range_low, range_high, band_overlap, common_mode; also fine range, reach, end bands, gain, start-up of the lowest and highest band, swing, power |
| `pfdcp` | detector, pump and filter on transistors around a Verilog-A oscillator with the gain and control input measured in each sample, 10 mismatch samples, each read over the last 8 of 20 reference edges after a settled check; a sample still drifting goes on in the same run to 40 edges | ref_spur, static_phase_error |
| `ripple` | open-loop oscillator and buffer on transistors with the clkbuf_16 and the first divider cell as loads, 20 mV peak-to-peak of 10 MHz on vdd, vctrl held through the filter, settled at the coarse step and one ripple period recorded at 200 points a cycle | ripple_jitter |
| `model` | block runs at the corner, then the behavioural loop with melclk_ctrl in Verilator, bandwidth and phase margin at every band that reaches each N and every pump setting, eight cold starts at spread oscillator phases at ss (N = 25) and ff (N = 24), and the jitter estimate term by term | lock_time, bandwidth, phase_margin, jitter |
| `loop` | the two-run form at every corner: the settling run with behavioural oscillator and dividers, and ten reference cycles of the whole transistor loop from a 300 ps divider offset, which the model is compared with cycle by cycle | lock_tt, lock, model_agreement, power, divider_count, correction_sign |
| `logic` | control logic around a SystemVerilog model of the analog part with the band maps of every corner, and the Icarus reset test | logic_bench, logic_reset |

The block benches run one at a time at tt and record their output under `runs/`:

| Target | Bench | Prints |
| --- | --- | --- |
| `make osc` | the `osc` bench outside signoff | as above |
| `make bias` | bias cell | tail and pump reference currents, Icp·R1, start-up |
| `make lockwin` | lock window | flag for 1.5 ns and 200 ps pulses |
| `make pfdcp` | detector, pump, lock window and filter | pump currents and match over the window, servo start and its shift after one dn pulse, leakage, reset delay, skew, transfer, park settling, filter impedance |
| `make pfdcp-corners` | the same at ss and ff | as above |
| `make divider` | buffer and divider chain | ratios, duty, power, the first cell's highest pass and first failure in each modulus |
| `make buffer` | buffer at 3.125 GHz | duty at 0.5, 1.4 and 2.4 V of input, both edges' delay and supply sensitivity, power |
| `make ripple` | the `ripple` bench at tt | dj_pp_ps, the tank's own share, the TIE's 10 MHz tone and its bend, the ripple on vctrl, CPU by stage |
| `make logic` | the `logic` bench | failures, reset_unknowns |
| `make bandmaps` | rewrites the logic bench's band maps (`tests/cases/bandmap-*.txt`) from `runs/osc-*.txt` | |
| `make loop-forms` | the whole transistor loop and the two-run form at tt | both forms' figures and their agreement |
| `make crossings` | the `osc`, `divider` and `model` benches once at the eight range ends, four at a time | `runs/crossings-*.txt` and `runs/crossings-ranges.txt` |
| `make bank` | the `bank` bench at tt on the extracted bank | `runs/bank-tt.txt` |
| `make osc-schematic` | the `osc` bench at tt, ss and ff with the bank's schematic in place of its extraction | `runs/osc-schematic-*.txt` |
| `make layout` | draws the bank and extracts it | `build/layout/vco_bank.gds`, `build/extracted/vco_bank.spice` |
| `make crossings-passives` | every block bench once at the two crossings with the passives at the other end | `runs/crossings-*-ss_rc_low.txt`, `runs/crossings-*-ff_rc_high.txt` |
| `make drift` | the model warmed from -40 to 125 °C at 1.71 V with the ff map, N = 24 (design review DR-6) | lock through the ramp |

Set `MELCLK_CORNER=ss` or `ff` to run a block bench at another corner.

## Ports of melclk_analog

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.8 V and ground |
| ref_in | in | 125 MHz reference, through a kit clock buffer |
| clk_out | out | 3.0 or 3.125 GHz CMOS clock |
| clk_ctrl | out | reference divided by two, the clock of the control logic |
| fb_div2 | out | feedback clock divided by two, for the band search |
| phase_wide | out | set by an up or dn pulse longer than the lock window, held until win_clr |
| b0 to b3 | in | band code, 0 the lowest band |
| p0 to p3 | in | divider program, N = 16 + p (1000 for 24, 1001 for 25) |
| hold | in | turns the pump off |
| park | in | clamps the filter to mid-rail |
| sel0, sel1 | in | pump current, (7.72 + 0.5·sel0 + sel1) × 25 µA nominal |
| en | in | enables the bias and so the oscillator |
| win_clr | in | clears phase_wide |

The band search holds the pump off and parks the filter at mid-rail together. They are separate pins so that the loop bench can hold the pump off at a preset vctrl.

## Control logic

`rtl/melclk_ctrl.sv` runs on clk_ctrl (62.5 MHz) and connects by name to the pins of melclk_analog. After reset en is low and the loop is held and parked. Write CTRL with enable set to start: the sequencer waits 1 µs for the bias and oscillator, runs the band search with vctrl parked at mid-rail, then acquires and confirms lock. The search counts both edges of fb_div2 over 256 reference cycles for each of four binary decisions and one comparison with the neighbouring band. Lock needs the running count error within ±1 and no phase_wide for 256 reference cycles. A watchdog on fb_div2 drops lock, sets loss_of_lock and parks the loop after 32 fb_div2 cycles without clk_ctrl, about 0.55 µs after the reference stops at lock, and the search runs again when the reference returns. Until the watchdog acts, the detector holds dn, so vctrl falls below the pump window within about 20 ns and clk_out slows by about 5%. In the logic bench's behavioural loop at tt (`make logic`, `runs/logic.txt`, model) vctrl falls from 1.038 V to 0.174 V and clk_out from 3.0 to 2.855 GHz, and once the loop is parked vctrl is back within 50 mV of mid-rail in about 6 ns. From then on clk_out runs at the band's mid-rail frequency until the reference returns.

| Address | Register | Fields (reset) |
| --- | --- | --- |
| 0x0 | CTRL | bit 0 enable (0), bit 1 band_override (0), bit 2 auto_recal (1), bit 3 restart (self-clearing) |
| 0x1 | DIV | N, 5 bits (24); only 24 and 25 are accepted, any other write answers pslverr and changes nothing; a write restarts calibration |
| 0x2 | BAND | override band (write), active band (read) |
| 0x3 | PUMP | icp_sel, 2 bits (2, 218 µA nominal) |
| 0x4 | STATUS | bit 0 lock, bit 1 loss_of_lock (sticky, write 1 to clear), bit 2 cal_done, bit 3 cal_fail, bit 4 ref_lost |

The register port is APB3 on pclk with an 8-bit data bus and the register index in paddr[2:0], so a status read completes without a reference. Written fields cross into clk_ctrl by a request and acknowledge handshake: pclk sends a snapshot of every field and holds it until clk_ctrl acknowledges, and a write that arrives meanwhile goes with the next transfer, so writes close together neither cancel nor mix. Every DIV write and every change of N starts calibration, also with auto_recal cleared, and a restart that arrives during a search starts it again. ref_lost is set when clk_ctrl has not moved for 32 pclk cycles, also before the first enable, and clears when clk_ctrl runs again. pclk must run between 20 and 400 MHz. Reset (rst_n) is asynchronous and active low, with a synchronised release in each clock domain.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines, and ngspice, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys and Magic, with the klayout module of `$PYTHON_EXE` for the layout plot. Its configurations are `signoff/melclk.toml`, which includes the locked limits in `signoff/melclk.limits.toml`, and `signoff/bank.toml` for the drawn band bank, which includes `signoff/bank.limits.toml`. Of its verdicts only the last line SIGNOFF PASS is signed off. While rows are open the run ends SIGNOFF OPEN, and `signoff/pending` says why each is open.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| `xschem/` | leaf cells |
| `spice/` | the levels above: `vco`, `divider`, `melclk_analog` |
| `models/` | the coil |
| `layout/` | the band bank's Magic script and the layout plot script |
| `rtl/` | the control logic, one module a file |
| `tb/` | the logic testbenches and the band-map generator |
| `model/` | the behavioural loop (Verilog-A oscillator and filter, XSPICE detector and pump, the logic through d_cosim), its linear model and the jitter estimate |
| `benches/` | benches and their measurements |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | design review and the notes on design failures |
| `runs/` | recorded bench output |
