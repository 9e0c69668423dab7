// ---------------------------------------------------------------------------
// trim_sar.sv  Offset trim search of the comparator
// ---------------------------------------------------------------------------

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic       search,
  output logic       done,
  output logic [4:0] code
);

  localparam logic [4:0] CODE_MID    = 5'd16;
  localparam logic [1:0] DECIDE_STEP = 2'd2;

  logic       cmp_meta;
  logic       cmp_sync;
  logic       start_meta;
  logic       start_sync;
  logic       start_last;
  logic       start_rise;
  logic [4:0] trial_bit;
  logic [1:0] step;

  // ---------------------------------------------------------------------------
  // Comparator synchroniser
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Start synchroniser and edge
  // ---------------------------------------------------------------------------

  // A tester may drive start from its own clock, so start gets the same two
  // flops as the comparator before the edge detector fans it out.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_last <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      start_last <= start_sync;
    end
  end

  assign start_rise = start_sync & ~start_last;

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  // The answer to a trial reaches cmp_sync two edges after the trial is
  // applied, so each bit is decided on the third edge (step 2).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search    <= 1'b0;
      done      <= 1'b0;
      code      <= CODE_MID;
      trial_bit <= CODE_MID;
      step      <= 2'd0;
    end else if (!search) begin
      if (start_rise) begin
        search    <= 1'b1;
        done      <= 1'b0;
        code      <= CODE_MID;
        trial_bit <= CODE_MID;
        step      <= 2'd0;
      end
    end else if (step != DECIDE_STEP) begin
      step <= step + 2'd1;
    end else begin
      // keep on cmp low, clear on cmp high
      code      <= (cmp_sync ? code & ~trial_bit : code) | (trial_bit >> 1);
      trial_bit <= trial_bit >> 1;
      step      <= 2'd0;
      if (trial_bit[0]) begin
        search <= 1'b0;
        done   <= 1'b1;
      end
    end
  end

endmodule
