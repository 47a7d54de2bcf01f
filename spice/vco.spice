* melclk oscillator: core, band bank and coil
.subckt vco gp gn vctrl b0 b1 b2 b3 itail vdd vss
Xcore gp gn ct vctrl itail vdd vss vco_core
Xbank gp gn b0 b1 b2 b3 vdd vss vco_bank
Xcoil gp gn ct coil
.ends vco
