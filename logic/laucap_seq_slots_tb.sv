`timescale 1ns / 1ps

// Prints every output of the sequencer once a half period, from EN in normal
// mode, for the phase sources of the gm_offset bench (benches/gm_offset_phases.py).

module laucap_seq_slots_tb;

  localparam realtime HALF = 19.531;
  localparam int OUTPUTS = 26;

  logic clk;
  logic rst_n, en;
  wire [0:OUTPUTS-1] phases;
  int slots;

  laucap_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en),
    .test_en(1'b0), .test_sign(1'b0), .test_run(1'b0),
    .az(phases[0]), .pm_f(phases[1]), .st_f(phases[2]),
    .st_even(phases[3]), .st_odd(phases[4]), .pl_f(phases[5]), .pl_pm(phases[6]),
    .gm_int(phases[7]), .gm_sign(phases[8]),
    .int_cds(phases[9]), .int_run(phases[10]), .int_rst(phases[11]),
    .samp_a(phases[12]), .hold_a(phases[13]), .samp_b(phases[14]), .hold_b(phases[15]),
    .f_odd(phases[16]), .bank_f(phases[17]),
    .bank_a_p(phases[18]), .bank_a_n(phases[19]), .bank_b_p(phases[20]), .bank_b_n(phases[21]),
    .test_mode(phases[22]), .enable(phases[23]), .valid(phases[24]), .test_done(phases[25])
  );

  initial begin
    clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  // each line is one half period, read a quarter period after its edge
  task print_slot(int slot);
    $write("%0d ", slot);
    for (int i = 0; i < OUTPUTS; i++) $write("%b", phases[i]);
    $write("\n");
  endtask

  initial begin
    if (!$value$plusargs("slots=%d", slots)) slots = 640;
    $display("outputs az pm_f st_f st_even st_odd pl_f pl_pm gm_int gm_sign int_cds int_run int_rst samp_a hold_a samp_b hold_b f_odd bank_f bank_a_p bank_a_n bank_b_p bank_b_n test_mode enable valid test_done");
    rst_n = 1'b0;
    en = 1'b0;
    #(3 * HALF);
    rst_n = 1'b1;
    #(12 * HALF + 2.0);
    en = 1'b1;
    @(posedge clk);
    for (int slot = 0; slot < slots; slot++) begin
      #(HALF / 2);
      print_slot(slot);
      @(clk);
    end
    $finish;
  end

endmodule
