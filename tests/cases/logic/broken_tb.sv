// ==========================================================================
// broken_tb.sv             Bench stand-in that does not compile
// ==========================================================================

`timescale 1ns/1ps

module broken_tb;
  initial begin
    $display("failures = 0")
  end
endmodule
