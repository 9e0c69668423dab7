// ---------------------------------------------------------------------------
// trim_sar_tb.sv  Self-checking testbench of the trim search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam time CLOCK_PERIOD     = 200_000;
  localparam time COMPARATOR_DELAY = 1_000;
  localparam int  LSB_UV           = 750;
  localparam int  CODE_MID         = 16;
  localparam int  CODE_MAX         = 31;
  localparam int  BITS             = 5;
  localparam int  CYCLES_PER_BIT   = 3;
  localparam int  RESET_CYCLES     = 3;
  localparam int  IDLE_CYCLES      = 4;
  localparam int  SWEEP_LIMIT_UV   = 10_000;
  localparam int  SWEEP_STEP_UV    = 250;
  localparam int  REPORT_LIMIT     = 20;
  localparam int  START_EDGES      = 3;
  localparam int  HALF_PERIOD      = 100_000;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp   = 1'b0;
  logic       search;
  logic       done;
  logic [4:0] code;

  int vos_uv     = 0;
  int start_skew = 0;
  bit skewed     = 1'b0;
  int failures   = 0;
  int searches   = 0;
  int cycle      = 0;

  trim_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (start),
    .cmp    (cmp),
    .search (search),
    .done   (done),
    .code   (code)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycle++;

  // ---------------------------------------------------------------------------
  // Comparator model
  // ---------------------------------------------------------------------------

  function automatic int residual_uv(int vos, int trim, bit half_step);
    return vos - (trim - CODE_MID) * LSB_UV + (half_step ? LSB_UV / 2 : 0);
  endfunction

  // The model answers the code and SEARCH applied now, 1 us late, so its
  // edges never coincide with a clock edge.
  always @(vos_uv or code or search)
    cmp <= #COMPARATOR_DELAY (residual_uv(vos_uv, code, search) < 0);

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic check(bit condition, string what);
    if (!condition) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL cycle %0d: %s (search %b, done %b, code %0d)",
                 cycle, what, search, done, code);
    end
  endtask

  // start changes half a cycle away from the edge that samples it
  task automatic next_cycle(bit start_level);
    @(negedge clk);
    start = start_level;
    @(posedge clk);
    #1;
  endtask

  // ---------------------------------------------------------------------------
  // One search
  // ---------------------------------------------------------------------------

  // Runs one search from a rise of start and checks every cycle of it
  // against the keep rule, then holds for hold_cycles with the comparator
  // forced both ways. The alternate style holds start on every second search.
  task automatic run_search(int vos, string style, bit retrigger, int hold_cycles);
    int kept;
    int trial;
    int residual;
    int since_start;
    bit held;
    bit level;

    searches++;
    held = (style == "held") || (style == "alternate" && searches % 2 == 0);
    vos_uv = vos;
    if (skewed)
      raise_start_skewed();
    else begin
      next_cycle(1'b1);
      for (int edge_index = 1; edge_index < START_EDGES; edge_index++) begin
        check(search === 1'b0, "search waits for the start synchroniser");
        next_cycle(held);
      end
    end
    check(search === 1'b1, "search rises at the third edge that sees start high");
    check(done === 1'b0, "done falls when a search starts");

    // trials
    kept = 0;
    since_start = 0;
    for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
      trial = kept | (1 << bit_index);
      for (int step = 0; step < CYCLES_PER_BIT; step++) begin
        check(search === 1'b1 && done === 1'b0,
              $sformatf("search high and done low for bit %0d", bit_index));
        check(code === trial[4:0],
              $sformatf("trial %0d applied for bit %0d", trial, bit_index));
        since_start++;
        level = held || (retrigger && since_start == 7);
        next_cycle(level);
      end
      if (residual_uv(vos, trial, 1'b1) >= 0)
        kept = trial;
    end

    // result
    residual = residual_uv(vos, kept, 1'b0);
    check(search === 1'b0, "search falls when bit 0 is decided");
    check(done === 1'b1, "done rises when bit 0 is decided");
    check(code === kept[4:0], $sformatf("code %0d after the search", kept));
    if (vos >= -(CODE_MID * LSB_UV + LSB_UV / 2) &&
        vos < (CODE_MAX - CODE_MID) * LSB_UV + LSB_UV / 2)
      check(residual >= -LSB_UV / 2 && residual < LSB_UV / 2,
            $sformatf("residual %0d uV within half a step", residual));
    if (held)
      $display("result search=%0d start=held vos_uv=%0d code=%0d residual_uv=%0d",
               searches, vos, code, residual_uv(vos, code, 1'b0));
    else
      $display("result search=%0d start=pulse vos_uv=%0d code=%0d residual_uv=%0d",
               searches, vos, code, residual_uv(vos, code, 1'b0));

    // hold
    for (int hold = 0; hold < hold_cycles; hold++) begin
      if (hold == hold_cycles / 3)
        vos_uv = 20_000;
      if (hold == 2 * hold_cycles / 3)
        vos_uv = -20_000;
      next_cycle(held);
      check(search === 1'b0, "no new search while start is held or low");
      check(done === 1'b1, "done held after the search");
      check(code === kept[4:0], "code held after the search");
    end
    vos_uv = vos;
  endtask

  // start rises start_skew ns from a clock edge, before it when negative.
  // At a skew of 0 the edge may or may not see it, so one edge less is allowed.
  task automatic raise_start_skewed();
    int edges;

    @(negedge clk);
    #(HALF_PERIOD + start_skew);
    start = 1'b1;
    edges = 0;
    while (search !== 1'b1 && edges <= START_EDGES) begin
      @(posedge clk);
      #1;
      edges++;
    end
    if (start_skew == 0)
      check(edges == START_EDGES || edges == START_EDGES - 1,
            $sformatf("search rises %0d edges after start at the edge", edges));
    else
      check(edges == START_EDGES,
            $sformatf("search rises %0d edges after start at a skew of %0d ns", edges, start_skew));
  endtask

  // start must fall before the next search can start
  task automatic release_start();
    for (int idle = 0; idle < IDLE_CYCLES; idle++) begin
      next_cycle(1'b0);
      check(search === 1'b0 && done === 1'b1, "done held while start is low");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Options
  // ---------------------------------------------------------------------------

  // A garbled number ends the run, because $value$plusargs would read it
  // as 0 and Icarus atoi() reads a leading minus as 0.
  task automatic integer_option(input string name, output bit found, output int value);
    string text;
    int    first;
    bit    valid;

    value = 0;
    found = $value$plusargs({name, "=%s"}, text);
    if (found) begin
      first = (text.len() > 0 && text[0] == "-") ? 1 : 0;
      valid = text.len() > first && text.len() - first <= 9;
      for (int index = first; index < text.len(); index++) begin
        if (text[index] < "0" || text[index] > "9")
          valid = 1'b0;
        value = 10 * value + (text[index] - "0");
      end
      if (!valid)
        $fatal(1, "+%s=%s is not a whole number", name, text);
      if (first == 1)
        value = -value;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    string style;
    int    vos_first;
    int    vos_second;
    int    count;
    int    hold_cycles;
    int    boundary;
    bit    found;
    bit    retrigger;
    bit    sweep;

    if (!$value$plusargs("start=%s", style) ||
        !(style == "pulse" || style == "held" || style == "alternate"))
      $fatal(1, "+start=pulse, +start=held or +start=alternate is required");
    retrigger = $test$plusargs("retrigger");
    sweep = $test$plusargs("sweep");
    integer_option("vos_uv", found, vos_first);
    if (!found && !sweep)
      $fatal(1, "+vos_uv=<microvolts> is required");
    integer_option("vos2_uv", found, vos_second);
    if (!found)
      vos_second = vos_first;
    integer_option("start_skew_ns", skewed, start_skew);
    if (skewed && (start_skew <= -HALF_PERIOD || start_skew >= HALF_PERIOD))
      $fatal(1, "+start_skew_ns must lie within half a clock period of the edge");
    integer_option("searches", found, count);
    if (!found)
      count = 1;
    integer_option("hold_cycles", found, hold_cycles);
    if (!found)
      hold_cycles = 60;
    if (count < 1 || hold_cycles < 3)
      $fatal(1, "+searches must be at least 1 and +hold_cycles at least 3");

    // reset
    repeat (RESET_CYCLES) next_cycle(1'b0);
    @(negedge clk);
    rst_n = 1'b1;
    for (int idle = 0; idle < IDLE_CYCLES; idle++) begin
      next_cycle(1'b0);
      check(code === 5'd16 && search === 1'b0 && done === 1'b0, "reset state");
    end

    if (sweep) begin
      // steps, then one microvolt either side of every step boundary
      for (int vos = -SWEEP_LIMIT_UV; vos <= SWEEP_LIMIT_UV; vos += SWEEP_STEP_UV) begin
        run_search(vos, style, retrigger, hold_cycles);
        release_start();
      end
      for (int step = -CODE_MID; step <= CODE_MAX - CODE_MID; step++) begin
        boundary = step * LSB_UV - LSB_UV / 2;
        if (boundary > -SWEEP_LIMIT_UV && boundary < SWEEP_LIMIT_UV) begin
          run_search(boundary - 1, style, retrigger, hold_cycles);
          release_start();
          run_search(boundary + 1, style, retrigger, hold_cycles);
          release_start();
        end
      end
    end else begin
      for (int index = 0; index < count; index++) begin
        run_search(index == 0 ? vos_first : vos_second, style, retrigger, hold_cycles);
        release_start();
      end
    end

    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
