// Model of the comparator, for the logic bench. The input is held on a
// capacitor through a buffered switch while az is high. The latch follows the
// sign of the input against the held level while strobe is high, keeps it
// between strobes and clears while cmp_en is low. disturbance adds to the input
// so that the strobes of one trial can be made to answer differently.

`include "constants.vams"
`include "disciplines.vams"

module logic_comparator(VDD, VSS, in, cmp_en, az, strobe, disturbance, cmp);
  inout VDD, VSS, in, cmp_en, az, strobe, disturbance, cmp;
  electrical VDD, VSS, in, cmp_en, az, strobe, disturbance, cmp;
  electrical held, decision;

  parameter real r_sample = 1e3 from (0:inf);
  parameter real c_hold = 1e-12 from (0:inf);
  parameter real resolution = 1e-6 from (0:inf);
  parameter real r_latch = 1e3 from (0:inf);
  parameter real c_latch = 1e-13 from (0:inf);
  parameter real r_out = 200 from (0:inf);
  parameter real r_leak = 1e12 from (0:inf);
  parameter real threshold_width = 0.02 from (0:inf);

  real supply, sampling, enabled, latching, target;

  analog begin
    supply = V(VDD, VSS);
    sampling = 0.5 * (1 + tanh((V(az, VSS) - 0.5 * supply) / threshold_width));
    enabled = 0.5 * (1 + tanh((V(cmp_en, VSS) - 0.5 * supply) / threshold_width));
    latching = enabled * 0.5 * (1 + tanh((V(strobe, VSS) - 0.5 * supply) / threshold_width));

    // sample and hold
    I(held, VSS) <+ c_hold * ddt(V(held, VSS));
    I(held, VSS) <+ (sampling / r_sample + 1 / r_leak) * (V(held, VSS) - V(in, VSS));

    // latch
    target = 0.5 * supply * (1 + tanh((V(in, VSS) - V(held, VSS) + V(disturbance, VSS)) / resolution));
    I(decision, VSS) <+ c_latch * ddt(V(decision, VSS));
    I(decision, VSS) <+ latching / r_latch * (V(decision, VSS) - target);
    I(decision, VSS) <+ (1 - enabled) / r_latch * V(decision, VSS);
    I(decision, VSS) <+ V(decision, VSS) / r_leak;

    // output driver
    I(cmp, VSS) <+ (V(cmp, VSS) - V(decision, VSS)) / r_out;
  end

endmodule
