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

This release runs every row of the specification at tt, ss and ff. "Extracted" in a row means that the band bank is simulated from its Magic extraction and every other cell from its xschem schematic, with junction areas and estimated wire loads. The bank is the only drawn block so far. "Model" means the behavioural loop in ngspice, fitted to block runs at that corner. The figures come from `signoff run signoff/melclk.toml` as `.ci/run` ran it in a clean clone of commit 7044464 (`runs/ci-7044464.txt`), which ended SIGNOFF PASS for both configurations, and each is the worst value at its corner. The clean-clone run of 414a6ff (`runs/ci-414a6ff.txt`) gave the same values, with detector_edge_match judged at tt only. The commits after 7044464 change records, documents and the datasheet generator, which gained the source text of detector_edge_match, and one tidies the bench helper that builds the detector's inputs. After that one, the `pfdcp` row bench at tt (nominal devices) and the `loop` bench at tt gave the same figures and the unit tests pass, and CI was not run again.

| Row | Limit | tt | ss | ff | Source | Bench |
| --- | --- | --- | --- | --- | --- | --- |
| range_low, lowest frequency | at most 3.0 GHz | 2.6721, met | 2.4979, met | 2.8739, met | extracted | `osc` |
| range_high, highest frequency | at least 3.125 GHz | 3.4825, met | 3.2818, met | 3.7130, met | extracted | `osc` |
| band_overlap | at least 0.25 of a band's range | 0.797, met | 0.782, met | 0.812, met | extracted | `osc` |
| common_mode (project row), cm to differential ratio | at most 0.15 | 0.0760, met | 0.0753, met | 0.0822, met | extracted | `osc` |
| lock_time, cold start with band search | at most 20 µs | 14.53, met | 14.53, met | 14.79, met | model with block runs on the extracted bank; eight oscillator phases at ss (N = 25) and ff (N = 24) | `model` |
| bandwidth, every band that reaches each N, every pump setting | 1.0 to 3.0 MHz | 1.237 to 2.413, met | 1.144 to 2.524, met | 1.316 to 2.157, met | model with block runs on the extracted bank | `model` |
| phase_margin, the same points | at least 55° | 64.6, met | 60.4, met | 63.7, met | model with block runs on the extracted bank | `model` |
| jitter, 10 kHz to 40 MHz | at most 1.5 ps rms (stretch 1.2) | 0.36, met | 0.51, met | 0.30, met | estimate from simulated sensitivities and device noise, extracted bank | `model` |
| ref_spur, 10 mismatch samples | at most -40 dBc | -81.46, met | -83.54, met | -78.49, met | extracted, with a Verilog-A oscillator of the measured gain behind the measured control input, refb and fb driven and loaded as in melclk_analog | `pfdcp` |
| static_phase_error, 10 mismatch samples | at most 30 ps | 13.27, met | 11.61, met | 10.56, met | extracted, with a Verilog-A oscillator of the measured gain behind the measured control input, refb and fb driven and loaded as in melclk_analog | `pfdcp` |
| detector_edge_match (project row), refb and fb rise-time difference, 10 mismatch samples | at most 15 ps | 1.41, met | 2.16, met | 1.39, met | the same runs | `pfdcp` |
| ripple_jitter, 20 mV of 10 MHz on vdd | at most 5 ps peak-to-peak | 3.56, met | 3.19, met | 3.66, met | extracted, open loop, after the TIE's bend has settled | `ripple` |
| power in lock, N = 25 | at most 30 mW | 17.30, met | | | extracted, ten-cycle run of the two-run form | `loop` |
| lock_tt, phase error over the last 20 cycles after a 0.5 ns step | at most 50 ps | 6.64, met | | | settling run of the two-run form (behavioural oscillator and dividers fitted on the extracted bank, the last divider cell's output stage, the reference path and the rest schematic) | `loop` |
| lock, the same at every corner | at most 50 ps | 6.64, met | 22.67, met | 3.22, met | settling run of the two-run form | `loop` |
| model_agreement, response to a 300 ps divider offset | at most 20% | 6.04, met | 7.24, met | 6.02, met | model against the ten-cycle run (extracted), both without device bypass | `loop` |
| divider_count (project row), cycles not counting N | 0 | 0, met | 0, met | 0, met | extracted, ten-cycle run | `loop` |
| correction_sign (project row) | 1 | 1, met | 1, met | 1, met | extracted, ten-cycle run | `loop` |
| logic_bench, failed checks | 0 | 0, met | | | RTL in Verilator around the logic bench's model | `logic` |
| logic_reset, unknown outputs after reset | 0 | 0, met | | | RTL in Icarus | `logic` |
| logic_setup_slack, logic_hold_slack, logic_route | no negative slack at slow and fast, no violation | +0.083 ns, +0.093 ns, 0, met | | | routed logic, OpenROAD flow, worst over every clock at the slow and fast corners | `flow` |

The control logic goes through the kit's stock OpenROAD flow on sky130hd (`flow/run.sh`, `make flow`). The kit has no cell library at the slow corner of 1.71 V and 125 °C, so the flow times its slow corner with the kit's ss_100C_1v60 library (lower supply, milder heat) and its fast corner with ff_n40C_1v95, each with a 5% derate, and every clock is declared at its fastest, pclk at 300 MHz.

The datasheet (`doc/datasheet.md`) gives every row at each corner with its margin, the band map, the range ends, the loop's closed-loop response, the area and the power, and the ports, registers and bring-up in full. It is generated by `make datasheet` from a sign-off run and names that run at its top. The copy in this commit was generated from the clean-clone run of 7044464. The `loop` bench's lock figures move by about 5 ps between machines, and the datasheet gives both readings.

## Using it

Two commands do all the set-up on a fresh machine:

```
make        # netlist every leaf cell, compile the models, draw and extract the bank, route the control logic, run the typical lock transient
make test   # unit tests, then signoff run on every configuration in signoff/
```

`make` ends with the `loop` bench at tt through `signoff sim`, which prints the lock figures of the two-run form. `make test` runs the unit tests (`python3 -m pytest tests -q`), then `signoff run signoff/bank.toml` and `signoff run signoff/melclk.toml`, and fails if either fails. `.ci/run` installs the packages that these need and calls `make test`. One bench runs alone with `signoff sim signoff/melclk.toml BENCH --corner X`. The longer sweeps are make targets outside CI that record their output under `runs/`, among them `make crossings` (the range ends), `make loop-forms` (the whole transistor loop at tt), `make osc-schematic` (the band map with the bank's schematic) and `make plots`.

melclk_ctrl connects by name to the pins of melclk_analog. Its register port is APB3 on pclk, which must run between 20 and 300 MHz, so a status read completes without a reference. The control logic closes timing with pclk at 300 MHz at the slow corner. Write CTRL with enable set to start, and DIV with 24 or 25 only (any other value answers pslverr and changes nothing). Written fields cross into clk_ctrl by a request and acknowledge handshake, so writes close together neither cancel nor mix. STATUS bit 5, write_pending, reads 1 from a write until clk_ctrl has loaded it, at most 8 clk_ctrl and 7 pclk cycles after the last write (478 ns at 20 MHz pclk). You must keep pclk running until write_pending reads 0, because a write still pending when pclk stops reaches the loop only when pclk runs again. Every DIV write and every change of N starts calibration, also with auto_recal cleared. If the reference stops at lock, vctrl falls below the pump window within about 20 ns and clk_out slows by about 5% until a watchdog on fb_div2 drops lock, sets loss_of_lock and parks the loop, about 0.55 µs after the reference stops. clk_out then runs at the band's mid-rail frequency, and the search runs again when the reference returns (logic bench, `runs/logic.txt`, model). The ports, the registers and the bring-up are in the datasheet.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines, and ngspice, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, Magic and the OpenROAD flow in `$FLOW_HOME`, with the klayout module of `$PYTHON_EXE` for the layout plot. Its configurations are `signoff/melclk.toml`, which includes the locked limits in `signoff/melclk.limits.toml`, and `signoff/bank.toml` for the drawn band bank, which includes `signoff/bank.limits.toml`. Of its verdicts only the last line, SIGNOFF PASS, is signed off. `signoff/pending` lists what is not met, and `signoff run` prints each open row with its reason. While a row is open the run ends SIGNOFF OPEN. `make test` prints the list after both runs. Its rows below are the project's own block budgets and bench findings, which no configuration judges, so both configurations end SIGNOFF PASS while they stay open.

These items stay on the pending list, each with its best figure there:

- `corner_crossings`: at the two cold ss range ends the oscillator misses its gain spread budget of 1.5:1 (1.689:1 and 1.779:1), and band 0 starts in 334.2 ns at ss, -40 °C and 1.71 V against 0.3 µs (`make crossings`, `runs/crossings-osc-ss_cold_lv.txt` and `runs/crossings-osc-ss_cold_hv.txt`, recorded in 08082c4, extracted).
- `gain_flatness`: the gain spread holds 1.5:1 at tt, ss and ff (1.34, 1.35 and 1.32:1 in the run of 08082c4, extracted), and the bandwidth row rests on the pump settings' 1.19:1 spread rather than on a flatter varactor curve.
- `ripple_window_phase`: the `ripple` bench now waits until the TIE's slow bend has settled, but its dj_pp over one ripple period still depends on where the window falls on the ripple, by about ±0.4 ps (2.93 to 3.62 ps at tt over the phases tried, `runs/ripple-settled-attempts.txt`, extracted bank, schematic cells). The limit of 5 ps holds at every phase.
- `static_error_vctrl`: the `pfdcp` bench locks at mid-rail, where static_phase_error holds. With nominal devices the static phase error grows as the lock voltage falls below about 0.8 V, to +32.7 ps at 0.45 V at tt and +44.9 ps at ss, against -3 to -11 ps from 0.9 V up (`runs/pfdcp-static-vctrl.txt`, extracted bank, schematic cells). The pump's switching at low vcp is the likely cause, and it was not diagnosed.

## Run time

CI aims at 30 minutes of wall time on 8 cores and must stay under 180 CPU minutes in all, 140 of them for `signoff/melclk.toml` with its faults. CI may run on 2 cores, where 120 minutes is the limit. The clean-clone run of 7044464 on eight cores, not pinned, took 24.3 minutes and 94.0 CPU minutes (user 5533.4 s, system 108.6 s) and ended with exit status 0 (`runs/ci-7044464.txt`). CPU time grows when the run is pinned to fewer cores: the last pinned run, of d84fd1d on two cores, read 123.3 CPU minutes and 71.3 minutes of wall time (`runs/ci-d84fd1d.txt`), so this release was not measured on two cores. The CPU minutes of each bench, as the benches printed them, are:

| Bench | tt | ss | ff | Sum | Run of bb37652 |
| --- | --- | --- | --- | --- | --- |
| `osc` | 2.32 | 2.27 | 2.58 | 7.2 | 8.2 |
| `pfdcp`, 10 samples a corner | 4.81 | 4.87 | 4.98 | 14.6 | 13.4 |
| `ripple` | 2.14 | 2.03 | 2.30 | 6.5 | 6.2 |
| `model` | 3.47 | 3.19 | 3.68 | 10.3 | 11.3 |
| `loop`, two-run form | 12.45 | 13.55 | 13.82 | 39.8 | 34.0 |
| `logic`, once | 0.90 (56 s of wall time) | | | 0.9 | 0.8 |
| `flow`, once (OpenROAD flow on two threads and timing at both corners) | 5.97 (226 s of wall time) | | | 6.0 | 6.2 |
| fault `osc_varactor_coupling_swapped` (`osc`), at tt | 2.30 | | | 2.3 | 2.3 |
| fault `model_filter_r1_half` (`model`), at tt | 3.71 | | | 3.7 | 3.2 |
| fault `logic_lock_ignores_phase` (`logic`), once | 0.83 (50 s of wall time) | | | 0.8 | 0.8 |
| `signoff/bank.toml`: DRC, LVS, extraction, the `bank` bench at tt, ss and ff and its layout fault | about 10 s of wall time | | | 0.2 | 0.2 |

The benches printed 92.2 CPU minutes in all, of which the three fault runs of `signoff/melclk.toml` took 6.8 and the bank's layout fault a few seconds. The rest, about 1.8 minutes, went to the package installs, the build, the bank's sign-off and the unit tests. The `loop` bench grew by 1.6 to 2.3 minutes a corner. Its settling run now also holds the reference buffer, the reference divider and the feedback divider's output stage on transistors, which is the likely cause; the stages were not timed against the older run.

## Documents

- `doc/datasheet.md`, generated by `doc/datasheet.py`: the user guide with every figure and the run that made it.
- `doc/design_review.rst`: the reviews of the plan and of each release, with each failing case, its fix and the run that covers it.
- `doc/failures/`: a note for each design failure, with its cause, the repair and the records under `runs/`.
- `runs/`: the recorded output of every bench run outside CI and of each clean-clone CI run.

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
| `doc/` | the datasheet and its generator, the design review, the notes on design failures and the plots |
| `runs/` | recorded bench output |
