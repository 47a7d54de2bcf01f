# nfet_01v8 bin that stops ngspice at -40 °C

## Failure

The buffer bench at ff stopped in the operating point with `Fatal: u0 at current temperature = -0.0013 is not positive` from `nshort_model.16`, first on a clkd inverter and then on the input pair, both W = 6 µm with nf = 2. The old buffer's clkd driver (W = 6 µm, nf = 2) lies in the same bin.

## Cause

For L = 0.15 µm the kit selects the nfet_01v8 bin by total width, and the bin for 5 to 7 µm has a mobility that goes negative at -40 °C. Splitting the device into fingers does not move it to another bin.

## Fix

Every nfet_01v8 of L = 0.15 µm in `cml2cmos` now has a total width outside 5 to 7 µm (the pairs and the clkd driver are 8 µm). The buffer bench at ff (`runs/buffer-ff.txt`) shows the cell running at -40 °C.
