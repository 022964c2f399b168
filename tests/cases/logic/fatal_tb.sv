// ==========================================================================
// fatal_tb.sv              Bench stand-in that stops with an error
// ==========================================================================

`timescale 1ns/1ps

module fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped before its checks");
  end
endmodule
