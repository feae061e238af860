// Self-checking testbench of tilvox_trim around a behavioural chain and slicer.
`timescale 1ns / 1ps
module tilvox_trim_tb;

  localparam real CLK_PERIOD     = 100_000.0;  // ns, 10 kHz
  localparam real SETTLE_TIME    = 60_000.0;   // ns from a code change to DOUT
  localparam real LSB_UV         = 150.0;
  localparam real HYSTERESIS_UV  = 2.0;        // slicer, referred to the input
  localparam real MARGIN_UV      = 5.0;        // distance of a case from a code boundary
  localparam int  MID_CODE       = 32;
  localparam int  SETTLE_CYCLES  = 4;
  localparam int  DECIDE_EDGE    = 3;
  localparam int  SEARCH_CYCLES  = 22;
  localparam int  ACQUIRE_CYCLES = 64;
  localparam int  LOAD_EDGE      = 3;
  localparam int  SYNC_EDGES     = 3;          // latest edge at which a synchronised input may act
  localparam int  LOAD_HOLD_MAX  = 8;          // hold after a load, not given by the port table
  localparam int  MAX_CYCLES     = 100_000;
  localparam int  MAX_MESSAGES   = 60;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_start = 1'b0;
  logic       trim_load = 1'b0;
  logic [5:0] trim_in = 6'd0;
  logic       dout = 1'b0;
  wire  [5:0] code;
  wire        hold;
  wire        fast;
  wire        trim_done;

  tilvox_trim dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .trim_start(trim_start),
      .trim_load (trim_load),
      .trim_in   (trim_in),
      .dout      (dout),
      .code      (code),
      .hold      (hold),
      .fast      (fast),
      .trim_done (trim_done)
  );

  // COUNTS
  int    failures = 0;
  int    checks = 0;
  int    cases = 0;
  int    searches = 0;
  int    loads = 0;
  int    resets = 0;
  int    wrong_codes = 0;
  string case_name = "start";

  // CLOCK
  // The generator keeps its grid while stopped, so edges resume in phase.
  logic clock_enable = 1'b1;
  int   edges = 0;

  always #(CLK_PERIOD / 2) if (clock_enable) clk = ~clk;

  always @(posedge clk) begin
    edges++;
    if (edges > MAX_CYCLES) begin
      $display("FAIL cycle limit of %0d reached", MAX_CYCLES);
      $display("failures = %0d", failures + 1);
      $fatal(1, "cycle limit");
    end
  end

  // CHAIN AND SLICER
  // A higher code pulls the residual down, and DOUT high keeps the trial bit,
  // as in the DAC and the search benches.
  real offset_uv = 0.0;
  real residual_uv = 0.0;

  function automatic real residual_at(real offset, int code_value);
    return offset - (code_value - MID_CODE) * LSB_UV;
  endfunction

  always @(code or offset_uv) residual_uv <= #(SETTLE_TIME) residual_at(offset_uv, code);

  always @(residual_uv) begin
    if (residual_uv > HYSTERESIS_UV / 2) dout = 1'b1;
    else if (residual_uv < -HYSTERESIS_UV / 2) dout = 1'b0;
  end

  // EXPECTED CODE
  // The largest code whose residual is still above zero, so the residual lies
  // within one LSB on the side that leaves DOUT high; 0 if there is none.
  function automatic int expected_code(real offset);
    int best = 0;
    for (int value = 0; value < 64; value++)
      if (residual_at(offset, value) > 0.0) best = value;
    return best;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= MAX_MESSAGES) $display("FAIL %s, edge %0d: %s", case_name, edges, message);
  endtask

  task automatic begin_case(string name);
    case_name = name;
    cases++;
  endtask

  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic at_mid_cycle();
    @(negedge clk);
  endtask

  function automatic string outputs();
    return $sformatf("code %0d hold %b fast %b trim_done %b", code, hold, fast, trim_done);
  endfunction

  // INVARIANTS
  // Checked after every edge and on every output change. Icarus 13 gives
  // $isunknown of a concatenation as 1, so the reduction XOR stands in for it.
  logic clock_stopped = 1'b0;

  always @(posedge clk) begin
    #1;
    checks++;
    if ((^{code, hold, fast, trim_done}) === 1'bx) fail({"unknown output: ", outputs()});
    else if (trim_done && (hold || fast)) fail({"TRIM_DONE with hold or fast: ", outputs()});
    else if (hold && fast) fail({"hold and fast together: ", outputs()});
  end

  always @(code or hold or fast or trim_done)
    if (clock_stopped) fail({"output moved with CLK stopped: ", outputs()});

  // RELEASE AND ACQUISITION
  // Hold must stay high before earliest and fall by latest (edge numbers). Fast
  // then runs for exactly ACQUIRE_CYCLES edges and TRIM_DONE rises as it falls.
  // Only window_edges edges of the window are followed, for a case that ends it early.
  task automatic expect_release(int earliest, int latest, logic [5:0] final_code,
                                int window_edges = ACQUIRE_CYCLES);
    int released;
    bit window_ok;

    released = 0;
    forever begin
      if (hold === 1'b0) begin
        released = edges;
        break;
      end
      if (edges >= latest) break;
      next_edge();
    end

    checks++;
    if (released == 0) begin
      fail($sformatf("hold still high %0d edges after the earliest release", latest - earliest + 1));
      return;
    end
    if (released < earliest)
      fail($sformatf("hold low at edge %0d, before the earliest release at edge %0d", released, earliest));

    window_ok = 1'b1;
    for (int index = 0; index < window_edges; index++) begin
      if (index > 0) next_edge();
      checks++;
      if (window_ok && (fast && !hold && !trim_done && code == final_code) !== 1'b1) begin
        fail($sformatf("edge %0d of the acquisition window: %s", index + 1, outputs()));
        window_ok = 1'b0;
      end
    end
    if (window_edges < ACQUIRE_CYCLES) return;

    next_edge();
    checks++;
    if ((trim_done && !fast && !hold && code == final_code) !== 1'b1)
      fail({"after the acquisition window: ", outputs()});
    repeat (3) begin
      next_edge();
      checks++;
      if ((trim_done && !fast && !hold && code == final_code) !== 1'b1) begin
        fail({"TRIM_DONE not kept: ", outputs()});
        break;
      end
    end
  endtask

  // RESET
  // RST_N acts at once and is released at mid-cycle; the window follows.
  task automatic reset_part(int low_cycles, int window_edges = ACQUIRE_CYCLES);
    int rise;
    resets++;
    rst_n = 1'b0;
    #1;
    checks++;
    if ((code == MID_CODE && hold && !fast && !trim_done) !== 1'b1) fail({"at RST_N low: ", outputs()});
    repeat (low_cycles) begin
      next_edge();
      checks++;
      if ((code == MID_CODE && hold && !fast && !trim_done) !== 1'b1) fail({"with RST_N low: ", outputs()});
    end
    at_mid_cycle();
    rst_n = 1'b1;
    rise = edges;
    expect_release(rise + 1, rise + SYNC_EDGES, 6'(MID_CODE), window_edges);
  endtask

  // SEARCH
  int start_periods;
  int start_fall_edge;  // first edge that samples TRIM_START low
  int load_periods;

  // TRIM_START rises at mid-cycle and falls after start_cycles periods. Hold
  // and code 32 come on the search's first edge, then every edge is compared
  // with the successive approximation that the slicer's ideal decisions give.
  task automatic search(real offset, int start_cycles, int window_edges = ACQUIRE_CYCLES,
                        int reset_after = 0);
    int rise;
    int first;
    int bit_index;
    int trial;
    int earliest;
    int target;
    logic [5:0] expected;
    bit trajectory_ok;

    searches++;
    checks++;
    for (int value = 0; value < 64; value++)
      if (residual_at(offset, value) > -HYSTERESIS_UV && residual_at(offset, value) < HYSTERESIS_UV)
        fail($sformatf("case offset %0.1f uV lies inside the hysteresis at code %0d", offset, value));
    offset_uv = offset;
    repeat (2) next_edge();

    at_mid_cycle();
    trim_start = 1'b1;
    rise = edges;
    start_periods = start_cycles;
    start_fall_edge = 0;
    fork
      begin
        repeat (start_periods) @(negedge clk);
        trim_start = 1'b0;
        start_fall_edge = edges + 1;
      end
    join_none

    first = 0;
    while (edges < rise + SYNC_EDGES) begin
      next_edge();
      if (hold === 1'b1) begin
        first = edges;
        break;
      end
    end
    checks++;
    if (first == 0) begin
      fail($sformatf("no hold within %0d edges of TRIM_START", SYNC_EDGES));
      wait (!trim_start);
      return;
    end
    checks++;
    if ((code == MID_CODE && !fast && !trim_done) !== 1'b1) fail({"search start: ", outputs()});

    expected = 6'(MID_CODE);
    trial = MID_CODE;
    bit_index = 5;
    trajectory_ok = 1'b1;
    for (int step = 1; step <= SEARCH_CYCLES; step++) begin
      next_edge();
      if (reset_after != 0 && step == reset_after) begin
        at_mid_cycle();
        wait (!trim_start);
        reset_part(3);
        return;
      end
      if (step >= SETTLE_CYCLES + DECIDE_EDGE &&
          (step - SETTLE_CYCLES) % DECIDE_EDGE == 0) begin
        expected[bit_index] = residual_at(offset, trial) > 0.0;
        if (bit_index > 0) expected[bit_index - 1] = 1'b1;
        bit_index--;
        trial = expected;
      end
      checks++;
      if (trajectory_ok && (code == expected && hold && !fast && !trim_done) !== 1'b1) begin
        fail($sformatf("search edge %0d, code %0d where %0d: %s", step, code, expected, outputs()));
        trajectory_ok = 1'b0;
      end
    end

    target = expected_code(offset);
    checks++;
    if (code !== 6'(target)) begin
      wrong_codes++;
      fail($sformatf("offset %0.1f uV ends at code %0d, residual %0.1f uV, where code %0d leaves %0.1f uV",
                     offset, code, residual_at(offset, code), target, residual_at(offset, target)));
    end

    // hold stays with TRIM_START high, however long
    while (trim_start) begin
      next_edge();
      if (!trim_start) break;
      checks++;
      if ((hold && !fast && !trim_done && code == 6'(target)) !== 1'b1) begin
        fail({"TRIM_START still high: ", outputs()});
        wait (!trim_start);
        break;
      end
    end
    earliest = first + SEARCH_CYCLES + 1;
    if (start_fall_edge > earliest) earliest = start_fall_edge;
    expect_release(earliest, earliest + SYNC_EDGES - 1, 6'(target), window_edges);
  endtask

  // LOAD
  // TRIM_IN must reach the code on the third edge after TRIM_LOAD rises, and
  // not before.
  task automatic load(logic [5:0] value, int load_cycles = LOAD_EDGE,
                      int window_edges = ACQUIRE_CYCLES);
    logic [5:0] previous;

    loads++;
    at_mid_cycle();
    trim_in = value;
    trim_load = 1'b1;
    previous = code;
    load_periods = load_cycles;
    fork
      begin
        repeat (load_periods) @(negedge clk);
        trim_load = 1'b0;
      end
    join_none

    for (int step = 1; step < LOAD_EDGE; step++) begin
      next_edge();
      checks++;
      if (code !== previous) fail($sformatf("load edge %0d: code %0d before the third edge", step, code));
    end
    next_edge();
    checks++;
    if ((code == value && hold && !fast && !trim_done) !== 1'b1)
      fail($sformatf("third edge of the load of %0d: %s", value, outputs()));
    expect_release(edges + 1, edges + LOAD_HOLD_MAX, value, window_edges);
    wait (!trim_load);
  endtask

  // CLOCK STOP
  // With TRIM_DONE high, CLK is stopped in either phase while DOUT and TRIM_IN
  // move, then restarted; no output may change.
  task automatic clock_stop(bit stop_high);
    logic [5:0] kept;
    kept = code;
    checks++;
    if (trim_done !== 1'b1) fail({"TRIM_DONE low before the clock stop: ", outputs()});
    if (stop_high) @(posedge clk);
    else @(negedge clk);
    clock_enable = 1'b0;
    #1 clock_stopped = 1'b1;
    for (int step = 0; step < 40; step++) begin
      #(CLK_PERIOD * 2.5);
      offset_uv = (step % 2) ? 400.0 : -400.0;
      trim_in = 6'(step * 7);
    end
    #(CLK_PERIOD * 2.25);
    clock_stopped = 1'b0;
    clock_enable = 1'b1;
    repeat (5) begin
      next_edge();
      checks++;
      if ((trim_done && code == kept && !hold && !fast) !== 1'b1) begin
        fail({"after the clock restart: ", outputs()});
        break;
      end
    end
  endtask

  // CASES
  real boundary;
  real saturating[8] = '{4800.0, 5000.0, 10000.0, 50000.0, -4805.0, -5000.0, -10000.0, -50000.0};
  int  held_cycles[4] = '{22, 30, 60, 200};
  real held_offsets[4] = '{-2137.0, -1130.0, 2083.0, 3541.0};

  initial begin
    $display("logic bench: settle %0.0f us, hysteresis %0.1f uV, margin %0.1f uV",
             SETTLE_TIME / 1000.0, HYSTERESIS_UV, MARGIN_UV);

    begin_case("power-up reset");
    reset_part(5);

    // every boundary of the 64 codes, both sides
    for (int upper = 1; upper < 64; upper++) begin
      boundary = (upper - MID_CODE) * LSB_UV;
      begin_case($sformatf("boundary %0d/%0d above", upper - 1, upper));
      search(boundary + MARGIN_UV, 3);
      begin_case($sformatf("boundary %0d/%0d below", upper - 1, upper));
      search(boundary - MARGIN_UV, 3);
    end

    // beyond the range
    foreach (saturating[index]) begin
      begin_case($sformatf("offset %0.0f uV beyond the range", saturating[index]));
      search(saturating[index], 3);
    end

    // load after reset, during and after the reset's window
    for (int value = 0; value < 64; value++) begin
      begin_case($sformatf("load %0d after reset", value));
      reset_part(2, (value % 2) ? 2 + value % 30 : ACQUIRE_CYCLES);
      load(6'(value), LOAD_EDGE + value % 4);
    end

    // reset in the middle of a search, at every edge of it
    for (int step = 1; step <= SEARCH_CYCLES; step++) begin
      begin_case($sformatf("reset at search edge %0d", step));
      search(-1666.0 + 99.0 * step, 3, ACQUIRE_CYCLES, step);
      begin_case($sformatf("search after the reset at edge %0d", step));
      search(843.0 - 73.0 * step, 3);
    end

    // TRIM_START held high after the search
    foreach (held_cycles[index]) begin
      begin_case($sformatf("TRIM_START high for %0d cycles", held_cycles[index]));
      search(held_offsets[index], held_cycles[index]);
    end

    // a search started inside the acquisition window, and a load after it
    begin_case("search in the window");
    search(1203.0, 3, 10);
    search(-733.0, 3);
    begin_case("load after a search");
    load(6'd9);
    begin_case("search after a load");
    search(2402.0, 3);

    // CLK stopped with TRIM_DONE high
    begin_case("CLK stopped low");
    search(-307.0, 3);
    clock_stop(1'b0);
    begin_case("CLK stopped high");
    load(6'd44);
    clock_stop(1'b1);

    $display("cases = %0d", cases);
    $display("searches = %0d", searches);
    $display("loads = %0d", loads);
    $display("resets = %0d", resets);
    $display("wrong_codes = %0d", wrong_codes);
    $display("checks = %0d", checks);
    $display("cycles = %0d", edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
