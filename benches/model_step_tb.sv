// ==========================================================================
// model_step_tb.sv         The settling deck's steps on the chip model
// ==========================================================================

`timescale 1ns/1ps

module model_step_tb;

  real   period;
  real   tclk;
  real   full_scale;
  real   small_step;
  real   supply;
  int    nclk;
  int    fast_range;
  string wave;

  real  vinp, vinn, voutp, voutn, vcm, ibias, vdd, vss;
  logic clk, rst_n, fast, ready;

  integer stream;

  overhold_model dut (.*);

  // ---- Record ------------------------------------------------------------------

  // Each change is written with the value before it, so that the record
  // reads right between the model's sparse events.
  real last = 0.0;

  always @(voutp or voutn) begin
    if (stream) begin
      $fwrite(stream, "%.6f %.9e\n", $realtime, last);
      $fwrite(stream, "%.6f %.9e\n", $realtime, voutp - voutn);
    end
    last = voutp - voutn;
  end

  always @(posedge dut.holding)
    $display("flip %.6f", $realtime);

  // ---- Stimulus ------------------------------------------------------------------
  // The deck's times: clock edges at their midpoints, the inputs 20 ns
  // into the hold before the clock that samples them, rst_n low throughout.

  task automatic drive(input real differential);
    vinp = 0.9 + 0.5 * differential;
    vinn = 0.9 - 0.5 * differential;
  endtask

  initial begin
    period     = 200.0;
    tclk       = 100.0;
    nclk       = 10;
    full_scale = 0.5;
    small_step = 0.02;
    supply     = 1.8;
    fast_range = 1;
    wave       = "model_wave.txt";
    void'($value$plusargs("fast=%d", fast_range));
    void'($value$plusargs("vdd=%f", supply));
    void'($value$plusargs("nclk=%d", nclk));
    void'($value$plusargs("wave=%s", wave));
    if (!fast_range) period = 1000.0;

    stream = $fopen(wave, "w");
    if (!stream) begin
      $display("model_step_tb: cannot open %s", wave);
      $finish;
    end

    vdd   = supply;
    vss   = 0.0;
    vcm   = 0.9;
    ibias = 10.0e-6;
    fast  = fast_range[0];
    rst_n = 1'b0;
    clk   = 1'b0;
    drive(0.0);
  end

  initial begin
    fork
      begin
        #(tclk + 0.25);
        repeat (nclk) begin
          clk = 1'b1;
          #(period / 2);
          clk = 1'b0;
          #(period / 2);
        end
      end
      begin
        #(tclk + (nclk - 5) * period + period / 2 + 20.0);
        drive(small_step);
        #(period);
        drive(-full_scale);
        #(period);
        drive(full_scale);
      end
    join_none
    #(tclk + nclk * period + 2000.0 + period / 4);
    $fwrite(stream, "%.6f %.9e\n", $realtime, voutp - voutn);
    $fclose(stream);
    $display("model_step_tb: done");
    $finish;
  end

endmodule
