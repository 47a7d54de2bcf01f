* melclk band bank: estimated wiring
* Added before the .ends of the bank's schematic netlist for the benches of signoff/melclk.toml,
* which simulate the bank's schematic until its extraction is adopted in the loop.
* It lies here, not under spice/: every bench includes spice/ at its top level, where these
* elements would stand outside the bank with their nodes floating.
Cxp0 xp0 vss 1f
Cxn0 xn0 vss 1f
Cxp1 xp1 vss 2f
Cxn1 xn1 vss 2f
Cxp2 xp2 vss 4f
Cxn2 xn2 vss 4f
Cxp3 xp3 vss 8f
Cxn3 xn3 vss 8f
C99 gp vss 15f
C98 gn vss 15f
