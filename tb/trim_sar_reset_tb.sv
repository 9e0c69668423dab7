// ---------------------------------------------------------------------------
// trim_sar_reset_tb.sv  Unknown-output check of the trim search reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar_reset_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam time HALF_PERIOD    = 100_000;
  localparam time SAMPLE_PERIOD  = 10_000;
  localparam int  NOISE_CYCLES   = 6;
  localparam int  RESET_CYCLES   = 6;
  localparam int  KNOWN_CYCLES   = 40;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic       search;
  logic       done;
  logic [4:0] code;

  logic [6:0] unknown_bits = '0;
  bit         armed        = 1'b0;
  bit         searched     = 1'b0;

  trim_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (start),
    .cmp    (cmp),
    .search (search),
    .done   (done),
    .code   (code)
  );

  // ---------------------------------------------------------------------------
  // Monitor
  // ---------------------------------------------------------------------------

  // Every output bit is sampled on each change and every 10 us once reset
  // is asserted. A bit counts once however often it is seen unknown.
  task automatic sample();
    logic [6:0] outputs;

    outputs = {search, done, code};
    for (int index = 0; index < 7; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        unknown_bits[index] = 1'b1;
  endtask

  always @(search or done or code)
    if (armed) sample();

  always #SAMPLE_PERIOD
    if (armed) sample();

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // pattern of 0, 1, x and z for the inputs before and during reset
  function automatic logic noise(int index);
    case (index % 4)
      0:       return 1'bx;
      1:       return 1'b1;
      2:       return 1'bz;
      default: return 1'b0;
    endcase
  endfunction

  initial begin
    int unknown_outputs;

    // unknown inputs, reset not yet asserted
    // rst_n only moves between x and z here, because a clean high with
    // clock edges would start a search and leave unreset flops known.
    clk   = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    cmp   = 1'bz;
    for (int index = 0; index < 2 * NOISE_CYCLES; index++) begin
      #HALF_PERIOD;
      clk   = noise(index);
      rst_n = (index % 2) ? 1'bz : 1'bx;
      start = noise(index + 2);
      cmp   = noise(index + 3);
    end

    // reset asserted, inputs still unknown or toggling
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    for (int index = 0; index < 2 * RESET_CYCLES; index++) begin
      #HALF_PERIOD;
      clk   = noise(index);
      start = noise(index + 1);
      cmp   = noise(index + 2);
    end

    // known inputs, then release between clock edges
    #HALF_PERIOD;
    clk   = 1'b0;
    start = 1'b0;
    cmp   = 1'b0;
    #HALF_PERIOD;
    clk = 1'b1;
    #HALF_PERIOD;
    clk   = 1'b0;
    rst_n = 1'b1;

    // one search with known inputs, changed on falling clock edges
    for (int cycle = 0; cycle < KNOWN_CYCLES; cycle++) begin
      #HALF_PERIOD;
      clk = 1'b1;
      #HALF_PERIOD;
      clk   = 1'b0;
      start = (cycle >= 2 && cycle < 4);
      cmp   = (cycle % 5 < 2);
      if (done === 1'b1)
        searched = 1'b1;
    end
    sample();

    unknown_outputs = $countones(unknown_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (!searched)
      $fatal(1, "no search finished after reset, so the outputs were never exercised");
    if (unknown_outputs != 0)
      $fatal(1, "output bits unknown after reset: search, done, code[4:0] = %b", unknown_bits);
    $finish;
  end

endmodule
