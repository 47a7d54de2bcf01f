// Third-order passive loop filter
`include "constants.vams"
`include "disciplines.vams"

module lpf(vcp, vctrl, vc1, vss);
  inout vcp, vctrl, vc1, vss;
  electrical vcp, vctrl, vc1, vss;

  parameter real r1 = 11e3 from (0:inf);
  parameter real c1 = 45e-12 from (0:inf);
  parameter real c2 = 1.1e-12 from (0:inf);
  parameter real r3 = 5e3 from (0:inf);
  parameter real c3 = 1e-12 from (0:inf);

  // Preset voltages of the transient operating point
  parameter integer preset = 1 from [0:1];
  parameter real vcp0 = 0.9;
  parameter real vc10 = 0.9;
  parameter real vctrl0 = 0.9;
  parameter real gpreset = 1e3 from (0:inf);

  analog begin
    I(vcp, vc1) <+ V(vcp, vc1)/r1;
    I(vcp, vctrl) <+ V(vcp, vctrl)/r3;
    I(vcp, vc1) <+ white_noise(4*`P_K*$temperature/r1, "r1");
    I(vcp, vctrl) <+ white_noise(4*`P_K*$temperature/r3, "r3");
    I(vc1, vss) <+ ddt(c1*V(vc1, vss));
    I(vcp, vss) <+ ddt(c2*V(vcp, vss));
    I(vctrl, vss) <+ ddt(c3*V(vctrl, vss));

    // Hold the capacitors at their presets at the transient operating point only
    if (preset && analysis("tran") && $abstime <= 0) begin
      I(vcp, vss) <+ gpreset*(V(vcp, vss) - vcp0);
      I(vc1, vss) <+ gpreset*(V(vc1, vss) - vc10);
      I(vctrl, vss) <+ gpreset*(V(vctrl, vss) - vctrl0);
    end
  end
endmodule
