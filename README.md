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

This release closes the loop on first-cut transistors at the typical corner (tt, 1.8 V, 27 °C). Every figure below names the run that made it. "Schematic" means the transistor netlists of the xschem cells with estimated wire loads; nothing is drawn or extracted yet.

| Figure | Value | Limit | Source | Run |
| --- | --- | --- | --- | --- |
| Phase error over the last 20 reference cycles after a 0.5 ns step (lock_tt) | RESIDUAL ps | at most 50 ps | schematic, whole loop | `loop` bench at tt |
| Supply power in lock, N = 25 | POWER mW | at most 30 mW | schematic, whole loop | `loop` bench at tt |
| Step response, model against transistors | AGREEMENT % | at most 20% | schematic and model | `loop` bench at tt |
| CPU time of the loop bench | CPU min | 20 min target | | `loop` bench at tt |
| Band map, lowest and highest frequency | 2.790 to 3.364 GHz | covers 3.0 to 3.125 GHz | schematic, bank not extracted | `make osc` at tt |
| Worst overlap of adjacent bands | 0.74 of a band's range | at least 0.25 | schematic, bank not extracted | `make osc` at tt |
| Fine range | 4.21 band steps | at least 4.5 (design review DR-3) | schematic | `make osc` at tt |
| Oscillator gain at mid-rail | 137 MHz/V | about 110 MHz/V | schematic | `make osc` at tt |
| Icp·R1 | 0.2825 V | tracks the supply only | schematic | `make bias` at tt |
| Lock window, 1.5 ns and 200 ps pulses | flagged, ignored | flag over 1 ns | schematic | `make lockwin` at tt |
| Divider ratios | 24.00 and 25.00 | 24 and 25 | schematic | `make divider` at tt |

Every other row of the specification is open and is listed, with its reason, in `signoff/pending`.

## Using it

Two commands do all the set-up on a fresh machine:

```
make        # netlist every leaf cell, compile the models, run the typical lock transient
make test   # unit tests, then signoff run on every configuration in signoff/
```

`make` ends with the `loop` bench at tt through `signoff sim`, which prints the lock figures. `make test` runs the unit tests under `tests/` and `signoff run signoff/melclk.toml`. `.ci/run` installs the packages that these need and calls `make test`.

The short benches of the blocks run one at a time at tt and record their output under `runs/`:

| Target | Bench | Prints |
| --- | --- | --- |
| `make osc` | oscillator over 16 bands and the pump window, started through en | band map, overlap, reach either side of mid-rail, end bands at mid-rail, gain, swing, start-up, power, common-mode ratio |
| `make bias` | bias cell | tail and pump reference currents, Icp·R1, start-up |
| `make lockwin` | lock window | flag for 1.5 ns and 200 ps pulses |
| `make pfdcp` | detector, pump, lock window and filter | pump currents and match, leakage, reset delay, skew, transfer, park settling, filter impedance |
| `make divider` | buffer and divider chain | ratios, duty, power, highest input frequency of the first cell |
| `make buffer` | buffer | duty, delay and its supply sensitivity |

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines. Its configuration is `signoff/melclk.toml`, which includes the locked limits in `signoff/melclk.limits.toml`. Of its verdicts only the last line SIGNOFF PASS is signed off. While rows are open the run ends SIGNOFF OPEN, and `signoff/pending` says why each is open.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| `xschem/` | leaf cells |
| `spice/` | the levels above: `vco`, `divider`, `melclk_analog` |
| `models/` | the coil |
| `model/` | the behavioural loop (Verilog-A oscillator and filter, XSPICE detector and pump) and its linear model |
| `benches/` | benches and their measurements |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests |
| `doc/` | design review and the notes on design failures |
| `runs/` | recorded bench output |
