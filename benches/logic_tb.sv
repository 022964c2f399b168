// ==========================================================================
// logic_tb.sv              Self-checking trim searches on the chip model
// ==========================================================================

`timescale 1ns/1ps

module logic_tb;

  // ---- Settings ------------------------------------------------------------

  localparam real PERIOD       = 200.0;   // ns, 5 MHz
  localparam int  SEED         = 7919;
  localparam int  PHASES       = 24;
  localparam int  RANDOM_RUNS  = 240;
  localparam int  REPEAT_RUNS  = 36;
  localparam int  READY_EDGES  = 41;      // rst_n release to ready, rising edges
  localparam int  STROBES      = 6;
  localparam int  EDGE_LIMIT   = 80;
  localparam int  AFTER_READY  = 2;
  localparam real SPAN_CODES   = 35.0;    // offsets drawn over +/- this many steps
  localparam real STEP_LOW_MV  = 0.5;
  localparam real STEP_HIGH_MV = 0.8;
  localparam real HALF_RATIO   = -0.5;

  // Count of READY_EDGES, from the first rising edge after rst_n rises:
  //   2   reset synchronizer, run_n rises after the second edge
  //   1   START raises trim, half and zero
  //   36  six bits of SHORT, four INTEGRATE and DECIDE, the last DECIDE
  //       dropping trim and half
  //   2   SETTLE, ready rises on the second of them

  // ---- Chip model ----------------------------------------------------------

  real  vinp, vinn, voutp, voutn, vcm, ibias, vdd, vss;
  logic clk, rst_n, fast, ready;

  overhold_model dut (.*);

  // ---- Clock ---------------------------------------------------------------

  // High while tracking, rising edges at 100 ns + k PERIOD.
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // ---- Book-keeping --------------------------------------------------------

  integer seed     = SEED;
  int     failures = 0;
  int     checks   = 0;
  int     strobes  = 0;
  real    phases [PHASES];
  string  label;

  bit     armed = 0;
  bit     unknown_code, unknown_half, unknown_trim, unknown_zero;
  bit     unknown_strobe, unknown_ready, unknown_voutp, unknown_voutn;

  always @(posedge dut.strobe) strobes++;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("%s: %s", label, what);
    end
  endtask

  // ---- Unknown outputs -----------------------------------------------------

  // A NaN is the real-valued outputs' only unknown.
  always @(dut.code or dut.half or dut.trim or dut.zero or dut.strobe or ready or
           voutp or voutn or clk) begin
    #0;
    if (armed) begin
      if ($isunknown(dut.code))   unknown_code   = 1;
      if ($isunknown(dut.half))   unknown_half   = 1;
      if ($isunknown(dut.trim))   unknown_trim   = 1;
      if ($isunknown(dut.zero))   unknown_zero   = 1;
      if ($isunknown(dut.strobe)) unknown_strobe = 1;
      if ($isunknown(ready))      unknown_ready  = 1;
      if (voutp != voutp)         unknown_voutp  = 1;
      if (voutn != voutn)         unknown_voutn  = 1;
    end
  end

  task automatic clear_unknowns();
    {unknown_code, unknown_half, unknown_trim, unknown_zero} = '0;
    {unknown_strobe, unknown_ready, unknown_voutp, unknown_voutn} = '0;
  endtask

  task automatic report_unknowns();
    check(!unknown_code,   "code was unknown");
    check(!unknown_half,   "half was unknown");
    check(!unknown_trim,   "trim was unknown");
    check(!unknown_zero,   "zero was unknown");
    check(!unknown_strobe, "strobe was unknown");
    check(!unknown_ready,  "ready was unknown");
    check(!unknown_voutp,  "voutp was not a number");
    check(!unknown_voutn,  "voutn was not a number");
  endtask

  // ---- Draws and the ideal code --------------------------------------------

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Untrimmed offset in code steps, kept 0.02 step clear of a decision.
  function automatic real draw_codes();
    real codes;
    do
      codes = uniform(-SPAN_CODES, SPAN_CODES);
    while (codes - $floor(codes) < 0.02 || $ceil(codes) - codes < 0.02);
    return codes;
  endfunction

  // The code nearest 31.5 - offset/step, from this bench's own parameters.
  // With the half element at -0.5 step the search ends on the largest code
  // c with offset + (c - 32) step <= 0, so a tie rounds up.
  function automatic int ideal_code(input real offset_mv, input real step_mv);
    real nearest;
    nearest = $floor(31.5 - offset_mv / step_mv + 0.5);
    if (nearest < 0.0)  return 0;
    if (nearest > 63.0) return 63;
    return int'(nearest);
  endfunction

  // ---- Reset ---------------------------------------------------------------

  // rst_n falls phase ns after the next rising edge, and the reset state
  // must be there 1 ns later.
  task automatic assert_reset(input real phase);
    @(posedge clk);
    #(phase);
    drop_reset();
  endtask

  task automatic drop_reset();
    rst_n = 1'b0;
    #1;
    check(dut.code === 6'd32 && dut.half === 1'b1 && dut.trim === 1'b0 &&
          dut.zero === 1'b0 && dut.strobe === 1'b0 && ready === 1'b0,
          $sformatf("reset state wrong: code %0d half %b trim %b zero %b strobe %b ready %b",
                    dut.code, dut.half, dut.trim, dut.zero, dut.strobe, ready));
  endtask

  // The flip-edge jump is set to the whole held value, so the model's hold
  // lands on it at once and its integrator stops after one step. The search
  // never reads the hold, and the hold's settling is judged elsewhere.
  task automatic set_case(input int range, input real offset_mv, input real step_mv);
    fast                    = range[0];
    dut.offset_mv[range]    = offset_mv;
    dut.trim_step_mv[range] = step_mv;
    dut.half_ratio[range]   = HALF_RATIO;
    dut.jump[range]         = 1.0;
    dut.comparator_mv       = 0.0;
  endtask

  // ---- One search ----------------------------------------------------------

  // Called with rst_n low and the case set. Releases rst_n phase ns after a
  // rising edge and checks the search through AFTER_READY edges past ready.
  task automatic search(input real offset_mv, input real step_mv, input real phase);
    int   edges;
    int   expected;
    logic [5:0] final_code;

    expected = ideal_code(offset_mv, step_mv);
    @(posedge clk);
    #(phase);
    rst_n   = 1'b1;
    strobes = 0;

    edges = 0;
    while (ready !== 1'b1 && edges < EDGE_LIMIT) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(ready === 1'b1, $sformatf("no ready within %0d rising edges", EDGE_LIMIT));
    if (ready !== 1'b1) return;

    final_code = dut.code;
    check(edges == READY_EDGES,
          $sformatf("ready after %0d rising edges, expected %0d", edges, READY_EDGES));
    check(strobes == STROBES,
          $sformatf("%0d strobes before ready, expected %0d", strobes, STROBES));
    check(final_code === expected[5:0],
          $sformatf("final code %0d, expected %0d", final_code, expected));

    for (int edge_count = 0; edge_count <= AFTER_READY; edge_count++) begin
      if (edge_count > 0) begin
        @(posedge clk);
        #1;
      end
      check(dut.half === 1'b0, $sformatf("half is %b %0d edges after ready", dut.half, edge_count));
      check(dut.trim === 1'b0, $sformatf("trim is %b %0d edges after ready", dut.trim, edge_count));
      check(dut.zero === 1'b0 && dut.strobe === 1'b0,
            $sformatf("zero %b strobe %b %0d edges after ready", dut.zero, dut.strobe, edge_count));
      check(ready === 1'b1 && dut.code === final_code,
            $sformatf("ready %b code %0d %0d edges after ready", ready, dut.code, edge_count));
    end
  endtask

  task automatic describe(input string kind, input int number, input int range,
                          input real offset_mv, input real step_mv, input real phase);
    label = $sformatf("%s %0d (%s range, step %.3f mV, offset %.3f mV, release %.1f ns after a rising edge)",
                      kind, number, range ? "fast" : "slow", step_mv, offset_mv, phase);
  endtask

  // ---- Cases ---------------------------------------------------------------

  // Offsets in code steps around both clamps and the middle code.
  real edge_codes [] = '{-34.3, -32.6, -31.6, -31.4, -30.6, -0.7, -0.3, 0.3, 0.7,
                         30.6, 31.4, 31.6, 32.6, 34.3};

  initial begin : cases
    int   range;
    real  step_mv;
    real  offset_mv;
    real  phase;
    int   stop_edges;

    // Release phases, none on a clock edge
    for (int k = 0; k < PHASES - 4; k++)
      phases[k] = (k + 0.5) * PERIOD / (PHASES - 4);
    phases[PHASES - 4] = 0.1;
    phases[PHASES - 3] = PERIOD / 2.0 - 0.1;
    phases[PHASES - 2] = PERIOD / 2.0 + 0.1;
    phases[PHASES - 1] = PERIOD - 0.1;

    vdd   = 1.8;
    vss   = 0.0;
    vcm   = 0.9;
    vinp  = 0.9;
    vinn  = 0.9;
    ibias = 10.0e-6;
    fast  = 1'b1;

    // Power-up reset
    label = "power-up";
    #5;
    rst_n = 1'b0;
    #1;
    armed = 1;

    // Clamps and the middle code
    foreach (edge_codes[k]) begin
      range     = k % 2;
      step_mv   = (k % 4 < 2) ? STEP_HIGH_MV : STEP_LOW_MV;
      offset_mv = edge_codes[k] * step_mv;
      phase     = phases[(5 * k) % PHASES];
      describe("edge case", k, range, offset_mv, step_mv, phase);
      clear_unknowns();
      if (k > 0) assert_reset(phases[(5 * k + 11) % PHASES]);
      set_case(range, offset_mv, step_mv);
      search(offset_mv, step_mv, phase);
      report_unknowns();
    end

    // Fixed-seed draws over the trim range and past both clamps
    for (int k = 0; k < RANDOM_RUNS; k++) begin
      range     = $unsigned($random(seed)) % 2;
      step_mv   = uniform(STEP_LOW_MV, STEP_HIGH_MV);
      offset_mv = draw_codes() * step_mv;
      phase     = phases[k % PHASES];
      describe("search", k, range, offset_mv, step_mv, phase);
      clear_unknowns();
      assert_reset(phases[(k + 7) % PHASES]);
      set_case(range, offset_mv, step_mv);
      search(offset_mv, step_mv, phase);
      report_unknowns();
    end

    // rst_n asserted again in the middle of a search
    for (int k = 0; k < REPEAT_RUNS; k++) begin
      range      = $unsigned($random(seed)) % 2;
      step_mv    = uniform(STEP_LOW_MV, STEP_HIGH_MV);
      offset_mv  = draw_codes() * step_mv;
      stop_edges = 3 + k % (READY_EDGES - 5);
      label = $sformatf("interrupted search %0d (stopped %0d edges after release)", k, stop_edges);
      clear_unknowns();
      assert_reset(phases[(3 * k + 1) % PHASES]);
      set_case(range, offset_mv, step_mv);
      @(posedge clk);
      #(phases[(3 * k + 5) % PHASES]);
      rst_n = 1'b1;
      repeat (stop_edges) @(posedge clk);
      #(phases[(3 * k + 9) % PHASES]);
      check(ready === 1'b0 && dut.trim === 1'b1,
            $sformatf("not searching %0d edges after release (trim %b ready %b)",
                      stop_edges, dut.trim, ready));
      drop_reset();

      range     = $unsigned($random(seed)) % 2;
      step_mv   = uniform(STEP_LOW_MV, STEP_HIGH_MV);
      offset_mv = draw_codes() * step_mv;
      phase     = phases[(3 * k + 13) % PHASES];
      describe("search after interrupted search", k, range, offset_mv, step_mv, phase);
      set_case(range, offset_mv, step_mv);
      search(offset_mv, step_mv, phase);
      report_unknowns();
    end

    $display("logic_tb: %0d checks over %0d searches", checks,
             edge_codes.size() + RANDOM_RUNS + REPEAT_RUNS);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
