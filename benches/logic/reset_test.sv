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

  // an output bit counts once, however many checks see it unknown
  task automatic check(input string moment);
    logic [32:0] unknown;
    for (int i = 0; i < 33; i++) unknown[i] = $isunknown(outputs[i]);
    ever_unknown |= unknown;
    $display("check %s: %0d unknown, outputs %b", moment, $countones(unknown), outputs);
  endtask

  task automatic wait_clocks(input int clocks);
    repeat (clocks) @(posedge clk);
    #(PERIOD / 4);
  endtask

  initial begin
    rst_n = 1'bx;
    cmp   = 1'bx;
    code  = 'x;

    // reset asserted between edges, every input still unknown
    #(3.3 * PERIOD);
    rst_n = 1'b0;
    #1;
    check("at reset");
    wait_clocks(1);
    check("reset, high phase");
    #(PERIOD / 2);
    check("reset, low phase");
    wait_clocks(30);
    check("reset, 31 clocks");

    // release between edges; cmp is not read before the first decision, seven
    // clocks on, and code not before done, so both stay unknown for now
    #(PERIOD * 0.3);
    rst_n = 1'b1;
    #1;
    check("at release");
    for (int clocks = 1; clocks <= 6; clocks++) begin
      wait_clocks(1);
      check($sformatf("release + %0d clocks", clocks));
      #(PERIOD / 2);
      check($sformatf("release + %0d clocks, low phase", clocks));
    end

    // inputs driven, then through the calibration and into conversion
    cmp  = 1'b0;
    code = 10'h2a5;
    fork
      forever @(negedge clk) cmp = ~cmp;
    join_none
    wait_clocks(130);
    check("release + 136 clocks");

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
