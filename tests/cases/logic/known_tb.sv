// ==========================================================================
// known_tb.sv              Bench stand-in with a known figure
// ==========================================================================

`timescale 1ns/1ps

module known_tb;
  initial begin
    $display("search 4: final code 30, expected 31");
    $display("search 9: final code 12, expected 11");
    $display("failures = 2");
    $finish(0);
  end
endmodule
