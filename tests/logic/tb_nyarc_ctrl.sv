// nyarc_ctrl testbench
`timescale 1ns/1fs

module tb_nyarc_ctrl;

  localparam real CLOCK_NS = 3.90625;
  localparam int  TIMEOUT_CLOCKS = 1024;
  // A times the wait, 9 to 10 of its own periods after REF's last rise
  localparam int  TIMEOUT_PERIODS = 11;
  localparam int  SAMPLING_CODES = 8;

  logic clk = 0, rst_n = 1, start = 0;
  logic ref_out = 0, phase = 0, out_a = 0, out_b = 0;
  logic en, valid, busy, error;
  logic [1:0] dither;
  logic [12:0] code;

  nyarc_ctrl dut (
    .clk, .rst_n, .start, .\ref (ref_out), .out_a, .out_b,
    .en, .dither, .code, .valid, .busy, .error
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // oscillator settings of the running case
  real period_clocks = 128.4;   // REF period without dither
  real lag_a = 0.08;            // A's rise after REF's rise, in periods
  real fraction = 0.5;          // phase high fraction
  int  slip_a_period = -1;      // REF period index given an extra A rise
  int  slip_b_period = -1;
  bit  b_first = 0;             // B rises once before A's first rise after en
  int  stop_period = -1;        // REF stops after this many rises
  real free_clocks = 140.0;     // A's own period once REF stops
  bit  a_stops = 0;             // A stops with REF instead of running on
  int  ref_rises = 0;
  int  en_falls = 0;
  realtime last_ref_rise;
  int  failures = 0;

  // REF, A and B: REF runs while en is high, and each period stretches by the
  // dither bits (about 1/4 and 1/2 clock), with A and B at fixed fractions
  always begin
    int falls;
    wait (en);
    falls = en_falls;
    #(200.0);
    while (en && ref_rises != stop_period) begin
      real period_ns;
      ref_out = 1;
      ref_rises++;
      last_ref_rise = $realtime;
      #(0.5);
      period_ns = (period_clocks + 0.25 * dither[0] + 0.5 * dither[1]) * CLOCK_NS;
      pulse_a(period_ns, lag_a, ref_rises == slip_a_period);
      if (b_first && ref_rises == 1) pulse_b(period_ns, 0.01, 0);
      pulse_b(period_ns, lag_a + fraction, ref_rises == slip_b_period);
      #(period_ns / 2 - 0.5);
      ref_out = 0;
      #(period_ns / 2);
    end
    ref_out = 0;

    // A runs on alone at its own period unless it stops too
    if (en_falls == falls && !a_stops) begin
      #(lag_a * period_clocks * CLOCK_NS);
      while (en_falls == falls) begin
        out_a = 1;
        #(free_clocks * CLOCK_NS / 2);
        out_a = 0;
        #(free_clocks * CLOCK_NS / 2);
      end
    end
    wait (en_falls != falls);
  end

  // A pulse queued before en fell is dropped, so that no edge belongs to no conversion
  task automatic pulse_a(real period_ns, real at, bit extra);
    int falls;
    falls = en_falls;
    fork
      begin
        #(at * period_ns - 0.5) if (en_falls == falls) out_a = 1;
        #(period_ns / 2) out_a = 0;
        if (extra) begin
          #(0.1 * period_ns) if (en_falls == falls) out_a = 1;
          #(0.1 * period_ns) out_a = 0;
        end
      end
    join_none
  endtask

  task automatic pulse_b(real period_ns, real at, bit extra);
    int falls;
    falls = en_falls;
    fork
      begin
        #(at * period_ns - 0.5) if (en_falls == falls) out_b = 1;
        #(period_ns / 2) out_b = 0;
        if (extra) begin
          #(0.1 * period_ns) if (en_falls == falls) out_b = 1;
          #(0.1 * period_ns) out_b = 0;
        end
      end
    join_none
  endtask

  // phase model: set on A's rise, cleared on B's rise, clear while en is low
  always @(posedge out_a) if (en) phase = 1;
  always @(posedge out_b) if (en) phase = 0;
  always @(negedge en) begin
    en_falls++;
    phase = 0;
    out_a = 0;
    out_b = 0;
  end

  // the logic's own phase against the model, just after every clk fall while en is high
  int phase_samples, phase_mismatches;
  always @(negedge clk) begin
    #(0.05);
    if (en) begin
      phase_samples++;
      phase_mismatches += (dut.phase !== phase);
    end
  end

  // count the window's clocks with phase high and low as the logic should
  int reference_high, reference_low;
  always @(posedge clk)
    if (dut.window) begin
      reference_high += phase;
      reference_low += !phase;
    end

  // count the dither bits over each window
  int dither_high0, dither_high1;
  always @(posedge ref_out) begin
    #(1.0);
    if (dut.window) begin
      dither_high0 += dither[0];
      dither_high1 += dither[1];
    end
  end

  // record the LFSR state at each window's first REF rise; a completed
  // conversion takes 97 steps, so the next window starts 33 states later
  function automatic logic [5:0] lfsr_step(logic [5:0] state);
    return {state[4:0], state[5] ^ state[4] ^ (state[4:0] == 5'd0)};
  endfunction

  bit window_before = 0;
  bit have_window_start = 0;
  logic [5:0] window_start;
  int window_start_misses = 0;
  int window_starts = 0;
  always @(posedge ref_out) begin
    #(1.0);
    if (dut.window && !window_before) begin
      logic [5:0] expected;
      expected = window_start;
      repeat (33) expected = lfsr_step(expected);
      if (have_window_start && dut.lfsr != expected) window_start_misses++;
      if (have_window_start) window_starts++;
      window_start = dut.lfsr;
      have_window_start = 1;
    end
    window_before = dut.window;
  end

  task automatic check(bit condition, string message);
    if (condition) $display("  pass: %s", message);
    else begin
      $display("  FAIL: %s", message);
      failures++;
    end
  endtask

  task automatic configure(real period, real high_fraction);
    period_clocks = period;
    fraction = high_fraction;
    slip_a_period = -1;
    slip_b_period = -1;
    b_first = 0;
    stop_period = -1;
    a_stops = 0;
    ref_rises = 0;
    dither_high0 = 0;
    reference_high = 0;
    reference_low = 0;
    dither_high1 = 0;
  endtask

  // Run one conversion and wait for its result. start is held until the
  // window ends and then dropped, which ends the next conversion at once.
  task automatic convert(output int result, output bit result_error);
    start = 1;
    @(posedge busy);
    @(posedge dut.reading);
    start = 0;
    @(posedge valid);
    result = code;
    result_error = error;
    wait (!busy);
    repeat (20) @(posedge clk);
    ref_rises = 0;
    have_window_start = 0;
  endtask

  // Drop start and check that en falls within 4 clocks
  task automatic drop_start();
    realtime stop_time;
    start = 0;
    stop_time = $realtime;
    wait (!en);
    check(($realtime - stop_time) / CLOCK_NS <= 4,
          $sformatf("en low %.1f clocks after start fell", ($realtime - stop_time) / CLOCK_NS));
    repeat (8) @(posedge clk);
  endtask

  // REF stops after 50 rises while A runs on alone at its own period
  task automatic stop_ref_case(real period, real a_clocks);
    realtime stop_time;
    configure(period, 0.5);
    stop_period = 50;
    free_clocks = a_clocks;
    $display("REF at %.1f clocks stopped after 50 rises, A running on at %.1f clocks a period",
             period_clocks, free_clocks);
    start = 1;
    wait (ref_rises == 50);
    @(negedge ref_out);
    wait (!en);
    stop_time = $realtime;
    check((stop_time - last_ref_rise) / CLOCK_NS >= TIMEOUT_CLOCKS &&
          (stop_time - last_ref_rise) / CLOCK_NS <= TIMEOUT_PERIODS * free_clocks,
          $sformatf("en low %.1f clocks after the last REF rise", (stop_time - last_ref_rise) / CLOCK_NS));
    repeat (16) @(posedge clk);
    check(error && !valid && !busy, "error set, valid and busy low while start is high");
    start = 0;
    free_clocks = 140.0;
    repeat (40) @(posedge clk);
  endtask

  task automatic ratio_case(real period, real high_fraction);
    int result;
    bit result_error;
    real expected, ideal;
    configure(period, high_fraction);
    $display("ratio %.4f at %.2f clocks a period", high_fraction, period);
    convert(result, result_error);
    expected = 8192.0 * reference_high / (reference_high + reference_low);
    ideal = 8192.0 * high_fraction;
    check(!result_error, "error low");
    check(result >= expected - 1.0 && result <= expected + 1.0,
          $sformatf("code %0d against 8192 high/total %.2f (high %0d, total %0d)",
                    result, expected, reference_high, reference_high + reference_low));
    check(result >= ideal - SAMPLING_CODES && result <= ideal + SAMPLING_CODES,
          $sformatf("code %0d against the ideal %.2f within %0d codes", result, ideal, SAMPLING_CODES));
    check(dither_high0 == 32 && dither_high1 == 32,
          $sformatf("dither high in %0d and %0d of 64 periods", dither_high0, dither_high1));
    check(!en && !busy, "en and busy low after the conversion");
  endtask

  // The dither adds 0.375 clock a period on average, so a window counts about
  // 64 (period + 0.375) clocks.
  task automatic bound_case(real period, bit in_range);
    int result;
    bit result_error;
    int total;
    string side;
    side = in_range ? "inside" : "outside";
    configure(period, 0.5);
    $display("total %s the bounds (%.2f clocks a period)", side, period);
    convert(result, result_error);
    total = reference_high + reference_low;
    check(in_range == (total >= dut.TOTAL_MIN && total <= dut.TOTAL_MAX),
          $sformatf("window of %0d clocks against %0d to %0d", total, dut.TOTAL_MIN, dut.TOTAL_MAX));
    check(result_error == !in_range, $sformatf("error %0d with code %0d", result_error, result));
    if (in_range)
      check(result >= 4096 - SAMPLING_CODES && result <= 4096 + SAMPLING_CODES,
            $sformatf("code %0d against the ideal 4096 within %0d codes", result, SAMPLING_CODES));
  endtask

  initial begin
    int result;
    bit result_error;
    realtime stop_time;

    // reset
    #(1.0) rst_n = 0;
    repeat (4) @(posedge clk);
    #(1.0) rst_n = 1;
    repeat (8) @(posedge clk);
    $display("reset");
    check(!en && !busy && !valid && !error && dither == 0 && code == 0, "outputs idle after reset");

    // code against the phase ratio
    ratio_case(128.4, 0.25);
    ratio_case(128.4, 0.5);
    ratio_case(128.4, 0.75);
    ratio_case(128.0, 0.5);
    ratio_case(128.5, 0.3712);
    ratio_case(152.0, 0.61);

    // slip of A: one extra rise inside the window
    configure(128.4, 0.5);
    slip_a_period = 60;
    $display("slip of A");
    convert(result, result_error);
    check(result_error, "error set");
    check(result == 8191, $sformatf("code %0d against 8191", result));

    // slip of B
    configure(128.4, 0.5);
    slip_b_period = 60;
    $display("slip of B");
    convert(result, result_error);
    check(result_error, "error set");
    check(result == 0, $sformatf("code %0d against 0", result));

    // totals just inside and just outside each bound
    bound_case(87.5, 0);
    bound_case(87.75, 1);
    bound_case(183.5, 1);
    bound_case(183.75, 0);

    // high counter wraps past 32,767 while the total looks in range
    configure(640.0, 0.85);
    $display("high counter wraps (640 clocks a period, phase high 85%%)");
    convert(result, result_error);
    check(result_error, $sformatf("error set with code %0d", result));

    // REF stops in the window and A runs on alone, at typical and at the fast
    // corner's period with A at +40 mV's
    stop_ref_case(128.4, 140.0);
    stop_ref_case(108.7, 114.3);

    // REF never starts, A runs
    configure(128.4, 0.5);
    stop_period = 0;
    $display("REF never starts");
    start = 1;
    @(posedge en);
    stop_time = $realtime;
    wait (!en);
    check(($realtime - stop_time) / CLOCK_NS >= TIMEOUT_CLOCKS &&
          ($realtime - stop_time) / CLOCK_NS <= TIMEOUT_PERIODS * free_clocks,
          $sformatf("en low %.1f clocks after it rose", ($realtime - stop_time) / CLOCK_NS));
    repeat (16) @(posedge clk);
    check(error && !valid && !busy, "error set, valid and busy low");
    start = 0;
    repeat (40) @(posedge clk);

    // a good conversion after the timeouts clears error
    ratio_case(128.4, 0.5);

    // start falls in the window
    configure(128.4, 0.5);
    $display("start falls in the window");
    begin
      int held_code;
      bit held_valid, held_error;
      held_code = code;
      held_valid = valid;
      held_error = error;
      start = 1;
      wait (ref_rises == 60);
      drop_start();
      check(!busy && valid == held_valid && code == held_code && error == held_error,
            "busy low, last code, valid and error held");
      check(dut.high_down == 0 && dut.low_down == 0 && dut.down_a == 0 && dut.down_b == 0,
            "counters cleared");
    end
    repeat (40) @(posedge clk);

    // REF and A both stop: only start falling ends the conversion
    configure(128.4, 0.5);
    stop_period = 40;
    a_stops = 1;
    $display("REF and A stop after 40 rises");
    start = 1;
    wait (ref_rises == 40);
    @(negedge ref_out);
    repeat (4 * TIMEOUT_CLOCKS) @(posedge clk);
    check(en && busy, "en and busy still high with no edge to time out on");
    drop_start();
    check(!busy, "busy low");
    repeat (40) @(posedge clk);

    // a good conversion after the aborted ones
    ratio_case(128.4, 0.6);

    // start falls across the window's last REF rise: each try either gives no
    // new result or the exact code, never a result from cleared counters
    for (int offset = -12; offset <= 12; offset += 2) begin
      int held_code;
      int valid_rises;
      bit good;
      configure(128.4, 0.5);
      held_code = code;
      valid_rises = 0;
      start = 1;
      wait (ref_rises == 95);
      #(128.4 * CLOCK_NS + offset) start = 0;
      fork
        begin
          repeat (120) @(posedge clk);
        end
        begin
          forever begin
            @(posedge valid);
            valid_rises++;
          end
        end
      join_any
      disable fork;
      wait (!busy);
      good = valid_rises == 0 ? code == held_code
                              : !error && code >= 4096 - SAMPLING_CODES && code <= 4096 + SAMPLING_CODES;
      check(good, $sformatf("start falls %0d ns from the 96th REF rise: %0d results, code %0d, error %0d",
                            offset, valid_rises, code, error));
      repeat (40) @(posedge clk);
    end

    // start held high: back-to-back conversions
    configure(128.4, 0.4);
    $display("start held high");
    window_starts = 0;
    window_start_misses = 0;
    start = 1;
    for (int k = 0; k < 3; k++) begin
      @(negedge valid);
      @(posedge valid);
      check(en && busy, $sformatf("conversion %0d: en and busy stay high", k));
      check(!error && code >= 3276.8 - SAMPLING_CODES && code <= 3276.8 + SAMPLING_CODES,
            $sformatf("conversion %0d: code %0d against the ideal 3276.80 within %0d codes",
                      k, code, SAMPLING_CODES));
    end
    start = 0;
    wait (!busy);
    check(!en, "en low after start falls");
    check(window_starts >= 2 && window_start_misses == 0,
          $sformatf("%0d back-to-back windows start 33 LFSR states apart (%0d misses)",
                    window_starts, window_start_misses));

    // B first after en, last so that the earlier cases keep their dither
    // sequence: the phase logic must keep no state from it
    configure(128.4, 0.5);
    b_first = 1;
    $display("B rises first after en");
    convert(result, result_error);
    check(!result_error, "error low");
    check(result >= 4096 - SAMPLING_CODES && result <= 4096 + SAMPLING_CODES,
          $sformatf("code %0d against the ideal 4096 within %0d codes", result, SAMPLING_CODES));

    $display("phase against its model");
    check(phase_samples > 0 && phase_mismatches == 0,
          $sformatf("%0d of %0d clk samples with en high differ", phase_mismatches, phase_samples));

    if (failures == 0) $display("ALL CHECKS PASSED");
    else $display("%0d CHECKS FAILED", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(3ms);
    $display("FAIL: watchdog expired");
    $finish;
  end

endmodule
