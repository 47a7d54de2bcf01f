// Behavioural oscillator with band code, enable, drift and halved divider output
`include "constants.vams"
`include "disciplines.vams"

module vco_bands(vctrl, b0, b1, b2, b3, en, drift, div, div2, phase, vss);
  input vctrl, b0, b1, b2, b3, en, drift;
  output div, div2, phase;
  inout vss;
  electrical vctrl, b0, b1, b2, b3, en, drift, div, div2, phase, vss;
  electrical cycles, running;

  // Mid-rail frequency of each band
  parameter real fb0 = 2.75e9 from (0:inf);
  parameter real fb1 = 2.79e9 from (0:inf);
  parameter real fb2 = 2.83e9 from (0:inf);
  parameter real fb3 = 2.87e9 from (0:inf);
  parameter real fb4 = 2.91e9 from (0:inf);
  parameter real fb5 = 2.95e9 from (0:inf);
  parameter real fb6 = 2.99e9 from (0:inf);
  parameter real fb7 = 3.03e9 from (0:inf);
  parameter real fb8 = 3.07e9 from (0:inf);
  parameter real fb9 = 3.11e9 from (0:inf);
  parameter real fb10 = 3.15e9 from (0:inf);
  parameter real fb11 = 3.19e9 from (0:inf);
  parameter real fb12 = 3.23e9 from (0:inf);
  parameter real fb13 = 3.27e9 from (0:inf);
  parameter real fb14 = 3.31e9 from (0:inf);
  parameter real fb15 = 3.35e9 from (0:inf);

  // Fine tuning of the reference band about v0, scaled to other bands by (f/fref)^3
  parameter real fref_band = 3.125e9 from (0:inf);
  parameter real v0 = 0.9;
  parameter real k1 = 110e6;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real vmin = 0.0;
  parameter real vmax = 1.8;
  parameter real fmin = 1e8 from (0:inf);

  // Start-up, divider and output levels
  parameter real start_delay = 0.3e-6 from (0:inf);
  parameter real vth = 0.9;
  parameter integer n = 25 from [1:inf);
  parameter real phase0 = 0.75;
  parameter real vlow = 0.0;
  parameter real vhigh = 1.8;
  parameter real sharpness = 10.0 from (0:inf);
  parameter real edge_step = 0.5e-12 from (0:inf);

  real code, fmid, dv, freq, gate, divided, fraction, scale;

  analog begin
    scale = 1e-9;

    // Decode the band and evaluate the tuning curve, moved by the relative drift
    code = (V(b0, vss) > vth) + 2*(V(b1, vss) > vth) + 4*(V(b2, vss) > vth) + 8*(V(b3, vss) > vth);
    fmid = (code < 0.5) ? fb0 : (code < 1.5) ? fb1 : (code < 2.5) ? fb2 : (code < 3.5) ? fb3 :
           (code < 4.5) ? fb4 : (code < 5.5) ? fb5 : (code < 6.5) ? fb6 : (code < 7.5) ? fb7 :
           (code < 8.5) ? fb8 : (code < 9.5) ? fb9 : (code < 10.5) ? fb10 : (code < 11.5) ? fb11 :
           (code < 12.5) ? fb12 : (code < 13.5) ? fb13 : (code < 14.5) ? fb14 : fb15;
    dv = min(max(V(vctrl, vss), vmin), vmax) - v0;
    freq = fmid + pow(fmid/fref_band, 3)*dv*(k1 + dv*(k2 + dv*k3));
    freq = max(freq*(1 + V(drift, vss)), fmin);

    // Let the swing build up over the start delay after en rises
    // A first-order lag stands in for a timer, which OpenVAF cannot simulate; it crosses
    // one half at the start delay.
    I(running, vss) <+ ddt(start_delay/ln(2)*V(running, vss));
    I(running, vss) <+ V(running, vss) - ((V(en, vss) > vth) ? 1.0 : 0.0);
    gate = 0.5*(1 + tanh(40*(V(running, vss) - 0.5)));

    // Integrate whole cycles, pinned to zero at the operating point
    I(cycles, vss) <+ ddt(scale*V(cycles, vss));
    if ($abstime <= 0)
      I(cycles, vss) <+ V(cycles, vss);
    else
      I(cycles, vss) <+ -scale*freq*gate;

    divided = V(cycles, vss)/n + phase0;
    V(phase, vss) <+ V(cycles, vss);
    V(div, vss) <+ vlow + 0.5*(vhigh - vlow)*(1 + tanh(sharpness*sin(2*`M_PI*divided)));
    V(div2, vss) <+ vlow + 0.5*(vhigh - vlow)*(1 + tanh(sharpness*sin(`M_PI*divided)));

    // Land a time point just after each divider edge
    fraction = divided - floor(divided);
    $bound_step((1 - fraction)*n/max(freq*gate, fmin) + edge_step);
  end
endmodule
