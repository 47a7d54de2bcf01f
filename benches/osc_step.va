// Time step limit of the oscillator bench
`include "disciplines.vams"

module osc_step(gate, vss);
  inout gate, vss;
  electrical gate, vss;

  parameter real coarse = 20e-12 from (0:inf);
  parameter real fine = 5e-12 from (0:inf);

  analog begin
    I(gate, vss) <+ 0;
    if (V(gate, vss) > 0.5)
      $bound_step(fine);
    else
      $bound_step(coarse);
  end
endmodule
