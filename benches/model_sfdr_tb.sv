// ==========================================================================
// model_sfdr_tb.sv         Long coherent SFDR record of the chip model
// ==========================================================================

`timescale 1ns/1ps

module model_sfdr_tb;

  localparam real PI = 3.141592653589793;

  real   period;
  real   peak;
  real   supply;
  int    points;
  int    signal_bin;
  int    warmup;
  int    fast_range;
  string record;

  real  vinp, vinn, voutp, voutn, vcm, ibias, vdd, vss;
  logic clk, rst_n, fast, ready;

  integer stream;
  real    start;

  overhold_model dut (.*);

  // ---- Input ---------------------------------------------------------------------
  // A sine at signal_bin of the record, updated every 0.5 ns; the hold
  // samples it at each falling clock edge.

  always begin
    #0.5;
    vinp = 0.9 + 0.5 * peak * $sin(2.0 * PI * signal_bin * ($realtime - start) / (points * period));
    vinn = 1.8 - vinp;
  end

  // ---- Run ------------------------------------------------------------------------

  initial begin
    points     = 4096;
    signal_bin = 1983;
    warmup     = 4;
    peak       = 0.5;
    supply     = 1.8;
    fast_range = 1;
    record     = "model_sfdr.txt";
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("bin=%d", signal_bin));
    void'($value$plusargs("fast=%d", fast_range));
    void'($value$plusargs("vdd=%f", supply));
    void'($value$plusargs("record=%s", record));
    period = fast_range ? 200.0 : 1000.0;

    stream = $fopen(record, "w");
    if (!stream) begin
      $display("model_sfdr_tb: cannot open %s", record);
      $finish;
    end

    vdd   = supply;
    vss   = 0.0;
    vcm   = 0.9;
    ibias = 10.0e-6;
    fast  = fast_range[0];
    rst_n = 1'b0;
    clk   = 1'b0;
    start = 0.0;
    vinp  = 0.9;
    vinn  = 0.9;

    // Clock high while tracking; each held value is read 0.5 ns before the
    // next track edge, as the transistor deck reads its own.
    #(period / 2);
    for (int k = 0; k < warmup + points; k++) begin
      clk = 1'b1;
      #(period / 2);
      clk = 1'b0;
      #(period / 2 - 0.5);
      if (k >= warmup)
        $fwrite(stream, "%0d %.12e\n", k - warmup, voutp - voutn);
      #0.5;
    end

    $fclose(stream);
    $display("model_sfdr_tb: done");
    $finish;
  end

endmodule
