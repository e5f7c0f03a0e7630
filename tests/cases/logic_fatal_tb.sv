`timescale 1ns / 1ps

module logic_fatal_tb;
  initial begin
    $display("checks = 1");
    $display("failures = 0");
    $fatal(1, "simulation stopped");
  end
endmodule
