* Behavioural tri-state PFD and charge pump

* ref and fb are rail-to-rail edges, hold above vdd/2 turns the pump off.
* Every XSPICE delay is set, because the defaults are 1 ns.
.subckt pfd_pump ref fb vcp hold vdd_level=1.8 icp_up=200u icp_dn=200u treset=150p tgate=1p tramp=10p
xcore ref fb vcp hold up dn upa dna pfd_core vdd_level={vdd_level} icp_up={icp_up} icp_dn={icp_dn}
+ treset={treset} tgate={tgate} tramp={tramp}
.ends

* Detector and pump with the lock window beside them
* phase_wide is set by an up or dn pulse longer than window and cleared by clr (both digital).
.subckt pfd_pump_window ref fb vcp hold clr phase_wide vdd_level=1.8 icp_up=200u icp_dn=200u treset=150p
+ tgate=1p tramp=10p window=0.55n
xcore ref fb vcp hold up dn upa dna pfd_core vdd_level={vdd_level} icp_up={icp_up} icp_dn={icp_dn}
+ treset={treset} tgate={tgate} tramp={tramp}

* Time each pulse on a ramp of 1 V/ns that falls back within 0.1 ns when the pulse ends
* The ramp stands in for a timer, which a behavioural model cannot hold in continuous time.
bupramp 0 upramp i=(v(upa) > 0.5 ? 1m : -10m*v(upramp))
cupramp upramp 0 1p
bdnramp 0 dnramp i=(v(dna) > 0.5 ? 1m : -10m*v(dnramp))
cdnramp dnramp 0 1p
awide [upramp dnramp] [wideup widedn] widesense
.model widesense adc_bridge (in_low={window*1e9} in_high={window*1e9} rise_delay=1e-12 fall_delay=1e-12)
aeither [wideup widedn] wide either
.model either d_or (rise_delay={tgate} fall_delay={tgate})

* Hold the flag until clr
aflagzero flagzero flagdrive
.model flagdrive d_pulldown (load=0)
aflag flagzero flagzero wide clr phase_wide phase_wideb flag
.model flag d_dff (clk_delay={tgate} set_delay={tgate} reset_delay={tgate} rise_delay={tgate}
+ fall_delay={tgate} ic=0)
.ends

* Shared detector and pump
.subckt pfd_core ref fb vcp hold up dn upa dna vdd_level=1.8 icp_up=200u icp_dn=200u treset=150p tgate=1p
+ tramp=10p
.param vth={vdd_level/2}

* Convert the input edges
aref [ref fb] [dref dfb] sense
.model sense adc_bridge (in_low={vth} in_high={vth} rise_delay=1e-12 fall_delay=1e-12)

* Clock a one into each flop
apull one pullup
.model pullup d_pullup (load=0)
aup one dref null clear up upb flop
adn one dfb null clear dn dnb flop
.model flop d_dff (clk_delay={tgate} set_delay={tgate} reset_delay={tgate} rise_delay={tgate}
+ fall_delay={tgate} ic=0)

* Clear both flops a reset delay after both are set
aclear [up dn] clear both
.model both d_and (rise_delay={treset} fall_delay={tgate})

* Drive the pump switches
aswitch [up dn] [upa dna] switch
.model switch dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise={tramp} t_fall={tramp})

* Source up current and sink down current while not held
* Each current fades out over the last 0.1 V before its rail, as a pump out of headroom would.
bpump 0 vcp i=(v(hold) > {vth} ? 0 : {icp_up}*v(upa)*min(1, max(0, ({vdd_level} - v(vcp))/0.1))
+ - {icp_dn}*v(dna)*min(1, max(0, v(vcp)/0.1)))
.ends
