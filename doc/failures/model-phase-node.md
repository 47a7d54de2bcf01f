# Behavioural oscillator phase floated

Under OSDI in ngspice, analysis("static"), "dc" and "ic" are never true at the transient operating point, while analysis("tran") is true throughout. The phase integrator of the Verilog-A oscillator therefore had no DC path and floated to about 1e9 V, which gave a meaningless phase.

Fix: the oscillator pins its phase while $abstime <= 0, and the filter applies its presets only under analysis("tran") && $abstime <= 0. A related crash was met on the way: OpenVAF aborts on ceil() (intrinsic llvm.ceil.f64 not found), so floor() is used.
