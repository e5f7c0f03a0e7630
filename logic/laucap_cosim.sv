`timescale 1ns / 1ps

// d_cosim wants one input vector and one output vector, and takes their
// first element as the most significant bit, so both ranges ascend
module laucap_cosim (
  input  logic [0:5]  pins,
  output logic [0:25] phases
);

  laucap_seq sequencer (
    .clk(pins[0]), .rst_n(pins[1]), .en(pins[2]),
    .test_en(pins[3]), .test_sign(pins[4]), .test_run(pins[5]),
    .az(phases[0]), .pm_f(phases[1]), .st_f(phases[2]),
    .st_even(phases[3]), .st_odd(phases[4]), .pl_f(phases[5]), .pl_pm(phases[6]),
    .gm_int(phases[7]), .gm_sign(phases[8]),
    .int_cds(phases[9]), .int_run(phases[10]), .int_rst(phases[11]),
    .samp_a(phases[12]), .hold_a(phases[13]), .samp_b(phases[14]), .hold_b(phases[15]),
    .f_odd(phases[16]), .bank_f(phases[17]),
    .bank_a_p(phases[18]), .bank_a_n(phases[19]), .bank_b_p(phases[20]), .bank_b_n(phases[21]),
    .test_mode(phases[22]), .enable(phases[23]), .valid(phases[24]), .test_done(phases[25])
  );

endmodule
