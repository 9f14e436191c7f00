`timescale 1ns / 1ps

module pamlad_calibration #(
    parameter int REFERENCE_CLOCKS = 24,
    parameter int RELEASE_CLOCKS   = 1,
    parameter int SETTLE_CLOCKS    = 3,
    parameter int FINAL_STROBES    = 3,
    parameter int TRIM_BITS        = 5
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 above,
    output logic                 cmp_en,
    output logic                 az,
    output logic                 strobe,
    output logic                 term,
    output logic [9:0]           bits,
    output logic [2:0]           search_half,
    output logic [2:0][TRIM_BITS-1:0] trims,
    output logic                 done
);

  typedef enum logic [2:0] {
    REFERENCE,
    RELEASE,
    SETTLE,
    DECIDE,
    FINISH,
    IDLE
  } state_t;

  localparam int COUNT_BITS = $clog2(REFERENCE_CLOCKS + RELEASE_CLOCKS + SETTLE_CLOCKS + FINAL_STROBES);
  localparam int VOTE_BITS = $clog2(FINAL_STROBES + 1);
  localparam logic [TRIM_BITS-1:0] TRIM_MID = TRIM_BITS'(1) << (TRIM_BITS - 1);

  if (FINAL_STROBES % 2 == 0) begin : even_strobes
    $error("the fifth trial needs an odd number of strobes for a majority");
  end

  state_t                 state;
  logic [COUNT_BITS-1:0]  count;
  logic [2:0]             trial;
  logic [1:0]             branch;
  logic [VOTE_BITS-1:0]   votes;
  logic                   sampling;
  logic                   strobe_request;

  wire  [TRIM_BITS-1:0]   trial_mask = TRIM_BITS'(1) << trial;
  wire  [TRIM_BITS-1:0]   trim = trims[branch];
  wire                    last_branch = (branch == 2'd2);
  wire                    last_strobe = (count == COUNT_BITS'(FINAL_STROBES - 1));
  wire  [VOTE_BITS:0]     final_votes = (VOTE_BITS + 1)'(votes) + (VOTE_BITS + 1)'(above);
  wire                    majority_above = 2 * int'(final_votes) > FINAL_STROBES;

  // branch index 0, 1, 2 stands for b8, b9, b10
  function automatic logic [9:0] reference_bits(input logic [1:0] index);
    return 10'((1 << (7 + index)) - 1);
  endfunction

  function automatic logic [9:0] branch_bits(input logic [1:0] index);
    return 10'(1 << (7 + index));
  endfunction

  // The auto-zero stays closed through reset and opens on the edge that
  // releases the synchroniser, so b8's release clock follows at once.
  assign az = sampling | ~rst_n;

  // The latch is strobed in the second half of the decision clock only. It
  // resets in the first half, and the logic reads cmp on the rising edge.
  assign strobe = strobe_request & ~clk;

  // reset state is b8's reference phase, left through b8's release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= RELEASE;
      count          <= '0;
      trial          <= '0;
      branch         <= '0;
      votes          <= '0;
      trims          <= {3{TRIM_MID}};
      cmp_en         <= 1'b1;
      sampling       <= 1'b0;
      strobe_request <= 1'b0;
      term           <= 1'b1;
      bits           <= reference_bits(2'd0);
      search_half    <= '0;
      done           <= 1'b0;
    end else begin
      case (state)
        REFERENCE: begin
          if (count == COUNT_BITS'(REFERENCE_CLOCKS - 1)) begin
            state    <= RELEASE;
            count    <= '0;
            sampling <= 1'b0;
          end else begin
            count <= count + 1'b1;
          end
        end

        // first trial: branch alone, its own half at VREFL, trim MSB set
        RELEASE: begin
          if (count == COUNT_BITS'(RELEASE_CLOCKS - 1)) begin
            state               <= SETTLE;
            count               <= '0;
            term                <= 1'b0;
            bits                <= branch_bits(branch);
            search_half[branch] <= 1'b1;
            trial               <= 3'(TRIM_BITS - 1);
            trims[branch]       <= TRIM_MID;
          end else begin
            count <= count + 1'b1;
          end
        end

        SETTLE: begin
          if (count == COUNT_BITS'(SETTLE_CLOCKS - 1)) begin
            state          <= DECIDE;
            count          <= '0;
            strobe_request <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        // above is the latch's decision of the clock that ends here
        DECIDE: begin
          if (trial != 3'd0) begin
            state          <= SETTLE;
            strobe_request <= 1'b0;
            trial          <= trial - 1'b1;
            trims[branch]  <= (above ? trim & ~trial_mask : trim) | (trial_mask >> 1);
          end else if (!last_strobe) begin
            count <= count + 1'b1;
            votes <= votes + VOTE_BITS'(above);
          end else begin
            strobe_request      <= 1'b0;
            count               <= '0;
            votes               <= '0;
            trims[branch]       <= majority_above ? trim & ~trial_mask : trim;
            search_half[branch] <= 1'b0;
            if (last_branch) begin
              state  <= FINISH;
              bits   <= '0;
              cmp_en <= 1'b0;
            end else begin
              state    <= REFERENCE;
              branch   <= branch + 1'b1;
              sampling <= 1'b1;
              term     <= 1'b1;
              bits     <= reference_bits(branch + 1'b1);
            end
          end
        end

        FINISH: begin
          state <= IDLE;
          done  <= 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule
