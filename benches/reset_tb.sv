// ==========================================================================
// reset_tb.sv              Reset and wake-up tests of trim_sar
// ==========================================================================

`timescale 1ns/1ps

// ---- One reset case -----------------------------------------------------------

// Power-up cases start with every flop and sign unknown, as the comparator's
// latch is at power-up. rst_n falls before the first clock edge, or after
// three edges when it starts high. Mid-search cases assert rst_n again 17
// rising edges after a release, inside the third bit's integration.
module reset_case #(
  parameter     NAME       = "case",
  parameter bit MID_SEARCH = 0,
  parameter     CLOCK      = "running",
  parameter bit START_HIGH = 0,
  parameter int SEED       = 1
) ();

  localparam real PERIOD  = 200.0;    // ns, 5 MHz
  localparam real WATCH   = 1000.0;   // ns with rst_n low
  localparam bit  RUNNING = (CLOCK == "running");
  localparam bit  LEVEL   = (CLOCK == "stopped high");

  logic       clk;
  logic       rst_n;
  logic       sign;
  logic [5:0] code;
  logic       half;
  logic       trim;
  logic       zero;
  logic       strobe;
  logic       ready;

  logic [10:0] outputs;
  logic [10:0] seen;
  bit          watching = 0;
  bit          done     = 0;
  bit          stopped  = 0;
  bit          searched = 1;
  integer      seed     = SEED;
  int          unknown_count;

  trim_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .sign   (sign),
    .code   (code),
    .half   (half),
    .trim   (trim),
    .zero   (zero),
    .strobe (strobe),
    .ready  (ready)
  );

  assign outputs = {code, half, trim, zero, strobe, ready};

  // ---- Comparator --------------------------------------------------------

  always @(posedge strobe) sign <= $random(seed);

  // ---- Clock -------------------------------------------------------------

  // Rising edges at 100 ns + k PERIOD until stopped at the chosen level.
  initial begin
    if (!MID_SEARCH && !RUNNING) begin
      clk = LEVEL;
    end else begin
      clk = 1'b0;
      forever begin
        #(PERIOD / 2.0);
        if (stopped && clk == LEVEL) break;
        clk = ~clk;
      end
    end
  end

  // ---- Watch -------------------------------------------------------------

  task automatic look();
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if ($isunknown(outputs[bit_index])) seen[bit_index] = 1'b1;
  endtask

  always @(outputs or clk or rst_n) begin
    #0;
    if (watching) look();
  end

  // Outputs that never move after rst_n falls are read at both ends.
  task automatic watch();
    seen = '0;
    #1;
    watching = 1;
    look();
    #(WATCH);
    look();
    watching      = 0;
    unknown_count = $countones(seen);
    done          = 1;
  endtask

  // ---- Reset -------------------------------------------------------------

  initial begin
    if (START_HIGH) rst_n = 1'b1;

    if (!MID_SEARCH) begin
      #(START_HIGH ? 537.0 : 37.0);
      rst_n = 1'b0;
      watch();
    end else begin
      #1;
      rst_n = 1'b0;
      #249;
      rst_n = 1'b1;
      repeat (17) @(posedge clk);
      if (RUNNING) begin
        #53;
      end else begin
        stopped = 1;
        #(PERIOD + 100.0);
      end
      searched = (trim === 1'b1 && ready === 1'b0);
      rst_n    = 1'b0;
      watch();
    end
  end

endmodule

// ---- Cases --------------------------------------------------------------------

module reset_tb;

  localparam real END_TIME = 8000.0;

  reset_case #(
    .NAME       ("power-up, clock running"),
    .MID_SEARCH (0),
    .CLOCK      ("running"),
    .START_HIGH (0),
    .SEED       (11)
  ) power_up_running ();

  reset_case #(
    .NAME       ("power-up, clock running, rst_n high first"),
    .MID_SEARCH (0),
    .CLOCK      ("running"),
    .START_HIGH (1),
    .SEED       (12)
  ) power_up_high_first ();

  reset_case #(
    .NAME       ("power-up, clock stopped low"),
    .MID_SEARCH (0),
    .CLOCK      ("stopped low"),
    .START_HIGH (0),
    .SEED       (13)
  ) power_up_stopped_low ();

  reset_case #(
    .NAME       ("power-up, clock stopped high"),
    .MID_SEARCH (0),
    .CLOCK      ("stopped high"),
    .START_HIGH (0),
    .SEED       (14)
  ) power_up_stopped_high ();

  reset_case #(
    .NAME       ("mid-search, clock running"),
    .MID_SEARCH (1),
    .CLOCK      ("running"),
    .START_HIGH (0),
    .SEED       (15)
  ) mid_search_running ();

  reset_case #(
    .NAME       ("mid-search, clock stopped low"),
    .MID_SEARCH (1),
    .CLOCK      ("stopped low"),
    .START_HIGH (0),
    .SEED       (16)
  ) mid_search_stopped_low ();

  reset_case #(
    .NAME       ("mid-search, clock stopped high"),
    .MID_SEARCH (1),
    .CLOCK      ("stopped high"),
    .START_HIGH (0),
    .SEED       (17)
  ) mid_search_stopped_high ();

  int unknown_outputs = 0;

  `define TALLY(scenario) tally(scenario.NAME, scenario.done, scenario.searched, scenario.unknown_count)

  // A case that never finished its watch, or was not in a search when its
  // rst_n fell, counts every output bit.
  task automatic tally(input string name, input bit done, input bit searched, input int count);
    if (!done) begin
      $display("reset_tb: %0s: watch did not finish", name);
      count = 11;
    end else if (!searched) begin
      $display("reset_tb: %0s: no search was running when rst_n fell", name);
      count = 11;
    end else if (count > 0) begin
      $display("reset_tb: %0s: %0d of 11 output bits unknown after rst_n fell", name, count);
    end
    unknown_outputs += count;
  endtask

  initial begin
    #(END_TIME);
    `TALLY(power_up_running);
    `TALLY(power_up_high_first);
    `TALLY(power_up_stopped_low);
    `TALLY(power_up_stopped_high);
    `TALLY(mid_search_running);
    `TALLY(mid_search_stopped_low);
    `TALLY(mid_search_stopped_high);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule

// ---- One wake-up case ---------------------------------------------------------

// rst_n stays high from power-up. Every flop of trim_sar is forced, the state
// register to ENCODING and the others all low, all high, or as in a search
// (trim and half high, count 1, the rest at their reset values), with the
// synchronizer already released, and let go while the clock is low. Outputs
// are read after each rising edge, because before the first one they are
// the flops' wake-up values and no logic has acted on them.
module wake_case #(
  parameter logic [2:0] ENCODING = 3'd0,
  parameter int         FLOPS    = 0,      // 0 low, 1 high, 2 as in a search
  parameter int         EDGES    = 64,
  parameter int         SEED     = 1
) ();

  localparam real        PERIOD = 200.0;   // ns, 5 MHz
  localparam bit         HIGH   = (FLOPS == 1);
  localparam bit         SEARCH = (FLOPS == 2);
  localparam logic [5:0] MIDDLE = 6'b100000;

  logic       clk;
  logic       rst_n;
  logic       sign;
  logic [5:0] code;
  logic       half;
  logic       trim;
  logic       zero;
  logic       strobe;
  logic       ready;

  integer seed          = SEED;
  int     ready_in_trim = 0;
  bit     settled       = 0;
  bit     done          = 0;

  trim_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .sign   (sign),
    .code   (code),
    .half   (half),
    .trim   (trim),
    .zero   (zero),
    .strobe (strobe),
    .ready  (ready)
  );

  always @(posedge strobe) sign <= $random(seed);

  // ---- Wake-up state -----------------------------------------------------

  // The state is an enum, which Icarus forces only bit by bit.
  initial begin
    clk   = 1'b0;
    rst_n = 1'b1;
    sign  = 1'b0;
    force dut.state[0]   = ENCODING[0];
    force dut.state[1]   = ENCODING[1];
    force dut.state[2]   = ENCODING[2];
    force dut.reset_sync = 2'b11;
    force dut.trial_bit  = SEARCH ? MIDDLE : {6{HIGH}};
    force dut.count      = SEARCH ? 1 : (HIGH ? '1 : '0);
    force dut.code       = SEARCH ? MIDDLE : {6{HIGH}};
    force dut.half       = HIGH || SEARCH;
    force dut.trim       = HIGH || SEARCH;
    force dut.zero       = HIGH;
    force dut.strobe     = HIGH;
    force dut.ready      = HIGH;
    #1;
    release dut.state[0];
    release dut.state[1];
    release dut.state[2];
    release dut.reset_sync;
    release dut.trial_bit;
    release dut.count;
    release dut.code;
    release dut.half;
    release dut.trim;
    release dut.zero;
    release dut.strobe;
    release dut.ready;

    // ---- Watch ------------------------------------------------------------

    repeat (EDGES) begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      if (ready !== 1'b0 && trim !== 1'b0) ready_in_trim++;
    end
    settled = (ready === 1'b1 && trim === 1'b0 && zero === 1'b0 && strobe === 1'b0);
    done    = 1;
  end

endmodule

// ---- Wake-up cases --------------------------------------------------------------

module wake_tb;

  localparam real END_TIME = 14000.0;
  localparam int  EDGES    = 64;        // a whole search takes 39

  int ready_in_trim = 0;

  // A case that does not finish, or does not end ready with trim, zero and
  // strobe low, counts every clock it watched, so a search that never ends
  // cannot read zero.
  task automatic tally(input int encoding, input int flops, input bit done, input bit settled,
                       input int count);
    string name = $sformatf("state %0d, other flops %0s", encoding,
                            flops == 0 ? "low" : (flops == 1 ? "high" : "as in a search"));
    if (!done) begin
      $display("wake_tb: %0s: watch did not finish", name);
      count = EDGES;
    end else if (!settled) begin
      $display("wake_tb: %0s: not ending with ready high and trim, zero and strobe low",
               name);
      count = EDGES;
    end else if (count > 0) begin
      $display("wake_tb: %0s: ready high with trim high at %0d of %0d clocks", name, count, EDGES);
    end
    ready_in_trim += count;
  endtask

  for (genvar encoding = 0; encoding < 8; encoding++) begin : states
    for (genvar flops = 0; flops < 3; flops++) begin : patterns
      wake_case #(
        .ENCODING (3'(encoding)),
        .FLOPS    (flops),
        .EDGES    (EDGES),
        .SEED     (21 + 3 * encoding + flops)
      ) wake ();

      initial begin
        #(END_TIME - 1.0);
        tally(encoding, flops, wake.done, wake.settled, wake.ready_in_trim);
      end
    end
  end

  initial begin
    #(END_TIME);
    $display("ready_in_trim = %0d", ready_in_trim);
    $finish(0);
  end

endmodule
