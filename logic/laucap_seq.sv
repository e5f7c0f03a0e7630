`timescale 1ns / 1ps

// Phase sequencer of the laucap channel.
//
// Every phase edge lies on a half-period slot of CLK (64 slots a sample).
// A window that opens on an odd slot is the AND of a rising-edge register
// (early copy) and a falling-edge register that repeats it half a period
// later. Each output is a flop, the AND of two flops that never change on the
// same edge, or the OR of two falling-edge flops that are never high together,
// so no decode glitch reaches a level shifter.

module laucap_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic test_en,
  input  logic test_sign,
  input  logic test_run,
  output logic az,
  output logic pm_f,
  output logic st_f,
  output logic st_even,
  output logic st_odd,
  output logic pl_f,
  output logic pl_pm,
  output logic gm_int,
  output logic gm_sign,
  output logic int_cds,
  output logic int_run,
  output logic int_rst,
  output logic samp_a,
  output logic hold_a,
  output logic samp_b,
  output logic hold_b,
  output logic f_odd,
  output logic bank_f,
  output logic bank_a_p,
  output logic bank_a_n,
  output logic bank_b_p,
  output logic bank_b_n,
  output logic test_mode,
  output logic enable,
  output logic valid,
  output logic test_done
);

  // the integrator is held in reset for RESET_SAMPLES from EN, and VALID
  // stays low for SETTLE_SAMPLES more while the loop settles
  localparam int RESET_SAMPLES = 2;
  localparam int SETTLE_SAMPLES = 8;
  localparam int WAKE_SAMPLES = RESET_SAMPLES + SETTLE_SAMPLES;

  // reset: asynchronous assert, synchronous release
  logic rst_meta, rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // pin synchronisers
  logic en_meta, en_sync;
  logic test_en_meta, test_en_sync, test_sign_meta, test_sign_sync;
  logic test_run_meta, test_run_sync, test_run_last;

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) {en_sync, en_meta} <= 2'b00;
    else           {en_sync, en_meta} <= {en_meta, en};

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      {test_en_sync, test_en_meta}     <= 2'b00;
      {test_sign_sync, test_sign_meta} <= 2'b00;
      {test_run_last, test_run_sync, test_run_meta} <= 3'b000;
    end else begin
      {test_en_sync, test_en_meta}     <= {test_en_meta, test_en};
      {test_sign_sync, test_sign_meta} <= {test_sign_meta, test_sign};
      {test_run_last, test_run_sync, test_run_meta} <= {test_run_sync, test_run_meta, test_run};
    end

  // sample counter and per-sample state, all taken at the sample boundary
  logic [4:0] count;
  logic [4:0] count_next;
  logic       boundary;
  logic       active, odd, test, sign;
  logic [4:0] wake;
  logic       active_n, odd_n, test_n, sign_n, waking_n, settling_n;
  logic [5:0] slot_n;
  logic       armed, plus, minus, done;
  logic       armed_next, plus_next, minus_next, done_next;
  logic [5:0] step, step_next;
  logic       run_rise;

  assign count_next = count + 5'd1;
  assign boundary   = (count == 5'd31);

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      count  <= 5'd0;
      active <= 1'b0;
      odd    <= 1'b0;
      test   <= 1'b0;
      sign   <= 1'b0;
      wake   <= 5'd0;
    end else begin
      count <= count_next;
      if (boundary) begin
        active <= en_sync;
        odd    <= en_sync & active & ~odd;
        test   <= test_en_sync;
        sign   <= sign_n;
        if (!en_sync || !active) wake <= 5'(WAKE_SAMPLES);
        else if (wake != 5'd0)   wake <= wake - 5'd1;
      end
    end

  // state of the sample that the next rising edge starts or continues
  always_comb begin
    if (boundary) begin
      active_n = en_sync;
      odd_n    = en_sync & active & ~odd;
      test_n   = test_en_sync;
      sign_n   = plus_next || (!minus_next && !done_next && test_sign_sync);
      waking_n   = !(en_sync && active) || (wake > 5'(SETTLE_SAMPLES + 1));
      settling_n = !(en_sync && active) || (wake > 5'd1);
    end else begin
      active_n = active;
      odd_n    = odd;
      test_n   = test;
      sign_n   = sign;
      waking_n   = (wake > 5'(SETTLE_SAMPLES));
      settling_n = (wake != 5'd0);
    end
    slot_n = {count_next, 1'b0};
  end

  // test sequence, +dC for 64 samples and then -dC for 64
  // a fall of TEST_RUN clears the sequence at once, and EN or TEST_EN low at a
  // boundary clears it there. Either way TEST_RUN must rise again to restart,
  // and the banks follow TEST_SIGN from the next boundary. A start waits for
  // the end of the wake-up so that every sample of the sequence is valid, and
  // after the last sample the banks stay at -dC until TEST_RUN falls
  assign run_rise = test_run_sync & ~test_run_last;

  always_comb begin
    {armed_next, plus_next, minus_next, done_next} = {armed, plus, minus, done};
    step_next = step;
    if (!test_run_sync) begin
      {armed_next, plus_next, minus_next, done_next} = 4'b0000;
      step_next = 6'd0;
    end else if (boundary) begin
      if (!(en_sync && test_en_sync)) begin
        {armed_next, plus_next, minus_next, done_next} = 4'b0000;
        step_next = 6'd0;
      end else if (armed || run_rise) begin
        armed_next = settling_n;
        plus_next  = !settling_n;
        step_next  = 6'd0;
      end else if (plus || minus) begin
        step_next = step + 6'd1;
        if (&step) begin
          plus_next  = 1'b0;
          minus_next = plus;
          done_next  = minus;
        end
      end
    end else if (run_rise) begin
      armed_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      {armed, plus, minus, done} <= 4'b0000;
      step <= 6'd0;
    end else begin
      {armed, plus, minus, done} <= {armed_next, plus_next, minus_next, done_next};
      step <= step_next;
    end

  // rising-edge copies: windows rounded out to even slots
  logic e_az, e_pm_f, e_st_f, e_st_even, e_st_odd, e_pl_f, e_pl_pm;
  logic e_gm2, e_gm3, e_valid, e_int_cds, e_int_run, e_samp_a, e_hold_a, e_samp_b, e_hold_b;
  logic e_bank_f, e_bank_a_p, e_bank_a_n, e_bank_b_p, e_bank_b_n;
  logic r_gm_sign, r_int_rst, r_test_mode, r_enable;

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      {e_az, e_pm_f, e_st_f, e_st_even, e_st_odd, e_pl_f, e_pl_pm} <= 7'b0110000;
      {e_gm2, e_gm3, e_valid, e_int_cds, e_int_run} <= 5'b0;
      {e_samp_a, e_hold_a, e_samp_b, e_hold_b} <= 4'b0;
      {e_bank_f, e_bank_a_p, e_bank_a_n, e_bank_b_p, e_bank_b_n} <= 5'b0;
      {r_gm_sign, r_int_rst, r_test_mode, r_enable} <= 4'b0;
    end else begin
      logic phase1, phase2, phase3, run, drive_p_a;
      phase1 = slot_n < 6'd20;
      phase2 = slot_n >= 6'd20 && slot_n < 6'd42;
      phase3 = slot_n >= 6'd42;
      run    = active_n && !waking_n;

      // sensor side: stators and PM sit at F in power-down and wake-up
      e_az      <= active_n && slot_n < 6'd18;
      e_pm_f    <= !run || slot_n < 6'd18;
      // in test mode the stators rest on the references, so a stator's
      // coupling to PM carries no charge
      e_st_f    <= !run || (!test_n && phase1);
      e_st_even <= run && (test_n || (!phase1 && !odd_n));
      e_st_odd  <= run && !test_n && !phase1 && odd_n;
      e_pl_f    <= active_n && (phase1 || phase2);
      e_pl_pm   <= active_n && phase3;

      // gm output and integrator
      // the output gate closes half a period before each phase ends, so the
      // sign select changes at slot 42 with the gate open on both sides; both
      // windows last 20 slots
      e_gm2     <= active_n && slot_n >= 6'd20 && slot_n < 6'd40;
      e_gm3     <= active_n && slot_n >= 6'd42 && slot_n < 6'd62;
      r_gm_sign <= active_n && (odd_n ? !phase3 : phase3);
      // the integrator keeps Cint on its output half a period past the sample
      // instant, so the charge still on the summing nodes reaches Cint, and
      // clamps for offset storage from slot 2
      e_int_cds <= active_n && slot_n >= 6'd2 && phase1;
      e_int_run <= active_n && !phase1;
      r_int_rst <= active_n && waking_n;

      // hold pairs: A holds in even samples, B in odd ones
      e_hold_a  <= active_n && !odd_n;
      e_hold_b  <= active_n && odd_n;
      e_samp_a  <= active_n && odd_n && !phase1;
      e_samp_b  <= active_n && !odd_n && !phase1;

      // VALID closes a period before the Gm output gate and a period and a
      // half before the boundary, because both edges kick the held outputs
      e_valid   <= active_n && !settling_n && slot_n >= 6'd42 && slot_n < 6'd60;

      // test banks: bank A takes the drive of S1 for +dC
      drive_p_a  = sign_n ^ odd_n;
      e_bank_f   <= test_n && (!run || phase1);
      e_bank_a_p <= run && test_n && !phase1 && drive_p_a;
      e_bank_a_n <= run && test_n && !phase1 && !drive_p_a;
      e_bank_b_p <= run && test_n && !phase1 && !drive_p_a;
      e_bank_b_n <= run && test_n && !phase1 && drive_p_a;
      r_test_mode <= test_n;
      r_enable    <= active_n;
    end

  // falling-edge copies, half a period later
  logic l_az, l_pm_f, l_st_f, l_st_even, l_st_odd, l_pl_f, l_pl_pm;
  logic l_gm2, l_gm3, l_valid, l_int_run, l_samp_a, l_hold_a, l_samp_b, l_hold_b;
  logic l_bank_f, l_bank_a_p, l_bank_a_n, l_bank_b_p, l_bank_b_n, l_odd;

  always_ff @(negedge clk or negedge rst_sync)
    if (!rst_sync) begin
      {l_az, l_pm_f, l_st_f, l_st_even, l_st_odd, l_pl_f, l_pl_pm} <= 7'b0110000;
      {l_gm2, l_gm3, l_valid, l_int_run} <= 4'b0;
      {l_samp_a, l_hold_a, l_samp_b, l_hold_b} <= 4'b0;
      {l_bank_f, l_bank_a_p, l_bank_a_n, l_bank_b_p, l_bank_b_n, l_odd} <= 6'b0;
    end else begin
      {l_az, l_pm_f, l_st_f, l_st_even, l_st_odd, l_pl_f, l_pl_pm} <=
        {e_az, e_pm_f, e_st_f, e_st_even, e_st_odd, e_pl_f, e_pl_pm};
      {l_gm2, l_gm3, l_valid, l_int_run} <= {e_gm2, e_gm3, e_valid, e_int_run};
      {l_samp_a, l_hold_a, l_samp_b, l_hold_b} <= {e_samp_a, e_hold_a, e_samp_b, e_hold_b};
      {l_bank_f, l_bank_a_p, l_bank_a_n, l_bank_b_p, l_bank_b_n} <=
        {e_bank_f, e_bank_a_p, e_bank_a_n, e_bank_b_p, e_bank_b_n};
      l_odd <= odd;
    end

  // outputs
  assign az       = e_az & l_az;
  assign pm_f     = l_pm_f;
  assign st_f     = e_st_f & l_st_f;
  assign st_even  = e_st_even & l_st_even;
  assign st_odd   = e_st_odd & l_st_odd;
  assign pl_f     = e_pl_f & l_pl_f;
  assign pl_pm    = e_pl_pm & l_pl_pm;
  assign gm_int   = l_gm2 | l_gm3;
  assign gm_sign  = r_gm_sign;
  assign int_cds  = e_int_cds;
  assign int_run  = l_int_run;
  assign int_rst  = r_int_rst;
  assign samp_a   = e_samp_a & l_samp_a;
  assign hold_a   = e_hold_a & l_hold_a;
  assign samp_b   = e_samp_b & l_samp_b;
  assign hold_b   = e_hold_b & l_hold_b;
  // sample parity from slot 1; the channel's F select follows the hold pair
  // controls, which give it a gap at every swap, so f_odd only shows the chop
  assign f_odd    = l_odd;
  assign bank_f   = e_bank_f & l_bank_f;
  assign bank_a_p = e_bank_a_p & l_bank_a_p;
  assign bank_a_n = e_bank_a_n & l_bank_a_n;
  assign bank_b_p = e_bank_b_p & l_bank_b_p;
  assign bank_b_n = e_bank_b_n & l_bank_b_n;
  assign test_mode = r_test_mode;
  assign enable   = r_enable;
  assign valid    = l_valid;
  assign test_done = done;

endmodule
