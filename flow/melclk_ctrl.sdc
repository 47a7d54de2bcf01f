# melclk_ctrl constraints

# Clocks at their fastest
# fb_div2 is the oscillator's top (3.76 GHz at ff, -40 C, 1.89 V) over 48. The edge counter's
# falling-edge registers are timed on the falling edge of the same clock.
set ctrl_period 16.0
set apb_period 3.333
set fb_period 12.76
create_clock -name clk_ctrl -period $ctrl_period [get_ports clk_ctrl]
create_clock -name pclk -period $apb_period [get_ports pclk]
create_clock -name fb_div2 -period $fb_period -waveform [list 0 [expr {$fb_period / 2}]] [get_ports fb_div2]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Each pair of clocks is unrelated in phase and frequency. -allow_paths keeps the paths between
# them timed, so that every crossing below has a bound and a missing one shows as a violation.
set_clock_groups -asynchronous -allow_paths -group clk_ctrl -group pclk -group fb_div2

# Derate every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival at the registers
# Before the tree is built these are plain -clock budgets.
source /opt/signoff/sdc.tcl
set apb_clock [at_mean_arrival pclk]
set ctrl_clock [at_mean_arrival clk_ctrl]

# APB ports
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay {*}$apb_clock -max [expr {0.3 * $apb_period}] $apb_inputs
set_input_delay {*}$apb_clock -min 0.0 $apb_inputs
set_output_delay {*}$apb_clock -max [expr {0.3 * $apb_period}] $apb_outputs
set_output_delay {*}$apb_clock -min 0.0 $apb_outputs

# Analog controls, launched from clk_ctrl registers
set analog_outputs [get_ports {b0 b1 b2 b3 p0 p1 p2 p3 sel0 sel1 en win_clr hold park lock}]
set_output_delay {*}$ctrl_clock -max [expr {0.3 * $ctrl_period}] $analog_outputs
set_output_delay {*}$ctrl_clock -min 0.0 $analog_outputs

# Crossings
# Each bound is one period of the destination clock, from data launch to the first capturing
# register, with clock latency ignored. Hold is cut because the receiving synchroniser or the
# handshake protocol, not the path delay, decides when the value is taken.
proc bound_crossing { period from to } {
  set_max_delay -ignore_clock_latency $period -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# pclk into clk_ctrl: the request synchroniser, and the snapshot that is held stable from the
# request to its acknowledge and loaded into dest_data once the request has crossed
bound_crossing $ctrl_period [get_clocks pclk] [get_pins {u_fields.u_request_sync.stage*/D}]
bound_crossing $ctrl_period [get_clocks pclk] [get_pins {u_fields.dest_data*/D}]

# fb_div2 into clk_ctrl: the lost toggle and the Gray counts of both edges
bound_crossing $ctrl_period [get_clocks fb_div2] [get_pins {u_lost_sync.stage*/D}]
bound_crossing $ctrl_period [get_clocks fb_div2] [get_pins {u_counter.u_rise_sync.stage*/D}]
bound_crossing $ctrl_period [get_clocks fb_div2] [get_pins {u_counter.u_fall_sync.stage*/D}]

# clk_ctrl and fb_div2 into pclk: the acknowledge, the status bits (lock passes through its kept
# gate from both domains), the active band and the reference beat
bound_crossing $apb_period [get_clocks clk_ctrl] [get_pins {u_fields.u_acknowledge_sync.stage*/D}]
bound_crossing $apb_period [get_clocks {clk_ctrl fb_div2}] [get_pins {u_regs.u_status_sync.stage*/D}]
bound_crossing $apb_period [get_clocks clk_ctrl] [get_pins {u_regs.u_band_sync.u_sync.stage*/D}]
bound_crossing $apb_period [get_clocks clk_ctrl] [get_pins {u_ref_monitor.u_toggle_sync.stage*/D}]

# clk_ctrl into fb_div2: the watchdog's flag and locked
bound_crossing $fb_period [get_clocks clk_ctrl] [get_pins {u_watchdog.u_toggle_sync.stage*/D}]
bound_crossing $fb_period [get_clocks clk_ctrl] [get_pins {u_watchdog.u_locked_sync.stage*/D}]

# The fb_div2 toggle reaches hold, park and lock through the kept XOR and one kept gate each. The
# gates are glitch-free only because lost_toggle and lost_seen never switch together, and the
# analog block takes these outputs without a clock, so the path gets a bound of one clk_ctrl period.
bound_crossing $ctrl_period [get_clocks fb_div2] [get_ports {hold park lock}]

# Asynchronous inputs
# Both are referred to clk_ctrl only so that every input has a launch, and the bounds below replace
# that clock's check.
set_input_delay {*}$ctrl_clock 0.0 [get_ports {phase_wide rst_n}]

# phase_wide comes from the analog lock window and is synchronised by the lock detector.
bound_crossing $ctrl_period [get_ports phase_wide] [get_pins {u_lock_detect.u_wide_sync.stage*/D}]

# rst_n asserts at once and is released through a two-register synchroniser in each domain.
bound_crossing $ctrl_period [get_ports rst_n] [get_pins {u_ctrl_reset.*/RESET_B}]
bound_crossing $apb_period [get_ports rst_n] [get_pins {u_apb_reset.*/RESET_B}]
bound_crossing $fb_period [get_ports rst_n] [get_pins {u_fb_reset.*/RESET_B}]
