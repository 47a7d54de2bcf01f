# STATUS said nothing while the reference was missing

The clk_ctrl domain leaves reset only on clk_ctrl edges. With no reference the sequencer stayed in reset, en stayed low, fb_div2 never ran and the fb_div2 watchdog never fired, so STATUS read lock, cal_done, cal_fail and ref_lost all 0 for ever. Software that polls for cal_done after enable had nothing to report. On the first logic the logic bench's `no_reference` case, which enables with no reference, read STATUS 0x00 for 2 µs (`runs/logic-first-crossing.txt`).

Fix: a second instance of the reference watchdog, clocked by pclk (`u_ref_monitor` in `rtl/melclk_ctrl.sv`), watches a flag that changes every four clk_ctrl cycles and sets ref_lost after 32 pclk cycles without a change. The flag stands still whenever clk_ctrl stops, also while its domain is held in reset before the first edge, and ref_lost clears as soon as it moves again. The flag holds each level for 64 ns, so pclk from 20 to 300 MHz (400 MHz when this note was written) samples it without aliasing and the count still spans more than one level. At 37 MHz ref_lost appears 0.86 to 1.0 µs after the last clk_ctrl edge. The fb_div2 watchdog stays, because it is what drops lock and parks the loop while the oscillator runs.

The `no_reference` case now reads STATUS 0x30 (ref_lost, and write_pending because the enable write cannot cross without clk_ctrl) 0.73 µs after enable, and the loop calibrates and locks at N = 25 after the reference starts 5 µs later (`make logic`, `runs/logic.txt`). When this note was first written STATUS read 0x10, before write_pending was added (see `logic-write-pending.md`). The testbench runs every variable from one at start-up (`--x-initial unique` and `+verilator+rand+reset+1`), because a two-state simulator that starts the domain reset at 0 never shows a reset edge to a domain whose clock has not run. A second start from a random state (`+verilator+rand+reset+2`, fixed seeds) builds with `--x-initial-edge`, so that a domain reset that starts low still clears its flops, as it does in silicon.
