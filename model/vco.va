// Behavioural oscillator with divider phase
`include "constants.vams"
`include "disciplines.vams"

module vco(vctrl, div, phase, vss);
  input vctrl;
  output div, phase;
  inout vss;
  electrical vctrl, div, phase, vss;
  electrical excess;

  // Tuning curve: f = f0 + k1*dv + k2*dv^2 + ... with dv = vctrl - v0
  parameter real f0 = 3.125e9 from (0:inf);
  parameter real v0 = 0.9;
  parameter real k1 = 110e6;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real k4 = 0;
  parameter real k5 = 0;
  parameter real vmin = 0.0;
  parameter real vmax = 1.8;
  parameter real fmin = 1e8 from (0:inf);

  // Divider and output levels
  parameter integer n = 25 from [1:inf);
  parameter real phase0 = 0.0;
  parameter real vlow = 0.0;
  parameter real vhigh = 1.8;
  parameter real sharpness = 10.0 from (0:inf);
  parameter real edge_step = 0.5e-12 from (0:inf);

  real dv, freq, cycles, divided, fraction, scale;

  analog begin
    scale = 1e-9;

    // Evaluate the tuning curve inside its measured range
    dv = min(max(V(vctrl, vss), vmin), vmax) - v0;
    freq = f0 + dv*(k1 + dv*(k2 + dv*(k3 + dv*(k4 + dv*k5))));
    freq = max(freq, fmin);

    // Integrate the excess phase, pinned to zero at the operating point
    // analysis("static") is never true at ngspice's transient operating point, so the
    // start time is tested instead. Without the pin the phase node floats.
    I(excess, vss) <+ ddt(scale*V(excess, vss));
    if ($abstime <= 0)
      I(excess, vss) <+ V(excess, vss);
    else
      I(excess, vss) <+ -scale*(freq - f0);

    cycles = f0*$abstime + V(excess, vss);
    divided = cycles/n + phase0;
    V(phase, vss) <+ cycles;
    V(div, vss) <+ vlow + 0.5*(vhigh - vlow)*(1 + tanh(sharpness*sin(2*`M_PI*divided)));

    // Land a time point just after each divider edge
    // An adc_bridge sees an edge only at a time point, so without this the PFD would be
    // late by up to a whole time step.
    fraction = divided - floor(divided);
    $bound_step((1 - fraction)*n/freq + edge_step);
  end
endmodule
