`include "disciplines.vams"

// a model of pamlad_ladder as its resistor network. Each switch is a resistance to its
// reference, on when its gate input is above half the supply. The defaults are the
// extracted core at tt without mismatch.

// switches and resistors
`define on(gate) (1.0 / (1.0 + limexp(-(V(gate, VSS) - 0.5 * V(VDD, VSS)) / smoothing)))
`define pair(node, high, gate, r_high, r_low) \
    I(node, high) <+ V(node, high) * (`on(gate) / (r_high) + g_off); \
    I(node, VREFL) <+ V(node, VREFL) * ((1.0 - `on(gate)) / (r_low) + g_off);
`define resistor(a, b, r) I(a, b) <+ V(a, b) / (r);

module pamlad_ladder(VDD, VSS, VREFH, VREFL, n10,
    b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, term,
    t8_0, t8_1, t8_2, t8_3, t8_4, h8,
    t9_0, t9_1, t9_2, t9_3, t9_4, h9,
    t10_0, t10_1, t10_2, t10_3, t10_4, h10);

  inout VDD, VSS, VREFH, VREFL, n10;
  input b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, term;
  input t8_0, t8_1, t8_2, t8_3, t8_4, h8;
  input t9_0, t9_1, t9_2, t9_3, t9_4, h9;
  input t10_0, t10_1, t10_2, t10_3, t10_4, h10;
  electrical VDD, VSS, VREFH, VREFL, n10, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, term, t8_0, t8_1, t8_2, t8_3, t8_4, h8, t9_0, t9_1, t9_2, t9_3, t9_4, h9, t10_0, t10_1, t10_2, t10_3, t10_4, h10;

  // main ladder nodes
  electrical n1, n2, n3, n4, n5, n6, n7, n8, n9;
  electrical tend, l1, l2, l3, l4, l5, l6, l7;
  // b8 source node and calibration ladder nodes
  electrical s8, hend8;
  electrical c8_1, c8_2, c8_3, c8_4, c8_5, c8_6, c8_7, c8_8;
  electrical e8_0, e8_1, e8_2, e8_3, e8_4;
  // b9 source node and calibration ladder nodes
  electrical s9, hend9;
  electrical c9_1, c9_2, c9_3, c9_4, c9_5, c9_6, c9_7, c9_8, c9_9;
  electrical e9_0, e9_1, e9_2, e9_3, e9_4;
  // b10 source node and calibration ladder nodes
  electrical s10, hend10;
  electrical c10_1, c10_2, c10_3, c10_4, c10_5, c10_6, c10_7, c10_8, c10_9, c10_10;
  electrical e10_0, e10_1, e10_2, e10_3, e10_4;

  // switch model
  parameter real smoothing = 0.01 from (0:inf);
  parameter real g_off = 1e-12 from [0:inf);

  // main ladder resistors
  (* type="instance" *) parameter real r_term = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_leg1 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_leg2 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_leg3 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_leg4 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_leg5 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_leg6 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_leg7 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_series1 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_series2 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_series3 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_series4 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_series5 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_series6 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_series7 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_series8 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_series9 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_a8 = 7026.1 from (0:inf);
  (* type="instance" *) parameter real r_a9 = 7758.8 from (0:inf);
  (* type="instance" *) parameter real r_a10 = 8127.1 from (0:inf);

  // b8 calibration ladder resistors
  (* type="instance" *) parameter real r_fixed8 = 31981.0 from (0:inf);
  (* type="instance" *) parameter real r_split8 = 31981.0 from (0:inf);
  (* type="instance" *) parameter real r_cal8_leg1 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal8_leg2 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal8_leg3 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal8_leg4 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal8_leg5 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal8_leg6 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal8_leg7 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal8_leg8 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal8_series1 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal8_series2 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal8_series3 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal8_series4 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal8_series5 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal8_series6 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal8_series7 = 7995.2 from (0:inf);

  // b9 calibration ladder resistors
  (* type="instance" *) parameter real r_fixed9 = 31981.0 from (0:inf);
  (* type="instance" *) parameter real r_split9 = 31981.0 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg1 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg2 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg3 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg4 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg5 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg6 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg7 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg8 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_leg9 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal9_series1 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal9_series2 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal9_series3 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal9_series4 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal9_series5 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal9_series6 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal9_series7 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal9_series8 = 7995.2 from (0:inf);

  // b10 calibration ladder resistors
  (* type="instance" *) parameter real r_fixed10 = 31981.0 from (0:inf);
  (* type="instance" *) parameter real r_split10 = 31981.0 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg1 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg2 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg3 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg4 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg5 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg6 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg7 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg8 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg9 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_leg10 = 15990.5 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series1 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series2 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series3 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series4 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series5 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series6 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series7 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series8 = 7995.2 from (0:inf);
  (* type="instance" *) parameter real r_cal10_series9 = 7995.2 from (0:inf);

  // switch on-resistances, high and low side
  (* type="instance" *) parameter real ron_high_term = 9.310 from (0:inf);
  (* type="instance" *) parameter real ron_low_term = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_b1 = 9.310 from (0:inf);
  (* type="instance" *) parameter real ron_low_b1 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_b2 = 9.311 from (0:inf);
  (* type="instance" *) parameter real ron_low_b2 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_b3 = 9.310 from (0:inf);
  (* type="instance" *) parameter real ron_low_b3 = 11.503 from (0:inf);
  (* type="instance" *) parameter real ron_high_b4 = 9.311 from (0:inf);
  (* type="instance" *) parameter real ron_low_b4 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_b5 = 9.310 from (0:inf);
  (* type="instance" *) parameter real ron_low_b5 = 11.503 from (0:inf);
  (* type="instance" *) parameter real ron_high_b6 = 9.311 from (0:inf);
  (* type="instance" *) parameter real ron_low_b6 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_b7 = 9.310 from (0:inf);
  (* type="instance" *) parameter real ron_low_b7 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_source8 = 1.164 from (0:inf);
  (* type="instance" *) parameter real ron_low_source8 = 1.438 from (0:inf);
  (* type="instance" *) parameter real ron_high_t8_0 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t8_0 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_t8_1 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t8_1 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_t8_2 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t8_2 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_t8_3 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t8_3 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_t8_4 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t8_4 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_h8 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_h8 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_source9 = 1.164 from (0:inf);
  (* type="instance" *) parameter real ron_low_source9 = 1.438 from (0:inf);
  (* type="instance" *) parameter real ron_high_t9_0 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t9_0 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_t9_1 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t9_1 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_t9_2 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t9_2 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_t9_3 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t9_3 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_t9_4 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t9_4 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_h9 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_h9 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_source10 = 1.164 from (0:inf);
  (* type="instance" *) parameter real ron_low_source10 = 1.438 from (0:inf);
  (* type="instance" *) parameter real ron_high_t10_0 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t10_0 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_t10_1 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t10_1 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_t10_2 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t10_2 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_t10_3 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t10_3 = 11.504 from (0:inf);
  (* type="instance" *) parameter real ron_high_t10_4 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_t10_4 = 11.502 from (0:inf);
  (* type="instance" *) parameter real ron_high_h10 = 9.309 from (0:inf);
  (* type="instance" *) parameter real ron_low_h10 = 11.502 from (0:inf);

  analog begin
    // termination and main ladder
    `resistor(n1, tend, r_term)
    `pair(tend, VREFH, term, ron_high_term, ron_low_term)
    `resistor(n1, l1, r_leg1)
    `pair(l1, VREFH, b1, ron_high_b1, ron_low_b1)
    `resistor(n2, l2, r_leg2)
    `pair(l2, VREFH, b2, ron_high_b2, ron_low_b2)
    `resistor(n3, l3, r_leg3)
    `pair(l3, VREFH, b3, ron_high_b3, ron_low_b3)
    `resistor(n4, l4, r_leg4)
    `pair(l4, VREFH, b4, ron_high_b4, ron_low_b4)
    `resistor(n5, l5, r_leg5)
    `pair(l5, VREFH, b5, ron_high_b5, ron_low_b5)
    `resistor(n6, l6, r_leg6)
    `pair(l6, VREFH, b6, ron_high_b6, ron_low_b6)
    `resistor(n7, l7, r_leg7)
    `pair(l7, VREFH, b7, ron_high_b7, ron_low_b7)
    `resistor(n1, n2, r_series1)
    `resistor(n2, n3, r_series2)
    `resistor(n3, n4, r_series3)
    `resistor(n4, n5, r_series4)
    `resistor(n5, n6, r_series5)
    `resistor(n6, n7, r_series6)
    `resistor(n7, n8, r_series7)
    `resistor(n8, n9, r_series8)
    `resistor(n9, n10, r_series9)

    // b8: source node, calibration ladder, series resistor
    `pair(s8, VREFH, b8, ron_high_source8, ron_low_source8)
    `resistor(c8_1, VREFL, r_fixed8)
    `resistor(c8_1, hend8, r_split8)
    `pair(hend8, s8, h8, ron_high_h8, ron_low_h8)
    `resistor(c8_1, e8_0, r_cal8_leg1)
    `pair(e8_0, s8, t8_0, ron_high_t8_0, ron_low_t8_0)
    `resistor(c8_2, e8_1, r_cal8_leg2)
    `pair(e8_1, s8, t8_1, ron_high_t8_1, ron_low_t8_1)
    `resistor(c8_3, e8_2, r_cal8_leg3)
    `pair(e8_2, s8, t8_2, ron_high_t8_2, ron_low_t8_2)
    `resistor(c8_4, e8_3, r_cal8_leg4)
    `pair(e8_3, s8, t8_3, ron_high_t8_3, ron_low_t8_3)
    `resistor(c8_5, e8_4, r_cal8_leg5)
    `pair(e8_4, s8, t8_4, ron_high_t8_4, ron_low_t8_4)
    `resistor(c8_6, s8, r_cal8_leg6)
    `resistor(c8_7, s8, r_cal8_leg7)
    `resistor(c8_8, s8, r_cal8_leg8)
    `resistor(c8_1, c8_2, r_cal8_series1)
    `resistor(c8_2, c8_3, r_cal8_series2)
    `resistor(c8_3, c8_4, r_cal8_series3)
    `resistor(c8_4, c8_5, r_cal8_series4)
    `resistor(c8_5, c8_6, r_cal8_series5)
    `resistor(c8_6, c8_7, r_cal8_series6)
    `resistor(c8_7, c8_8, r_cal8_series7)
    `resistor(c8_8, n8, r_a8)

    // b9: source node, calibration ladder, series resistor
    `pair(s9, VREFH, b9, ron_high_source9, ron_low_source9)
    `resistor(c9_1, VREFL, r_fixed9)
    `resistor(c9_1, hend9, r_split9)
    `pair(hend9, s9, h9, ron_high_h9, ron_low_h9)
    `resistor(c9_1, e9_0, r_cal9_leg1)
    `pair(e9_0, s9, t9_0, ron_high_t9_0, ron_low_t9_0)
    `resistor(c9_2, e9_1, r_cal9_leg2)
    `pair(e9_1, s9, t9_1, ron_high_t9_1, ron_low_t9_1)
    `resistor(c9_3, e9_2, r_cal9_leg3)
    `pair(e9_2, s9, t9_2, ron_high_t9_2, ron_low_t9_2)
    `resistor(c9_4, e9_3, r_cal9_leg4)
    `pair(e9_3, s9, t9_3, ron_high_t9_3, ron_low_t9_3)
    `resistor(c9_5, e9_4, r_cal9_leg5)
    `pair(e9_4, s9, t9_4, ron_high_t9_4, ron_low_t9_4)
    `resistor(c9_6, s9, r_cal9_leg6)
    `resistor(c9_7, s9, r_cal9_leg7)
    `resistor(c9_8, s9, r_cal9_leg8)
    `resistor(c9_9, s9, r_cal9_leg9)
    `resistor(c9_1, c9_2, r_cal9_series1)
    `resistor(c9_2, c9_3, r_cal9_series2)
    `resistor(c9_3, c9_4, r_cal9_series3)
    `resistor(c9_4, c9_5, r_cal9_series4)
    `resistor(c9_5, c9_6, r_cal9_series5)
    `resistor(c9_6, c9_7, r_cal9_series6)
    `resistor(c9_7, c9_8, r_cal9_series7)
    `resistor(c9_8, c9_9, r_cal9_series8)
    `resistor(c9_9, n9, r_a9)

    // b10: source node, calibration ladder, series resistor
    `pair(s10, VREFH, b10, ron_high_source10, ron_low_source10)
    `resistor(c10_1, VREFL, r_fixed10)
    `resistor(c10_1, hend10, r_split10)
    `pair(hend10, s10, h10, ron_high_h10, ron_low_h10)
    `resistor(c10_1, e10_0, r_cal10_leg1)
    `pair(e10_0, s10, t10_0, ron_high_t10_0, ron_low_t10_0)
    `resistor(c10_2, e10_1, r_cal10_leg2)
    `pair(e10_1, s10, t10_1, ron_high_t10_1, ron_low_t10_1)
    `resistor(c10_3, e10_2, r_cal10_leg3)
    `pair(e10_2, s10, t10_2, ron_high_t10_2, ron_low_t10_2)
    `resistor(c10_4, e10_3, r_cal10_leg4)
    `pair(e10_3, s10, t10_3, ron_high_t10_3, ron_low_t10_3)
    `resistor(c10_5, e10_4, r_cal10_leg5)
    `pair(e10_4, s10, t10_4, ron_high_t10_4, ron_low_t10_4)
    `resistor(c10_6, s10, r_cal10_leg6)
    `resistor(c10_7, s10, r_cal10_leg7)
    `resistor(c10_8, s10, r_cal10_leg8)
    `resistor(c10_9, s10, r_cal10_leg9)
    `resistor(c10_10, s10, r_cal10_leg10)
    `resistor(c10_1, c10_2, r_cal10_series1)
    `resistor(c10_2, c10_3, r_cal10_series2)
    `resistor(c10_3, c10_4, r_cal10_series3)
    `resistor(c10_4, c10_5, r_cal10_series4)
    `resistor(c10_5, c10_6, r_cal10_series5)
    `resistor(c10_6, c10_7, r_cal10_series6)
    `resistor(c10_7, c10_8, r_cal10_series7)
    `resistor(c10_8, c10_9, r_cal10_series8)
    `resistor(c10_9, c10_10, r_cal10_series9)
    `resistor(c10_10, n10, r_a10)
  end

endmodule
