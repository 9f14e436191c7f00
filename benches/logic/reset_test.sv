`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [9:0] code;

  wire  [9:0] bits;
  wire        term;
  wire  [4:0] trim8, trim9, trim10;
  wire  [2:0] half;
  wire        cmp_en, az, strobe, done;

  pamlad_logic dut (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp   (cmp),
      .code  (code),
      .bits  (bits),
      .term  (term),
      .trim8 (trim8),
      .trim9 (trim9),
      .trim10(trim10),
      .half  (half),
      .cmp_en(cmp_en),
      .az    (az),
      .strobe(strobe),
      .done  (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  wire [32:0] outputs = {done, strobe, az, cmp_en, half, trim10, trim9, trim8, term, bits};
  logic [32:0] ever_unknown = '0;
  logic        armed = 1'b0;
  int          checks = 0;
  int          clock_edges = 0;
  int          conversion_clocks = 0;

  function automatic string output_name(input int index);
    if (index < 10) return $sformatf("bits[%0d]", index);
    if (index == 10) return "term";
    if (index < 26) return $sformatf("trim%0d[%0d]", 8 + (index - 11) / 5, (index - 11) % 5);
    if (index < 29) return $sformatf("half[%0d]", index - 26);
    case (index)
      29:      return "cmp_en";
      30:      return "az";
      31:      return "strobe";
      default: return "done";
    endcase
  endfunction

  // Every change is checked 1 ps later, once its time step has settled, so
  // that the order of zero-delay updates within a step is not counted.
  always @(outputs or clk) begin
    #0.001;
    if (armed) begin
      checks++;
      for (int i = 0; i < 33; i++) begin
        if ($isunknown(outputs[i]) && !ever_unknown[i]) begin
          ever_unknown[i] = 1'b1;
          $display("unknown: %s at %.3f ns, outputs %b", output_name(i), $realtime, outputs);
        end
      end
    end
  end

  always @(posedge clk or negedge clk) if (armed) clock_edges++;
  always @(posedge clk) if (armed && done === 1'b1) conversion_clocks++;

  initial begin
    rst_n = 1'bx;
    cmp   = 1'bx;
    code  = 'x;

    // reset asserted between edges, every input still unknown
    #(3.3 * PERIOD);
    rst_n = 1'b0;
    armed = 1'b1;
    repeat (31) @(posedge clk);

    // release between edges; cmp is not read before the first decision, seven
    // clocks on, and code not before done, so both stay unknown for now
    #(0.55 * PERIOD);
    rst_n = 1'b1;
    repeat (6) @(posedge clk);

    // inputs driven, then through the calibration and into conversion
    #(0.75 * PERIOD);
    cmp  = 1'b0;
    code = 10'h2a5;
    fork
      forever @(negedge clk) begin
        cmp  = ~cmp;
        code = ~code;
      end
    join_none
    repeat (130) @(posedge clk);
    #(PERIOD / 4);

    $display("checks = %0d", checks);
    $display("clock_edges = %0d", clock_edges);
    $display("conversion_clocks = %0d", conversion_clocks);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
