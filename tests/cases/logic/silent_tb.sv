// ==========================================================================
// silent_tb.sv             Bench stand-in that prints no figure
// ==========================================================================

`timescale 1ns/1ps

module silent_tb;
  initial begin
    $display("search 4: final code 30, expected 31");
    $finish(0);
  end
endmodule
