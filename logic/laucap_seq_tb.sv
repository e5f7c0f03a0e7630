`timescale 1ns / 1ps

module laucap_seq_tb;

  // 25.6 MHz to the picosecond
  localparam realtime HALF = 19.531;
  parameter int unsigned SEED = 32'd20261219;
  localparam int SLOTS = 64;
  localparam int SAMPLE = 64;
  localparam int CLASSES = 3;
  localparam int SHOWN = 25;

  // output order of the co-simulation vector
  localparam int AZ = 0, PM_F = 1, ST_F = 2, ST_EVEN = 3, ST_ODD = 4, PL_F = 5, PL_PM = 6;
  localparam int GM_INT = 7, GM_SIGN = 8, INT_CDS = 9, INT_RUN = 10, INT_RST = 11;
  localparam int SAMP_A = 12, HOLD_A = 13, SAMP_B = 14, HOLD_B = 15, F_ODD = 16;
  localparam int BANK_F = 17, BANK_A_P = 18, BANK_A_N = 19, BANK_B_P = 20, BANK_B_N = 21;
  localparam int TEST_MODE = 22, ENABLE = 23, VALID = 24, TEST_DONE = 25;
  localparam int OUTPUTS = 26;

  localparam int PIN_EN = 0, PIN_TEST_EN = 1, PIN_TEST_SIGN = 2, PIN_TEST_RUN = 3;

  // states of the model's test sequence
  localparam int IDLE = 0, ARMED = 1, RUNNING = 2, DONE = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [0:3] pins = 4'b0000;
  wire  en = pins[PIN_EN];
  wire  test_en = pins[PIN_TEST_EN];
  wire  test_sign = pins[PIN_TEST_SIGN];
  wire  test_run = pins[PIN_TEST_RUN];

  wire [0:OUTPUTS-1] actual, expected;
  wire signed [31:0] slot, samples, sequence_state, sequence_index;

  laucap_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en),
    .test_en(test_en), .test_sign(test_sign), .test_run(test_run),
    .az(actual[AZ]), .pm_f(actual[PM_F]), .st_f(actual[ST_F]),
    .st_even(actual[ST_EVEN]), .st_odd(actual[ST_ODD]), .pl_f(actual[PL_F]), .pl_pm(actual[PL_PM]),
    .gm_int(actual[GM_INT]), .gm_sign(actual[GM_SIGN]),
    .int_cds(actual[INT_CDS]), .int_run(actual[INT_RUN]), .int_rst(actual[INT_RST]),
    .samp_a(actual[SAMP_A]), .hold_a(actual[HOLD_A]), .samp_b(actual[SAMP_B]), .hold_b(actual[HOLD_B]),
    .f_odd(actual[F_ODD]), .bank_f(actual[BANK_F]),
    .bank_a_p(actual[BANK_A_P]), .bank_a_n(actual[BANK_A_N]),
    .bank_b_p(actual[BANK_B_P]), .bank_b_n(actual[BANK_B_N]),
    .test_mode(actual[TEST_MODE]), .enable(actual[ENABLE]), .valid(actual[VALID]),
    .test_done(actual[TEST_DONE])
  );

  laucap_seq_model model (
    .clk(clk), .rst_n(rst_n), .en(en),
    .test_en(test_en), .test_sign(test_sign), .test_run(test_run),
    .phases(expected), .slot(slot), .samples(samples),
    .sequence_state(sequence_state), .sequence_index(sequence_index)
  );

  function automatic string output_name(int index);
    case (index)
      AZ: return "az";             PM_F: return "pm_f";         ST_F: return "st_f";
      ST_EVEN: return "st_even";   ST_ODD: return "st_odd";     PL_F: return "pl_f";
      PL_PM: return "pl_pm";       GM_INT: return "gm_int";     GM_SIGN: return "gm_sign";
      INT_CDS: return "int_cds";   INT_RUN: return "int_run";   INT_RST: return "int_rst";
      SAMP_A: return "samp_a";     HOLD_A: return "hold_a";     SAMP_B: return "samp_b";
      HOLD_B: return "hold_b";     F_ODD: return "f_odd";       BANK_F: return "bank_f";
      BANK_A_P: return "bank_a_p"; BANK_A_N: return "bank_a_n"; BANK_B_P: return "bank_b_p";
      BANK_B_N: return "bank_b_n"; TEST_MODE: return "test_mode"; ENABLE: return "enable";
      VALID: return "valid";       TEST_DONE: return "test_done";
      default: return "?";
    endcase
  endfunction

  function automatic string pin_name(int pin);
    case (pin)
      PIN_EN: return "EN";
      PIN_TEST_EN: return "TEST_EN";
      PIN_TEST_SIGN: return "TEST_SIGN";
      default: return "TEST_RUN";
    endcase
  endfunction

  // fixed-seed random numbers (xorshift32)
  int unsigned random_state = SEED;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int pick(int low, int high);
    return low + int'(next_random() % (high - low + 1));
  endfunction

  function automatic real fraction();
    return real'(next_random()) / 4294967296.0;
  endfunction

  // clock
  always #(HALF) clk = ~clk;

  // failures
  int checks = 0;
  int failures = 0;
  int shown = 0;

  task automatic fail(string what);
    failures++;
    if (shown < SHOWN)
      $display("%0.3f ns  sample %0d slot %0d: %s", $realtime, samples, slot, what);
    else if (shown == SHOWN)
      $display("further failures are counted but not shown");
    shown++;
  endtask

  // state of the property checks
  int  enable_rise = -1000000;
  int  first_valid = -1000000;
  int  bank_rises [$];
  logic bank_signs [$];
  int  stator_rise = -1000000;
  logic stator_odd = 1'b0;
  int  bank_rise = -1000000;
  logic bank_odd = 1'b0;
  realtime run_fell_at = -1.0e9;
  int  phase_checks = 0;
  int  wakeup_checks = 0;
  int  patterns = 0;

  always @(negedge test_run) run_fell_at = $realtime;

  // model comparison, a quarter period after every clock edge
  int edges = 0;
  int last_reset_edge = 0;
  logic reset_seen = 1'b0;
  logic [0:OUTPUTS-1] last, up, down;
  int rose [0:OUTPUTS-1];
  int fell [0:OUTPUTS-1];

  initial
    for (int i = 0; i < OUTPUTS; i++) begin
      rose[i] = -1000000;
      fell[i] = -1000000;
    end

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(clk) begin
    edges++;
    #(HALF / 2);
    if (reset_seen || !rst_n) last_reset_edge = edges;
    reset_seen = 1'b0;
    checks++;
    if (actual !== expected) report_mismatch();

    // outputs move only at clock edges, so the properties are checked where one moved
    up = actual & ~last;
    down = ~actual & last;
    if ((up | down) != '0) monitor(edges);
    if (actual[TEST_DONE] && !test_run && $realtime - run_fell_at > 7 * HALF)
      fail("TEST_DONE still high three periods after TEST_RUN fell");
    last = actual;
  end

  task report_mismatch();
    for (int i = 0; i < OUTPUTS; i++)
      if (actual[i] !== expected[i])
        fail($sformatf("%s is %b, the model gives %b", output_name(i), actual[i], expected[i]));
  endtask

  function logic clean_since(int edge_index);
    return edge_index > last_reset_edge;
  endfunction

  task expect_edge(string what, int found, int wanted);
    if (found != wanted) fail($sformatf("%s %0d half-periods apart, expected %0d", what, found, wanted));
  endtask

  task monitor(int k);
    for (int i = 0; i < OUTPUTS; i++) begin
      if (up[i]) rose[i] = k;
      if (down[i]) fell[i] = k;
    end

    // exclusive switches
    if (actual[ST_F] && (actual[ST_EVEN] || actual[ST_ODD])) fail("stators at F and at a reference together");
    if (actual[ST_EVEN] && actual[ST_ODD]) fail("st_even and st_odd together");
    if (actual[PL_F] && actual[PL_PM]) fail("plate at F and at PM together");
    if (actual[SAMP_A] && actual[HOLD_A]) fail("pair A samples and holds together");
    if (actual[SAMP_B] && actual[HOLD_B]) fail("pair B samples and holds together");
    if (actual[BANK_A_P] && actual[BANK_A_N]) fail("bank A driven both ways");
    if (actual[BANK_B_P] && actual[BANK_B_N]) fail("bank B driven both ways");
    if (actual[BANK_F] && (actual[BANK_A_P] || actual[BANK_A_N] || actual[BANK_B_P] || actual[BANK_B_N]))
      fail("banks at F and driven together");
    if (actual[AZ] && !actual[PM_F]) fail("AZ closed with PM off F");
    if (actual[PM_F] && !actual[ST_F] && !actual[TEST_MODE]) fail("PM at F with the stators off F");
    if (actual[TEST_MODE] && actual[ST_ODD]) fail("a stator on the swapped reference in test mode");
    if (actual[TEST_MODE] && actual[ENABLE] && down[ST_EVEN]) fail("the stators left the references in test mode");
    if (actual[VALID] && !actual[PL_PM]) fail("VALID outside phi3");
    if (actual[TEST_DONE] && !(actual[TEST_MODE] && actual[ENABLE])) fail("TEST_DONE outside test mode");

    // release order at the end of phi1, and phi1 length
    // in test mode the stators rest on the references and the banks carry the phases
    if (!actual[TEST_MODE]) phase_end(k, ST_F, ST_EVEN, ST_ODD, stator_rise, stator_odd);
    phase_end(k, BANK_F, BANK_A_P, BANK_A_N, bank_rise, bank_odd);

    // phi2 to phi3: the plate leaves F before it joins PM
    if (up[PL_PM] && clean_since(k - 2)) begin
      expect_edge("plate off F to plate on PM", k - fell[PL_F], 1);
      if ((actual[ST_EVEN] || actual[ST_ODD]) && !actual[TEST_MODE]) begin
        expect_edge("phi2", k - stator_rise, 22);
        phase_checks++;
      end
      if (actual[BANK_A_P] || actual[BANK_A_N]) begin
        expect_edge("phi2", k - bank_rise, 22);
        phase_checks++;
      end
      if (actual[GM_SIGN] !== !actual[F_ODD]) fail("gm_sign in phi3 does not follow the chop");
      if (first_valid > enable_rise && clean_since(first_valid) && actual[ENABLE] && !up[VALID])
        fail("VALID missing in phi3 of a settled sample");
    end
    if (up[PL_F] && fell[PL_PM] > k - SAMPLE && clean_since(k - 2))
      expect_edge("plate off PM to plate at F", k - fell[PL_PM], 1);

    // phi3 to phi1: the stators return to F half a period after the reference
    if (up[ST_F] && clean_since(k - 2)) begin
      if (fell[ST_EVEN] == k - 1 || fell[ST_ODD] == k - 1) begin
        expect_edge("phi3", k - rose[PL_PM], 22);
        phase_checks++;
      end else begin
        fail("stators back at F without a stator drive ending half a period before");
      end
    end

    // wake-up
    if (up[ENABLE]) begin
      enable_rise = k;
      if (!up[INT_RST]) fail("integrator reset does not start with the first enabled sample");
    end
    if (down[INT_RST] && actual[ENABLE] && clean_since(enable_rise)) begin
      expect_edge("integrator reset", k - enable_rise, 2 * SAMPLE);
      wakeup_checks++;
    end
    if (up[VALID]) begin
      if (first_valid < enable_rise && clean_since(enable_rise)) begin
        expect_edge("EN to first VALID", k - enable_rise, 10 * SAMPLE + 43);
        wakeup_checks++;
      end
      first_valid = k;
    end
    if (down[VALID] && clean_since(rose[VALID]))
      expect_edge("VALID", k - rose[VALID], 18);
    if ((down[HOLD_A] || down[HOLD_B] || down[GM_INT]) && actual[ENABLE] && clean_since(k - 2) &&
        (actual[VALID] || down[VALID] || k - fell[VALID] < 2))
      fail("VALID not closed a period before the Gm output gate and the hold pairs switch");
    if (up[INT_RST] && !up[ENABLE]) fail("integrator reset without a new enable");

    // test banks: +dC for 64 samples, -dC for 64, then TEST_DONE
    if (up[BANK_A_P] || up[BANK_A_N]) begin
      logic sign;
      sign = actual[BANK_A_P] ^ actual[F_ODD];
      bank_rises.push_back(k);
      bank_signs.push_back(sign);
      if (bank_rises.size() > 200) begin
        void'(bank_rises.pop_front());
        void'(bank_signs.pop_front());
      end
      if (actual[TEST_DONE] && sign) fail("banks left -dC while TEST_DONE is high");
    end
    if (up[TEST_DONE]) begin
      int n;
      logic good;
      n = bank_rises.size();
      good = n >= 128;
      for (int j = 1; j <= 128 && good; j++)
        good = bank_rises[n - j] == k - 43 - SAMPLE * (j - 1) && bank_signs[n - j] == (j > 64);
      if (!good) fail("TEST_DONE rose without 64 samples of +dC and then 64 of -dC just before");
      else if (clean_since(k - 130 * SAMPLE)) patterns++;
    end
    if (down[TEST_DONE] && actual[TEST_MODE] && actual[ENABLE] && clean_since(k - 1)
        && $realtime - run_fell_at > 8 * HALF)
      fail("TEST_DONE fell with TEST_RUN high");
  endtask

  // one phase sequence seen through an F select and its two drives
  task phase_end(int k, int f, int drive_p, int drive_n, inout int drive_rise, inout logic drive_odd);
    if (down[f] && actual[PL_F] && clean_since(k - 3)) begin
      expect_edge("AZ open to F released", k - fell[AZ], 2);
      expect_edge("PM off F to F released", k - fell[PM_F], 1);
    end
    if ((up[drive_p] || up[drive_n]) && clean_since(k - 2)) begin
      logic odd;
      odd = actual[F_ODD];
      expect_edge("F released to drive", k - fell[f], 1);
      if (rose[f] > k - SAMPLE) begin
        expect_edge("phi1", k - rose[f], 20);
        phase_checks++;
      end
      if (drive_rise == k - SAMPLE && clean_since(drive_rise) && odd == drive_odd)
        fail("chop did not alternate between successive samples");
      if (f == ST_F && actual[ST_ODD] !== odd) fail("stator drive does not match the F select");
      if (actual[GM_SIGN] !== odd) fail("gm_sign in phi2 does not follow the chop");
      if (actual[HOLD_A] !== !odd || actual[HOLD_B] !== odd) fail("hold pair does not follow the chop");
      if (actual[SAMP_A] !== odd || actual[SAMP_B] !== !odd) fail("tracking pair does not follow the chop");
      drive_rise = k;
      drive_odd = odd;
    end
  endtask

  // stimulus coverage: every pin, both directions, every slot, near both edges and mid-slot
  bit covered [0:3][0:1][0:SLOTS-1][0:CLASSES-1];
  int toggles [0:3];
  int rises [0:3];
  int falls [0:3];

  // a pin change at a given slot: just after the edge, mid-slot or just before the next edge
  task automatic change(int pin, int target, int position);
    realtime offset;
    do begin
      @(clk);
      #0.010;
    end while (slot != target);
    case (position)
      0: offset = 0.020 + 0.480 * fraction();
      1: offset = fraction() < 0.5 ? 2.0 + 6.0 * fraction() : 11.5 + 6.0 * fraction();
      default: offset = HALF - 0.020 - 0.480 * fraction();
    endcase
    #(offset - 0.010);
    covered[pin][pins[pin] ? 1 : 0][slot][position] = 1'b1;
    pins[pin] = ~pins[pin];
  endtask

  // the next change of a pin, so that rises and falls each sweep every slot and position
  task automatic toggle(int pin);
    int order, target, position;
    if (!pins[pin]) begin
      order = rises[pin];
      rises[pin] = order + 1;
      target = (order * 29 + pin * 5) % SLOTS;
      position = (order / SLOTS + pin) % CLASSES;
    end else begin
      order = falls[pin];
      falls[pin] = order + 1;
      target = (order * 23 + 7 + pin * 11) % SLOTS;
      position = (order / SLOTS + pin + 1) % CLASSES;
    end
    change(pin, target, position);
    toggles[pin] = toggles[pin] + 1;
  endtask

  // a change at any time, outside the coverage count
  task automatic set_pin(int pin, logic value);
    #(0.1 + 2.0 * HALF * fraction());
    pins[pin] = value;
  endtask

  task automatic wait_samples(int count);
    repeat (count * SAMPLE) @(clk);
  endtask

  task automatic wait_half_periods(int count);
    repeat (count) @(clk);
  endtask

  function automatic logic swept(int pin);
    return rises[pin] >= SLOTS * CLASSES && falls[pin] >= SLOTS * CLASSES;
  endfunction

  // sequence events seen in the model
  int completed = 0, aborted_plus = 0, aborted_minus = 0, waited_starts = 0, done_cleared = 0;
  int previous_state = IDLE, previous_index = 0, armed_at = 0;

  always @(posedge clk) begin
    #0.005;
    if (previous_state == RUNNING && sequence_state == DONE) completed++;
    if (previous_state == RUNNING && sequence_state == IDLE) begin
      if (previous_index < 64) aborted_plus++;
      else aborted_minus++;
    end
    if (previous_state == DONE && sequence_state == IDLE && test_run) done_cleared++;
    if (previous_state != ARMED && sequence_state == ARMED) armed_at = samples;
    if (previous_state == ARMED && sequence_state == RUNNING && samples > armed_at + 1) waited_starts++;
    previous_state = sequence_state;
    previous_index = sequence_index;
  end

  // stimulus
  initial begin
    int resets;
    resets = 0;
    #(6 * HALF + 7.3);
    rst_n = 1'b1;

    // wake-up: EN toggled across every slot
    while (!swept(PIN_EN)) begin
      toggle(PIN_EN);
      if (!pins[PIN_EN]) wait_samples(pick(0, 2));
      else if (pick(0, 3) == 0) wait_samples(pick(9, 12));
      else wait_samples(pick(1, 4));
      if (pick(0, 7) == 0) set_pin(PIN_TEST_EN, ~pins[PIN_TEST_EN]);
    end
    set_pin(PIN_TEST_EN, 1'b0);
    if (!pins[PIN_EN]) toggle(PIN_EN);
    wait_samples(11);

    // test mode by pins
    fork
      while (!swept(PIN_TEST_EN)) begin
        toggle(PIN_TEST_EN);
        wait_samples(pick(0, 3));
      end
      while (!swept(PIN_TEST_SIGN)) begin
        toggle(PIN_TEST_SIGN);
        wait_samples(pick(0, 2));
      end
    join
    if (!pins[PIN_TEST_EN]) toggle(PIN_TEST_EN);
    wait_samples(2);

    // sequenced test
    for (int i = 0; !swept(PIN_TEST_RUN); i++) begin
      int mode;
      mode = i % 48;
      if (mode == 1) begin
        set_pin(PIN_EN, 1'b0);
        wait_samples(pick(1, 2));
        set_pin(PIN_EN, 1'b1);
        wait_samples(pick(0, 8));
      end
      if (pick(0, 1)) set_pin(PIN_TEST_SIGN, ~pins[PIN_TEST_SIGN]);
      toggle(PIN_TEST_RUN);
      case (mode)
        0: wait_samples(pick(129, 134));
        1: wait_samples(pick(139, 150));
        2, 14: begin
          wait_samples(mode == 2 ? pick(1, 128) : pick(129, 133));
          set_pin(PIN_TEST_EN, 1'b0);
          wait_samples(pick(1, 2));
          set_pin(PIN_TEST_EN, 1'b1);
          wait_samples(pick(2, 4));
        end
        3, 15: begin
          wait_samples(mode == 3 ? pick(1, 128) : pick(129, 133));
          set_pin(PIN_EN, 1'b0);
          wait_samples(pick(1, 2));
          set_pin(PIN_EN, 1'b1);
          wait_samples(pick(10, 14));
        end
        4, 5: wait_samples(pick(1, 64));
        6, 7: begin
          wait_samples(pick(66, 129));
          if (pick(0, 1)) set_pin(PIN_TEST_SIGN, ~pins[PIN_TEST_SIGN]);
        end
        8, 9, 10, 11, 12, 13: wait_half_periods(pick(1, 12));
        default: wait_samples(pick(0, 2));
      endcase
      toggle(PIN_TEST_RUN);
      if (pick(0, 3) == 0) wait_half_periods(pick(1, 6));
      else wait_samples(pick(0, 2));
    end

    // everything at once, with short glitches and resets
    for (int i = 0; i < 1000; i++) begin
      int choice;
      choice = pick(0, 99);
      if (choice < 2) begin
        #(0.3 + HALF * 8.0 * fraction());
        rst_n = 1'b0;
        #(0.2 + HALF * 4.0 * fraction());
        rst_n = 1'b1;
        resets++;
      end else begin
        int pin;
        pin = choice < 10 ? PIN_EN : choice < 30 ? PIN_TEST_EN : choice < 55 ? PIN_TEST_SIGN : PIN_TEST_RUN;
        case (pick(0, 2))
          0: #(0.1 + 2.0 * HALF * fraction());
          1: wait_half_periods(pick(1, SLOTS));
          default: wait_samples(pick(1, 3));
        endcase
        #(0.1 + 2.0 * HALF * fraction());
        pins[pin] = ~pins[pin];
      end
    end
    wait_samples(3);

    // coverage
    for (int pin = 0; pin < 4; pin++) begin
      int missing;
      missing = 0;
      for (int direction = 0; direction < 2; direction++)
        for (int s = 0; s < SLOTS; s++)
          for (int c = 0; c < CLASSES; c++)
            if (!covered[pin][direction][s][c]) missing++;
      $display("%s: %0d swept changes, %0d slot and edge positions missed", pin_name(pin), toggles[pin], missing);
      if (missing > 0) fail($sformatf("%s missed %0d slot and edge positions", pin_name(pin), missing));
    end
    $display("phase length checks: %0d, wake-up checks: %0d, resets: %0d", phase_checks, wakeup_checks, resets);
    $display("sequences: %0d completed, %0d checked at TEST_DONE, %0d started after the wake-up",
             completed, patterns, waited_starts);
    $display("sequences: %0d aborted in +dC, %0d in -dC, %0d done flags cleared by EN or TEST_EN",
             aborted_plus, aborted_minus, done_cleared);
    if (phase_checks < 1000) fail("fewer than 1000 phase length checks");
    if (wakeup_checks < 50) fail("fewer than 50 wake-up checks");
    if (patterns < 6) fail("fewer than 6 sequences checked at TEST_DONE");
    if (waited_starts < 3) fail("fewer than 3 sequences started after the wake-up");
    if (aborted_plus < 5 || aborted_minus < 5) fail("fewer than 5 sequences aborted in each half");
    if (done_cleared < 2) fail("fewer than 2 done flags cleared by EN or TEST_EN");
    if (resets < 8) fail("fewer than 8 resets in the random run");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
