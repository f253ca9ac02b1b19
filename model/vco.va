// Behavioural ring oscillator

`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, fband, ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, vss);
  input vctrl, fband;
  output ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7;
  inout vss;
  electrical vctrl, fband, ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, vss;
  electrical fexcess, phase;

  parameter real f0 = 3.0e9 from (0:inf);
  parameter real kvco = 1.2e9 from [0:inf);
  parameter real vmid = 0.30;
  parameter real fpole = 0 from [0:inf);
  parameter real vdd = 0.70 from (0:inf);
  parameter real sharpness = 20 from (0:inf);
  parameter real tres = 0.2e-12 from (0:inf);

  // Phase is held in cycles on a 1 nF node. At the operating point the
  // node is tied to zero instead, because neither analysis("static") nor
  // analysis("ic") is raised there for a transient in ngspice.
  parameter real cphase = 1e-9;

  real tau, fnow, theta, fraction, tnext;

  analog begin
    // Excess frequency over f0 in GHz, with the optional vring pole
    // fband is the band's frequency at vmid, in GHz as volts.
    tau = (fpole > 0) ? 1.0 / (2.0 * `M_PI * fpole) : 0.0;
    I(fexcess) <+ V(fexcess) - (V(fband, vss) - 1e-9 * f0) - 1e-9 * kvco * (V(vctrl, vss) - vmid);
    I(fexcess) <+ tau * ddt(V(fexcess));

    // Integrate excess phase
    if ($abstime > 0) begin
      I(phase) <+ cphase * ddt(V(phase));
      I(phase) <+ -cphase * 1e9 * V(fexcess);
    end else
      I(phase) <+ cphase * V(phase);

    // Compare sine of total phase
    theta = f0 * $abstime + V(phase);
    V(ph0, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * theta)));
    V(ph1, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (theta - 0.125))));
    V(ph2, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (theta - 0.250))));
    V(ph3, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (theta - 0.375))));
    V(ph4, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (theta - 0.500))));
    V(ph5, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (theta - 0.625))));
    V(ph6, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (theta - 0.750))));
    V(ph7, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (theta - 0.875))));

    // Bound the step ahead of each edge of ph0
    // Time points land just past every edge, so the divider's input bridge
    // sees each crossing within tres, and it never steps over a half cycle.
    fnow = max(f0 + 1e9 * V(fexcess), 1e6);
    fraction = theta - floor(theta);
    tnext = ((fraction < 0.5) ? 0.5 - fraction : 1.0 - fraction) / fnow;
    $bound_step(tres + tnext);
  end
endmodule
