// Time step limit switched by a control voltage
`include "disciplines.vams"

module step_window(ctl, vss);
  input ctl;
  inout vss;
  electrical ctl, vss;

  parameter real coarse = 100e-12 from (0:inf);
  parameter real fine = 10e-12 from (0:inf);
  parameter real vth = 0.5;

  analog begin
    I(ctl, vss) <+ 0;
    $bound_step(V(ctl, vss) > vth ? fine : coarse);
  end
endmodule
