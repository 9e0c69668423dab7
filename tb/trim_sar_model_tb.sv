// ---------------------------------------------------------------------------
// trim_sar_model_tb.sv  Trim search against the error-and-noise model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar_model_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam time CLOCK_PERIOD     = 200_000;
  localparam time HALF_PERIOD      = 100_000;
  localparam time COMPARATOR_DELAY = 1_000;
  localparam int  CODES            = 32;
  localparam int  CODE_MID         = 16;
  localparam int  BITS             = 5;
  localparam int  CYCLES_PER_BIT   = 3;
  localparam int  START_EDGES      = 3;
  localparam int  RESET_CYCLES     = 3;
  localparam int  IDLE_CYCLES      = 4;
  localparam int  HOLD_CYCLES      = 6;
  localparam int  RETRIGGER_CYCLE  = 7;
  localparam int  STYLES           = 4;
  localparam int  SKEWS            = 7;
  localparam int  CASE_LIMIT       = 100_000;
  localparam int  REPORT_LIMIT     = 20;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp   = 1'b0;
  logic       search;
  logic       done;
  logic [4:0] code;

  string       case_condition[];
  real         case_raw_uv[];
  int          case_code[];
  logic [31:0] case_high[];
  logic [31:0] case_low[];

  int case_count = 0;
  int current    = -1;
  bit forcing    = 1'b0;
  bit forced     = 1'b0;
  int failures   = 0;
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
  // Comparator from the model's table
  // ---------------------------------------------------------------------------

  function automatic logic model_out(int index, logic [4:0] trim, logic half_step);
    logic [31:0] decisions;

    if (index < 0)
      return 1'b0;
    decisions = half_step ? case_high[index] : case_low[index];
    return decisions[trim];
  endfunction

  // OUT answers the code and SEARCH applied now, 1 us late, so its edges
  // never coincide with a clock edge.
  always @(current or code or search or forcing or forced)
    cmp <= #COMPARATOR_DELAY (forcing ? forced : model_out(current, code, search));

  // ---------------------------------------------------------------------------
  // Case file
  // ---------------------------------------------------------------------------

  task automatic reject(string path, int line_number, string reason);
    $display("FAIL case file %s line %0d: %s", path, line_number, reason);
    $fatal(1, "the case file cannot be read, so no case was run");
  endtask

  function automatic bit is_whole(string text);
    if (text.len() == 0 || text.len() > 9)
      return 1'b0;
    for (int index = 0; index < text.len(); index++)
      if (text[index] < "0" || text[index] > "9")
        return 1'b0;
    return 1'b1;
  endfunction

  // sign, digits, a point and digits, as the case writer prints microvolts
  function automatic bit is_microvolts(string text);
    int point = -1;

    if (text.len() < 4 || (text[0] != "+" && text[0] != "-"))
      return 1'b0;
    for (int index = 1; index < text.len(); index++) begin
      if (text[index] == ".") begin
        if (point >= 0)
          return 1'b0;
        point = index;
      end else if (text[index] < "0" || text[index] > "9")
        return 1'b0;
    end
    return point > 1 && point < text.len() - 1;
  endfunction

  // bit n of the result is OUT at code n, and bit 32 is set for a bad word
  function automatic logic [32:0] decisions_of(string text);
    logic [32:0] value;

    value = '0;
    if (text.len() != CODES)
      return {1'b1, 32'b0};
    for (int index = 0; index < CODES; index++) begin
      if (text[index] == "1")
        value[index] = 1'b1;
      else if (text[index] != "0")
        return {1'b1, 32'b0};
    end
    return value;
  endfunction

  // Every field is read as a word and checked whole, because %d stops
  // quietly at the first bad character and Icarus atoi() drops a minus.
  task automatic read_cases(string path);
    string       line;
    string       index_word;
    string       condition;
    string       raw_word;
    string       code_word;
    string       high_word;
    string       low_word;
    string       extra_word;
    string       magnitude;
    logic [32:0] high;
    logic [32:0] low;
    int          descriptor;
    int          line_number;
    int          fields;
    int          index;
    real         raw;

    descriptor = $fopen(path, "r");
    if (descriptor == 0)
      reject(path, 0, "missing or unreadable");

    line_number = 0;
    index = -1;
    while ($fgets(line, descriptor)) begin
      line_number++;
      fields = $sscanf(line, "%s %s %s %s %s %s %s", index_word, condition, raw_word,
                       code_word, high_word, low_word, extra_word);
      if (fields <= 0 || index_word[0] == "#")
        continue;

      // header
      if (index < 0) begin
        if (fields != 2 || index_word != "cases" || !is_whole(condition))
          reject(path, line_number, "expected 'cases N' before the first case");
        case_count = condition.atoi();
        if (case_count < 1 || case_count > CASE_LIMIT)
          reject(path, line_number, $sformatf("case count %0d out of range", case_count));
        case_condition = new[case_count];
        case_raw_uv    = new[case_count];
        case_code      = new[case_count];
        case_high      = new[case_count];
        case_low       = new[case_count];
        index = 0;
        continue;
      end

      // one case
      if (index >= case_count)
        reject(path, line_number, $sformatf("more cases than the header's %0d", case_count));
      if (fields != 6)
        reject(path, line_number, $sformatf("%0d fields where a case has 6", fields));
      if (!is_whole(index_word) || index_word.atoi() != index)
        reject(path, line_number, $sformatf("index '%s' where %0d was due", index_word, index));
      if (!is_microvolts(raw_word))
        reject(path, line_number, $sformatf("raw offset '%s' is not a number of microvolts", raw_word));
      if (!is_whole(code_word) || code_word.atoi() > CODES - 1)
        reject(path, line_number, $sformatf("model code '%s' is not 0 to 31", code_word));
      high = decisions_of(high_word);
      low  = decisions_of(low_word);
      if (high[32])
        reject(path, line_number, "decisions with SEARCH high are not 32 zeros and ones");
      if (low[32])
        reject(path, line_number, "decisions with SEARCH low are not 32 zeros and ones");

      magnitude = raw_word.substr(1, raw_word.len() - 1);
      raw = magnitude.atoreal();
      case_condition[index] = condition;
      case_raw_uv[index]    = raw_word[0] == "-" ? -raw : raw;
      case_code[index]      = code_word.atoi();
      case_high[index]      = high[31:0];
      case_low[index]       = low[31:0];
      index++;
    end
    $fclose(descriptor);

    if (index < 0)
      reject(path, line_number, "no 'cases N' header");
    if (index != case_count)
      reject(path, line_number, $sformatf("file ends after %0d of %0d cases", index, case_count));
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic check(bit condition, string what);
    if (!condition) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL case %0d (%s, raw %0.3f uV) cycle %0d: %s (search %b, done %b, code %0d)",
                 current, case_condition[current], case_raw_uv[current], cycle, what,
                 search, done, code);
    end
  endtask

  // start changes half a cycle away from the edge that samples it
  task automatic next_cycle(bit start_level);
    @(negedge clk);
    start = start_level;
    @(posedge clk);
    #1;
  endtask

  function automatic int skew_ns(int index);
    case (index)
      0:       return -99_999;
      1:       return -50_000;
      2:       return -1;
      3:       return 0;
      4:       return 1;
      5:       return 50_000;
      default: return 99_999;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Start of a search
  // ---------------------------------------------------------------------------

  task automatic raise_start(bit held);
    next_cycle(1'b1);
    for (int edge_index = 1; edge_index < START_EDGES; edge_index++) begin
      check(search === 1'b0, "search waits for the start synchroniser");
      next_cycle(held);
    end
  endtask

  // start rises skew ns from a clock edge, before it when negative. At a
  // skew of 0 the edge may or may not see it, so one edge less is allowed.
  task automatic raise_start_skewed(int skew);
    int edges;

    @(negedge clk);
    #(HALF_PERIOD + skew);
    start = 1'b1;
    edges = 0;
    while (search !== 1'b1 && edges <= START_EDGES) begin
      @(posedge clk);
      #1;
      edges++;
    end
    if (skew == 0)
      check(edges == START_EDGES || edges == START_EDGES - 1,
            $sformatf("search rises %0d edges after start at the edge", edges));
    else
      check(edges == START_EDGES,
            $sformatf("search rises %0d edges after start at a skew of %0d ns", edges, skew));
  endtask

  // ---------------------------------------------------------------------------
  // One case
  // ---------------------------------------------------------------------------

  // Styles by index: start pulsed, start held, start pulsed again during
  // the search, and start moved across the clock edge, pulsed or held.
  task automatic run_case(int index);
    int         style;
    int         since_start;
    int         expected;
    int         trial;
    bit         held;
    bit         retrigger;

    style     = index % STYLES;
    held      = style == 1 || (style == 3 && (index / STYLES) % 2 == 1);
    retrigger = style == 2;
    expected  = case_code[index];
    current   = index;

    if (style == 3)
      raise_start_skewed(skew_ns((index / STYLES) % SKEWS));
    else
      raise_start(held);
    check(search === 1'b1, "search rises at the third edge that sees start high");
    check(done === 1'b0, "done falls when a search starts");

    // trials, each bit from the model's own code
    since_start = 0;
    for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
      trial = (expected & ~((2 << bit_index) - 1)) | (1 << bit_index);
      for (int step = 0; step < CYCLES_PER_BIT; step++) begin
        check(search === 1'b1 && done === 1'b0,
              $sformatf("search high and done low for bit %0d", bit_index));
        check(code === trial[4:0], $sformatf("trial %0d for bit %0d", trial, bit_index));
        since_start++;
        next_cycle(held || (retrigger && since_start == RETRIGGER_CYCLE));
      end
    end

    // result
    check(search === 1'b0, "search falls when bit 0 is decided");
    check(done === 1'b1, "done rises when bit 0 is decided");
    check(code === expected[4:0], $sformatf("model code %0d after the search", expected));

    // hold, with OUT from the table, then forced high and low
    for (int hold = 0; hold < HOLD_CYCLES; hold++) begin
      forcing = hold >= HOLD_CYCLES / 3;
      forced  = hold < 2 * HOLD_CYCLES / 3;
      next_cycle(held);
      check(search === 1'b0, "no new search while start is held or low");
      check(done === 1'b1, "done held after the search");
      check(code === expected[4:0], "code held after the search");
    end
    forcing = 1'b0;

    // start must fall before the next search can start
    for (int idle = 0; idle < IDLE_CYCLES; idle++) begin
      next_cycle(1'b0);
      check(search === 1'b0 && done === 1'b1 && code === expected[4:0], "result held while start is low");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    string path;

    if (!$value$plusargs("cases=%s", path) || path.len() == 0)
      $fatal(1, "+cases=<case file> is required");
    read_cases(path);

    // reset
    repeat (RESET_CYCLES) next_cycle(1'b0);
    @(negedge clk);
    rst_n = 1'b1;
    for (int idle = 0; idle < IDLE_CYCLES; idle++) begin
      next_cycle(1'b0);
      if (!(code === 5'd16 && search === 1'b0 && done === 1'b0)) begin
        failures++;
        $display("FAIL cycle %0d: reset state (search %b, done %b, code %0d)", cycle, search, done, code);
      end
    end

    for (int index = 0; index < case_count; index++)
      run_case(index);

    $display("cases = %0d", case_count);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
