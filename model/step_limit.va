// Time step limit, fine over one span
`include "disciplines.vams"

module step_limit(vss);
  inout vss;
  electrical vss;

  parameter real fine_from = 0 from [0:inf);
  parameter real fine_to = 1 from (0:inf);
  parameter real coarse = 10e-12 from (0:inf);
  parameter real fine = 1e-12 from (0:inf);

  analog begin
    I(vss) <+ 0;
    $bound_step(($abstime < fine_from || $abstime > fine_to) ? coarse : fine);
  end
endmodule
