* melclk analog top level

.subckt melclk_analog vdd vss ref_in clk_out clk_ctrl fb_div2 phase_wide b0 b1 b2 b3 p0 p1 p2 p3
+ hold park sel0 sel1 en win_clr

* reference input
xrefbuf ref_in refb vdd vss refbuf
xrefdiv refb clk_ctrl vdd vss div2_tspc

* bias
xbias en itail icp vdd vss bias

* oscillator, buffer and divider
xvco gp gn vctrl b0 b1 b2 b3 itail vdd vss vco
xbuf gp gn clk_out clkd vdd vss cml2cmos
xdiv clkd p0 p1 p2 p3 fb fb_div2 vdd vss divider

* detector, pump and filter
xpfd refb fb up upb dn dnb vdd vss pfd
xwin up dn win_clr phase_wide vdd vss lock_win
xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp
xlpf vcp vctrl park vdd vss lpf

* wire load estimates between blocks
cw_gp gp vss 8f
cw_gn gn vss 8f
cw_clkd clkd vss 10f
cw_refb refb vss 15f
cw_fb fb vss 15f
cw_up up vss 5f
cw_dn dn vss 5f
cw_upb upb vss 5f
cw_dnb dnb vss 5f
cw_vcp vcp vss 10f
cw_vctrl vctrl vss 20f
cw_itail itail vss 20f
cw_icp icp vss 20f
.ends melclk_analog
