`include "disciplines.vams"

// a model of the buffer, an offset and a cubic transfer about the centre of the range
module pamlad_buffer(VSS, inp, out);

  inout VSS, out;
  input inp;
  electrical VSS, inp, out;

  (* type="instance" *) parameter real centre = 0.2;
  (* type="instance" *) parameter real offset = 0;
  (* type="instance" *) parameter real gain_error = 0;
  (* type="instance" *) parameter real curve2 = 0;
  (* type="instance" *) parameter real curve3 = 0;
  parameter real r_out = 1 from (0:inf);

  real x;

  analog begin
    x = V(inp, VSS) - centre;
    I(out, VSS) <+ (V(out, VSS) - V(inp, VSS) - offset - x * (gain_error + x * (curve2 + x * curve3))) / r_out;
  end

endmodule
