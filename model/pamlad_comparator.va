`include "disciplines.vams"

// a model of the comparator. The held reference follows in plus the held noise
// while az is high, and the latch follows the sign of in minus the held reference
// while strobe is high and keeps it while strobe is low.
`define level(node) (1.0 / (1.0 + limexp(-(V(node, VSS) - 0.5 * V(VDD, VSS)) / smoothing)))

module pamlad_comparator(VDD, VSS, in, held_noise, decision_noise, cmp_en, az, strobe, cmp);

  inout VDD, VSS, cmp;
  input in, held_noise, decision_noise, cmp_en, az, strobe;
  electrical VDD, VSS, in, held_noise, decision_noise, cmp_en, az, strobe, cmp;
  electrical held, state;

  (* type="instance" *) parameter real offset = 0;
  parameter real c_hold = 1e-12 from (0:inf);
  parameter real r_sample = 1e3 from (0:inf);
  parameter real c_latch = 1e-12 from (0:inf);
  parameter real r_latch = 1e3 from (0:inf);
  parameter real r_out = 200 from (0:inf);
  parameter real resolution = 1e-8 from (0:inf);
  parameter real smoothing = 0.01 from (0:inf);
  parameter real g_leak = 1e-15 from (0:inf);

  real difference, decision;

  analog begin
    // sample and hold
    I(held, VSS) <+ c_hold * ddt(V(held, VSS)) + g_leak * V(held, VSS);
    I(held, VSS) <+ `level(az) * (V(held, VSS) - V(in, VSS) - V(held_noise, VSS)) / r_sample;

    // latch
    difference = V(in, held) + V(decision_noise, VSS) - offset;
    decision = `level(cmp_en) * V(VDD, VSS) * 0.5 * (1.0 + tanh(difference / resolution));
    I(state, VSS) <+ c_latch * ddt(V(state, VSS)) + g_leak * V(state, VSS);
    I(state, VSS) <+ `level(strobe) * (V(state, VSS) - decision) / r_latch;

    // output stage
    I(cmp, VSS) <+ (V(cmp, VSS) - V(state, VSS)) / r_out;
  end

endmodule
