# Two register writes cancelled their restart

In the first register block a DIV write and a CTRL write with restart each flipped one restart flag, and all fields crossed into clk_ctrl through a synchroniser that accepted a value after two equal samples. Two writes within about two clk_ctrl cycles could then cancel, because the flag was back at its old value before clk_ctrl had accepted the value between them. The logic bench's `write_div_ctrl` and `write_ctrl_div` cases write DIV = 25 and CTRL = 0x0d 30 ns apart, in both orders, with pclk at 100 MHz and the first write at eight phases 2 ns apart over one clk_ctrl period. On the first logic the pair sampled 2 ns after a clk_ctrl edge gave one search start instead of two in both orders. N changed from 24 to 25 with no search, and the search ran only later, after the lock detector had seen the 4% jump and auto_recal was set. With auto_recal cleared the sequencer would have stayed in acquisition.

Fix: the fields cross by a request and acknowledge handshake (`rtl/melclk_handshake.sv`). pclk takes a snapshot of every field and of a pending restart, toggles the request and holds the snapshot until the acknowledge returns. clk_ctrl loads the snapshot once the synchronised request changes. A write that arrives while a transfer is open stays pending and goes with the next transfer, so a restart is never lost and fields of two writes never mix. Any change of N starts calibration in clk_ctrl, whatever auto_recal says. A restart that arrives before the search has made its first decision starts it again, so each of the two writes gives one start and the second search is the one that completes.

Every write pair now gives two search starts, one completed search whose five windows all ran at N = 25, no window at N = 24 after the writes, and lock at N = 25 (`make logic`, `runs/logic.txt`, and `runs/logic-first-crossing.txt` for the first logic). The handshake also works when the reference starts only after the writes (case `no_reference`).
