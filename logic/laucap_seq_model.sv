`timescale 1ns / 1ps

// Reference model of the phase sequencer for the testbench, not for synthesis.
// It steps once a clock edge and gives every output as a window of half-period
// slots in the sample, from the state of this sample and the one before it.

module laucap_seq_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       test_en,
  input  logic       test_sign,
  input  logic       test_run,
  output logic [0:25] phases,
  output int         slot,
  output int         samples,
  output int         sequence_state,
  output int         sequence_index
);

  localparam int PERIODS = 32;
  localparam int RESET_SAMPLES = 2;
  localparam int FIRST_VALID = 11;
  localparam int HALF_SEQUENCE = 64;

  localparam int IDLE = 0, ARMED = 1, RUNNING = 2, DONE = 3;

  typedef struct packed {
    logic active;
    logic odd;
    logic test;
    logic sign;
    logic resetting;
    logic ready;
  } sample_t;

  sample_t current, previous;
  int      release_edges;
  int      period;
  int      half;
  int      enabled;
  logic [1:0] en_pipe, test_en_pipe, sign_pipe;
  logic [2:0] run_pipe;

  function automatic sample_t idle_sample();
    return '0;
  endfunction

  task clear();
    current = idle_sample();
    previous = idle_sample();
    release_edges = 0;
    period = 0;
    half = 0;
    enabled = 0;
    samples = 0;
    en_pipe = '0;
    test_en_pipe = '0;
    sign_pipe = '0;
    run_pipe = '0;
    sequence_state = IDLE;
    sequence_index = 0;
  endtask

  initial begin
    clear();
    slot = 0;
  end

  // asynchronous reset
  always @(negedge rst_n) begin
    clear();
    slot = 2 * period + half;
  end

  always @(posedge clk) begin
    if (!rst_n) begin
      clear();
    end else if (release_edges < 2) begin
      release_edges++;
      half = 0;
    end else begin
      logic en_seen, test_seen, sign_seen, run_seen, run_rose, boundary;
      sample_t next;

      // pins as the two-stage synchronisers deliver them
      en_seen   = en_pipe[1];
      test_seen = test_en_pipe[1];
      sign_seen = sign_pipe[1];
      run_seen  = run_pipe[1];
      run_rose  = run_pipe[1] && !run_pipe[2];
      boundary  = period == PERIODS - 1;

      // state of the sample that starts at this edge
      next = current;
      if (boundary) begin
        next.active = en_seen;
        next.odd = en_seen && current.active && !current.odd;
        next.test = test_seen;
        if (!en_seen) enabled = 0;
        else if (!current.active) enabled = 1;
        else if (enabled < FIRST_VALID) enabled++;
        next.resetting = next.active && enabled <= RESET_SAMPLES;
        next.ready = next.active && enabled >= FIRST_VALID;
      end

      // test sequence
      if (!run_seen) begin
        sequence_state = IDLE;
      end else if (boundary) begin
        if (!en_seen || !test_seen) begin
          sequence_state = IDLE;
        end else if (sequence_state == ARMED || run_rose) begin
          if (next.ready) begin
            sequence_state = RUNNING;
            sequence_index = 0;
          end else begin
            sequence_state = ARMED;
          end
        end else if (sequence_state == RUNNING) begin
          if (sequence_index == 2 * HALF_SEQUENCE - 1) sequence_state = DONE;
          else sequence_index++;
        end
      end else if (run_rose) begin
        sequence_state = ARMED;
      end

      if (boundary) begin
        case (sequence_state)
          RUNNING: next.sign = sequence_index < HALF_SEQUENCE;
          DONE:    next.sign = 1'b0;
          default: next.sign = sign_seen;
        endcase
        previous = current;
        current = next;
        samples++;
      end

      en_pipe      = {en_pipe[0], en};
      test_en_pipe = {test_en_pipe[0], test_en};
      sign_pipe    = {sign_pipe[0], test_sign};
      run_pipe     = {run_pipe[1:0], test_run};
      period = (period + 1) % PERIODS;
      half = 0;
    end
    slot = 2 * period + half;
  end

  always @(negedge clk)
    if (rst_n && release_edges == 2) begin
      half = 1;
      slot = 2 * period + half;
    end

  // expected outputs by slot
  function automatic logic [63:0] window(int first, int last);
    logic [63:0] mask;
    mask = '0;
    for (int t = first; t <= last; t++) mask[t] = 1'b1;
    return mask;
  endfunction

  // sensor side: AZ opens at 18, PM leaves F at 19, the stators at 20
  localparam logic [63:0] AZ_WINDOW = window(1, 17);
  localparam logic [63:0] PM_F_WINDOW = window(1, 18);
  localparam logic [63:0] ST_F_WINDOW = window(1, 19);
  localparam logic [63:0] DRIVE_WINDOW = window(21, 63);
  // plate: leaves F at 42, joins PM at 43
  localparam logic [63:0] PL_F_WINDOW = window(1, 41);
  localparam logic [63:0] PL_PM_WINDOW = window(43, 63);
  // gm output gate, closed half a period before each phase ends
  localparam logic [63:0] GM_WINDOW = window(21, 40) | window(43, 62);
  localparam logic [63:0] PHASE3 = window(42, 63);
  localparam logic [63:0] VALID_WINDOW = window(43, 60);
  localparam logic [63:0] CDS_WINDOW = window(2, 19);

  logic active, odd, test, run, drive_a, first;
  logic previous_active, previous_odd, previous_test, previous_run;

  assign first = slot == 0;
  assign active = current.active;
  assign odd = current.odd;
  assign test = current.test;
  assign run = active && !current.resetting;
  assign drive_a = current.sign ^ odd;
  assign previous_active = previous.active;
  assign previous_odd = previous.odd;
  assign previous_test = previous.test;
  assign previous_run = previous_active && !previous.resetting;

  assign phases[0] = active & AZ_WINDOW[slot];
  assign phases[1] = first ? !previous_run : (PM_F_WINDOW[slot] | !run);
  assign phases[2] = first ? ((!run | !test) & !previous_run) : (!run | (ST_F_WINDOW[slot] & !test));
  assign phases[3] = first ? (run & test & previous_run & (previous_test | !previous_odd))
                           : (run & (test | (!odd & DRIVE_WINDOW[slot])));
  assign phases[4] = run & !test & odd & DRIVE_WINDOW[slot];
  assign phases[5] = active & PL_F_WINDOW[slot];
  assign phases[6] = active & PL_PM_WINDOW[slot];

  assign phases[7]  = active & GM_WINDOW[slot];
  assign phases[8]  = active & (odd ^ PHASE3[slot]);
  assign phases[9]  = active & CDS_WINDOW[slot];
  assign phases[10] = first ? previous_active : (active & DRIVE_WINDOW[slot]);
  assign phases[11] = active & current.resetting;

  // hold pairs
  assign phases[12] = active & odd & DRIVE_WINDOW[slot];
  assign phases[13] = active & !odd & (!first | (previous_active & !previous_odd));
  assign phases[14] = active & !odd & DRIVE_WINDOW[slot];
  assign phases[15] = active & odd & (!first | (previous_active & previous_odd));
  assign phases[16] = first ? previous_odd : odd;

  // test banks
  assign phases[17] = first ? (test & previous_test & !previous_run) : (test & (ST_F_WINDOW[slot] | !run));
  assign phases[18] = run & test & DRIVE_WINDOW[slot] & drive_a;
  assign phases[19] = run & test & DRIVE_WINDOW[slot] & !drive_a;
  assign phases[20] = run & test & DRIVE_WINDOW[slot] & !drive_a;
  assign phases[21] = run & test & DRIVE_WINDOW[slot] & drive_a;

  // flags
  assign phases[22] = test;
  assign phases[23] = active;
  assign phases[24] = active & current.ready & VALID_WINDOW[slot];
  assign phases[25] = sequence_state == DONE;

endmodule
