# pclk at 400 MHz at the slow corner

The first routed control logic missed setup on pclk at 400 MHz by 1.83 ns at the slow corner (the kit's ss library at 1.60 V and 100 °C, with the 5% derate). The APB inputs reached the register enables through the whole write decode, including the check of pwdata for 24 or 25, and pslverr and prdata were combinational from the APB inputs, so those paths had only the 40% of the period that the port budgets leave. With that logic the flow closed pclk only at 6.2 ns (161 MHz, 8 ps of slack, `runs/pclk-sweep-decode-in-access.txt`).

Fix: the register block now decodes each transfer in its setup phase. paddr, pwrite and pwdata hold from the setup phase to the end of the access phase, so the register select, the DIV value check, the restart bit and the read data are registered on the edge that opens the access phase, and pslverr comes from those registers and psel and penable alone. The reference watchdog's quiet count became a six-bit maximal-length shift register, because the binary counter's carry chain alone missed 2.5 ns by 0.85 ns. The logic bench's cases are unchanged and pass (`runs/logic.txt`).

At 400 MHz the block still missed by 0.56 ns, now on a path inside the pclk domain (the band synchroniser's compare and load). A flop of the slow library takes about 0.86 ns from clock to output, so a 2.5 ns period leaves room for two or three gates. Rather than pipeline every pclk path, the top pclk was lowered to 300 MHz, which closes with 83 ps of setup slack at the slow corner. The sweep on the new logic read -0.062 ns at 3.0 ns, +0.083 ns at 3.333 ns and +0.098 ns at 3.6 ns (`runs/pclk-sweep.txt`). The README, the datasheet and the constraints state 20 to 300 MHz. The reference watchdog's beat holds each level for 64 ns, so pclk at 300 MHz still samples it without aliasing.

The change exposed a race in the model's co-simulated bus driver (`model/melclk_cosim.v`). It began the DIV write on the first pclk edge after rst_n, so the transfer's setup phase fell on the second edge, while the register block was still held by its reset synchroniser. Decoded in the access phase, the write had still been taken. Decoded in the setup phase, it was lost, and the cold start of `tests/test_model.py` locked at N = 24 instead of 25. The driver now waits four pclk edges after rst_n, and the datasheet says that the first setup phase must come at the third pclk edge or later.
