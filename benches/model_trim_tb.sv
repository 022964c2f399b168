// ==========================================================================
// model_trim_tb.sv         Trim search of the chip model over all offsets
// ==========================================================================

`timescale 1ns/1ps

module model_trim_tb;

  real   period;
  real   supply;
  real   lowest_mv;
  real   highest_mv;
  real   spacing_mv;
  int    fast_range;
  string record;

  real  vinp, vinn, voutp, voutn, vcm, ibias, vdd, vss;
  logic clk, rst_n, fast, ready;

  integer stream;
  int     range;
  int     cycles;
  real    untrimmed;

  overhold_model dut (.*);

  always #(period / 2) clk = !clk;

  // ---- Sweep -------------------------------------------------------------------
  // Each untrimmed offset gets its own reset and search. The line written
  // holds the untrimmed offset, the final code and the offset at that code
  // with the half element off, as the hold then runs.

  initial begin
    lowest_mv  = -20.0;
    highest_mv = 20.0;
    spacing_mv = 0.05;
    supply     = 1.8;
    fast_range = 1;
    record     = "model_trim.txt";
    void'($value$plusargs("lowest_mv=%f", lowest_mv));
    void'($value$plusargs("highest_mv=%f", highest_mv));
    void'($value$plusargs("spacing_mv=%f", spacing_mv));
    void'($value$plusargs("fast=%d", fast_range));
    void'($value$plusargs("vdd=%f", supply));
    void'($value$plusargs("record=%s", record));
    period = fast_range ? 200.0 : 1000.0;
    range  = fast_range ? 1 : 0;

    stream = $fopen(record, "w");
    if (!stream) begin
      $display("model_trim_tb: cannot open %s", record);
      $finish;
    end

    vdd   = supply;
    vss   = 0.0;
    vcm   = 0.9;
    ibias = 10.0e-6;
    vinp  = 0.9;
    vinn  = 0.9;
    fast  = fast_range[0];
    clk   = 1'b0;
    rst_n = 1'b0;

    for (int k = 0; lowest_mv + k * spacing_mv <= highest_mv + 1.0e-9; k++) begin
      untrimmed = lowest_mv + k * spacing_mv;
      rst_n = 1'b0;
      dut.offset_mv[range] = untrimmed;
      #(2.3 * period);
      rst_n = 1'b1;

      cycles = 0;
      while (ready !== 1'b1 && cycles < 100) begin
        @(posedge clk);
        cycles++;
      end
      if (ready !== 1'b1) begin
        $display("model_trim_tb: no ready after 100 clocks at %.3f mV", untrimmed);
        $finish;
      end
      $fwrite(stream, "%.4f %0d %.6f\n", untrimmed, dut.code, 1.0e3 * dut.offset_at(dut.code, 1'b0));
    end

    $fclose(stream);
    $display("model_trim_tb: done");
    $finish;
  end

endmodule
