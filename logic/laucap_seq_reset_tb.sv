`timescale 1ns / 1ps

// The sequencer starts from x in every register, and its pins are x while
// RST_N is low. No output may be x or z from the moment RST_N falls.

module laucap_seq_reset_tb;

  localparam realtime HALF = 19.531;
  localparam int SAMPLE = 64;
  localparam int OUTPUTS = 26;

  logic clk;
  logic rst_n, en, test_en, test_sign, test_run;
  wire [0:OUTPUTS-1] phases;

  laucap_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en),
    .test_en(test_en), .test_sign(test_sign), .test_run(test_run),
    .az(phases[0]), .pm_f(phases[1]), .st_f(phases[2]),
    .st_even(phases[3]), .st_odd(phases[4]), .pl_f(phases[5]), .pl_pm(phases[6]),
    .gm_int(phases[7]), .gm_sign(phases[8]),
    .int_cds(phases[9]), .int_run(phases[10]), .int_rst(phases[11]),
    .samp_a(phases[12]), .hold_a(phases[13]), .samp_b(phases[14]), .hold_b(phases[15]),
    .f_odd(phases[16]), .bank_f(phases[17]),
    .bank_a_p(phases[18]), .bank_a_n(phases[19]), .bank_b_p(phases[20]), .bank_b_n(phases[21]),
    .test_mode(phases[22]), .enable(phases[23]), .valid(phases[24]), .test_done(phases[25])
  );

  function automatic string output_name(int index);
    case (index)
      0: return "az";         1: return "pm_f";       2: return "st_f";       3: return "st_even";
      4: return "st_odd";     5: return "pl_f";       6: return "pl_pm";      7: return "gm_int";
      8: return "gm_sign";    9: return "int_cds";    10: return "int_run";   11: return "int_rst";
      12: return "samp_a";    13: return "hold_a";    14: return "samp_b";    15: return "hold_b";
      16: return "f_odd";     17: return "bank_f";    18: return "bank_a_p";  19: return "bank_a_n";
      20: return "bank_b_p";  21: return "bank_b_n";  22: return "test_mode"; 23: return "enable";
      24: return "valid";     25: return "test_done";
      default: return "?";
    endcase
  endfunction

  initial begin
    clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  // unknown outputs, a quarter period after every clock edge once reset has been asserted
  logic checking = 1'b0;
  logic [0:OUTPUTS-1] unknown = '0;
  int checks = 0;
  int changes = 0;
  logic [0:OUTPUTS-1] last;

  task check();
    checks++;
    for (int i = 0; i < OUTPUTS; i++)
      if (phases[i] !== 1'b0 && phases[i] !== 1'b1) begin
        if (!unknown[i]) $display("%0.3f ns: %s is %b after reset", $realtime, output_name(i), phases[i]);
        unknown[i] = 1'b1;
      end
    if (phases !== last) changes++;
    last = phases;
  endtask

  always @(clk)
    if (checking) begin
      #(HALF / 2);
      check();
    end

  always @(negedge rst_n) begin
    checking = 1'b1;
    #1.0;
    check();
  end

  task pins_unknown();
    {en, test_en, test_sign, test_run} = 4'bxxxx;
  endtask

  task wait_samples(int count);
    repeat (count * SAMPLE) @(clk);
  endtask

  initial begin
    pins_unknown();

    // power-up: RST_N low, pins x
    #3.0;
    rst_n = 1'b0;
    #(8 * HALF);
    {en, test_en, test_sign, test_run} = 4'b1110;
    #(2 * HALF + 5.1);
    rst_n = 1'b1;

    // a whole test sequence, so that every register has been loaded
    wait_samples(12);
    #7.7 test_run = 1'b1;
    wait_samples(140);
    #3.3 test_run = 1'b0;
    wait_samples(2);

    // reset in normal mode, with the pins x again while it is low
    #11.9 rst_n = 1'b0;
    pins_unknown();
    #(5 * HALF);
    {en, test_en, test_sign, test_run} = 4'b1000;
    #(HALF + 2.2);
    rst_n = 1'b1;
    wait_samples(12);

    // a reset pulse shorter than a clock period
    #4.4 rst_n = 1'b0;
    #6.0 rst_n = 1'b1;
    wait_samples(12);

    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) $display("unknown after reset: %s", output_name(i));
    $display("checks = %0d", checks);
    $display("outputs moved at %0d checks", changes);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
