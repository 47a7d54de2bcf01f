# A second register write waited for pclk

Written fields cross into clk_ctrl by a request and acknowledge handshake, and a new snapshot is taken only after the previous one has been acknowledged back in the pclk domain. When CTRL = 0x05 and DIV = 25 were written 20 ns apart and pclk was then stopped, the first transfer crossed but the DIV write waited for an acknowledge that needs pclk edges. The loop calibrated and locked at N = 24 while DIV read back 25, and nothing in STATUS showed it.

Fix: STATUS bit 5, write_pending, is set from a field write until clk_ctrl has loaded it and the acknowledge has returned. From the last write it falls within 8 clk_ctrl and 7 pclk cycles, because the open transfer must finish, the next snapshot is taken one pclk cycle later, and each crossing may take one cycle more than in simulation. That is 478 ns at 20 MHz pclk. pclk must run until write_pending reads 0. Without a reference the write cannot cross, so write_pending stays set beside ref_lost.

The logic bench's `write_pending` case reads write_pending 1 right after the writes and 0 within the bound at eight phases. With pclk stopped it then locks at N = 25 with every search window at N = 25 (`make logic`, `runs/logic.txt`). A copy of the testbench that stops pclk straight after the writes locked at N = 24 and failed 6 of the case's 10 checks; that copy was run once and not kept.
