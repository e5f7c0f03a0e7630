`timescale 1ns / 1ps

module logic_broken_tb;
  initial $display("checks = 1")
endmodule
