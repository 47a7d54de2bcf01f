// Time step limit with two fine windows
`include "disciplines.vams"

module step_windows(vss);
  inout vss;
  electrical vss;

  parameter real coarse = 50e-12 from (0:inf);
  parameter real fine = 6e-12 from (0:inf);
  parameter real first_from = 0 from [0:inf);
  parameter real first_to = 0 from [0:inf);
  parameter real second_from = 0 from [0:inf);

  analog begin
    I(vss) <+ 0;
    if (($abstime >= first_from && $abstime < first_to) || $abstime >= second_from)
      $bound_step(fine);
    else
      $bound_step(coarse);
  end
endmodule
