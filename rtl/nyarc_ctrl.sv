// NYARC conversion control
//
// valid is a level. It is cleared when the division of a conversion starts
// (15 clocks before its code is written) and set together with the new code,
// so code, valid and error never change while valid is high. A REF timeout
// clears valid and sets error without touching code.
//
// The port named ref is a keyword in SystemVerilog, so it is written as the
// escaped identifier \ref in this file.

module nyarc_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        \ref ,
  input  logic        phase,
  input  logic        out_a,
  input  logic        out_b,
  output logic        en,
  output logic [1:0]  dither,
  output logic [12:0] code,
  output logic        valid,
  output logic        busy,
  output logic        error
);

  localparam int WAIT_PERIODS   = 32;
  localparam int WINDOW_PERIODS = 64;
  localparam int LAST_PERIOD    = WAIT_PERIODS + WINDOW_PERIODS - 1;
  localparam int SILENCE_TICKS  = 125;
  localparam int TOTAL_MIN      = 6144;
  localparam int TOTAL_MAX      = 10240;
  localparam int COUNT_BITS     = 16;

  logic running;
  logic division_busy;
  logic abort;

  assign en   = running;
  assign busy = running | division_busy;

  // ---------------------------------------------------------------------
  // REF domain: period count, window, dither, A and B snapshots

  logic [6:0] period;
  logic       window;
  logic       arm;
  logic       ref_toggle;
  logic [5:0] lfsr;
  logic [6:0] gray_a, gray_b;
  logic [6:0] a_first, a_last, b_first, b_last;

  wire [6:0] period_next = (period == 7'(LAST_PERIOD)) ? 7'd0 : period + 7'd1;

  // Step a 6-bit LFSR with the all-zero state inserted, so any 64
  // consecutive states hold every value once and each dither bit is high
  // in exactly 32 of the 64 window periods.
  wire       lfsr_feedback = lfsr[5] ^ lfsr[4] ^ (lfsr[4:0] == 5'd0);
  wire [5:0] lfsr_next     = {lfsr[4:0], lfsr_feedback};

  always_ff @(posedge \ref or negedge running)
    if (!running) begin
      period     <= '0;
      window     <= 1'b0;
      arm        <= 1'b0;
      ref_toggle <= 1'b0;
      lfsr       <= 6'd1;
      dither     <= 2'b00;
    end else begin
      period     <= period_next;
      window     <= period_next >= 7'(WAIT_PERIODS);
      arm        <= period_next >= 7'(WAIT_PERIODS - 2);
      ref_toggle <= ~ref_toggle;
      lfsr       <= lfsr_next;
      dither     <= {lfsr_next[3], lfsr_next[0]};
    end

  // Take the A and B snapshots at the window's first and last REF rise.
  // A rises after REF's rise and B near REF's fall, so both Gray counts are
  // quiet when REF rises. They have no reset, so that they survive en falling
  // while the division still reads them.
  always_ff @(posedge \ref ) begin
    if (running && period == 7'(WAIT_PERIODS - 1)) begin
      a_first <= gray_a;
      b_first <= gray_b;
    end
    if (running && period == 7'(LAST_PERIOD)) begin
      a_last <= gray_a;
      b_last <= gray_b;
    end
  end

  // ---------------------------------------------------------------------
  // A and B domains: Gray rise counters

  nyarc_gray_counter count_a (.clk(out_a), .rst_n(running), .gray(gray_a));
  nyarc_gray_counter count_b (.clk(out_b), .rst_n(running), .gray(gray_b));

  // ---------------------------------------------------------------------
  // Prescaler, the only full-rate logic outside the window

  logic       prescale_clk;
  logic [2:0] prescale;
  logic       halted;

  // Note that start reaches the gate's latch unsynchronized. A metastable
  // latch can only shorten one prescaler clock, and every prescaler state is
  // legal, so the synchronized copy in the tick domain decides the rest.
  nyarc_clock_gate gate_prescale (
    .clk(clk),
    .enable(start | running | division_busy | abort | halted),
    .gclk(prescale_clk)
  );

  // Divide by 8 with a ripple counter, so only its first stage runs at the
  // full rate. The tick domain is clocked by the rise of the last stage,
  // one prescaler clock in 8 and about 1 ns after clk's rise.
  nyarc_ripple_counter #(.WIDTH(3)) count_prescale (
    .clk(prescale_clk), .clear(!rst_n), .count(prescale)
  );

  // ---------------------------------------------------------------------
  // Tick domain (one clock in 8): start, timeout, sequencing

  logic       tick_clk;
  logic [1:0] start_sync, arm_sync, toggle_sync;
  logic       toggle_seen, arm_seen;
  logic [6:0] silence;
  logic       division_request, division_ack;
  logic       clear_counts;

  assign tick_clk = prescale[2];

  assign division_busy = division_request ^ division_ack;

  wire ref_seen   = toggle_sync[1] != toggle_seen;
  wire window_end = arm_seen && !arm_sync[1] && running;
  wire timed_out  = running && silence == 7'(SILENCE_TICKS) && !ref_seen;

  always_ff @(posedge tick_clk or negedge rst_n)
    if (!rst_n) begin
      start_sync       <= '0;
      arm_sync         <= '0;
      toggle_sync      <= '0;
      toggle_seen      <= 1'b0;
      arm_seen         <= 1'b0;
      silence          <= '0;
      running          <= 1'b0;
      halted           <= 1'b0;
      abort            <= 1'b0;
      division_request <= 1'b0;
      clear_counts     <= 1'b1;
    end else begin
      start_sync  <= {start_sync[0], start};
      arm_sync    <= {arm_sync[0], arm};
      toggle_sync <= {toggle_sync[0], ref_toggle};
      toggle_seen <= toggle_sync[1];
      arm_seen    <= arm_sync[1];
      abort       <= timed_out;

      // count ticks since the last REF rise
      if (!running || ref_seen) silence <= '0;
      else                      silence <= silence + 7'd1;

      // start, continue or stop
      if (timed_out) begin
        running <= 1'b0;
        halted  <= 1'b1;
      end else if (window_end) begin
        division_request <= ~division_request;
        if (!start_sync[1]) running <= 1'b0;
      end else if (!running && !halted && !division_busy && start_sync[1]) begin
        running <= 1'b1;
      end

      // wait for start low after a timeout
      if (!start_sync[1] && !timed_out) halted <= 1'b0;

      // hold the counters cleared outside the window and its division
      clear_counts <= !arm_sync[1] && !arm_seen && !division_busy;
    end

  // ---------------------------------------------------------------------
  // Count domain: full rate from 2 REF periods before the window to its end

  logic       count_clk, high_clk, low_clk;
  logic [1:0] window_sync, phase_sync;
  logic [COUNT_BITS-1:0] high_down, low_down;

  nyarc_clock_gate gate_count (
    .clk(clk),
    .enable(arm_sync[1]),
    .gclk(count_clk)
  );

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) begin
      window_sync <= '0;
      phase_sync  <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      phase_sync  <= {phase_sync[0], phase};
    end

  nyarc_clock_gate gate_high (
    .clk(count_clk),
    .enable(window_sync[1] & phase_sync[1]),
    .gclk(high_clk)
  );

  nyarc_clock_gate gate_low (
    .clk(count_clk),
    .enable(window_sync[1] & ~phase_sync[1]),
    .gclk(low_clk)
  );

  nyarc_ripple_counter #(.WIDTH(COUNT_BITS)) count_high (
    .clk(high_clk), .clear(clear_counts), .count(high_down)
  );

  nyarc_ripple_counter #(.WIDTH(COUNT_BITS)) count_low (
    .clk(low_clk), .clear(clear_counts), .count(low_down)
  );

  // ---------------------------------------------------------------------
  // Division domain: restoring division, result and its checks

  logic        divide_clk;
  logic [3:0]  step;
  logic [17:0] remainder;
  logic [13:0] quotient;

  nyarc_clock_gate gate_divide (
    .clk(clk),
    .enable(division_busy | abort),
    .gclk(divide_clk)
  );

  function automatic logic [6:0] gray_to_binary(input logic [6:0] gray);
    for (int i = 6; i >= 0; i--)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  // The ripple counters count down from zero.
  wire [COUNT_BITS-1:0] high  = -high_down;
  wire [COUNT_BITS-1:0] low   = -low_down;
  wire [16:0]           total = {1'b0, high} + {1'b0, low};

  wire [6:0] rises_a = gray_to_binary(a_last) - gray_to_binary(a_first);
  wire [6:0] rises_b = gray_to_binary(b_last) - gray_to_binary(b_first);

  wire total_good = total >= 17'(TOTAL_MIN) && total <= 17'(TOTAL_MAX);
  wire rises_good = rises_a == 7'(WINDOW_PERIODS) && rises_b == 7'(WINDOW_PERIODS);

  wire [18:0] trial = {1'b0, remainder} - {2'b0, total};
  wire        fits  = !trial[18];

  always_ff @(posedge divide_clk or negedge rst_n)
    if (!rst_n) begin
      step         <= '0;
      remainder    <= '0;
      quotient     <= '0;
      division_ack <= 1'b0;
      code         <= '0;
      valid        <= 1'b0;
      error        <= 1'b0;
    end else if (abort) begin
      step         <= '0;
      division_ack <= division_request;
      valid        <= 1'b0;
      error        <= 1'b1;
    end else if (step == 4'd0) begin
      remainder <= {2'b0, high};
      quotient  <= '0;
      valid     <= 1'b0;
      step      <= 4'd1;
    end else if (step <= 4'd14) begin
      remainder <= {fits ? trial[16:0] : remainder[16:0], 1'b0};
      quotient  <= {quotient[12:0], fits};
      step      <= step + 4'd1;
    end else begin
      // a slipped oscillator forces the code to the side it slipped to
      if (rises_good || rises_a == rises_b)
        code <= quotient[13] ? 13'd8191 : quotient[12:0];
      else
        code <= rises_a > rises_b ? 13'd8191 : 13'd0;
      error        <= !(rises_good && total_good);
      valid        <= 1'b1;
      step         <= '0;
      division_ack <= division_request;
    end

endmodule


// Latch-based clock gate, mapped to the kit's sg13g2_lgcp_1 in synthesis
module nyarc_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 cell (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;
`endif
endmodule


// Ripple down-counter: each stage toggles on the rise of the stage below,
// so only the first stage runs at the counted rate
module nyarc_ripple_counter #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             clear,
  output logic [WIDTH-1:0] count
);
  nyarc_toggle first (.clk(clk), .clear(clear), .q(count[0]));

  for (genvar i = 1; i < WIDTH; i++) begin : stage
    nyarc_toggle bit_flop (.clk(count[i-1]), .clear(clear), .q(count[i]));
  end
endmodule


module nyarc_toggle (
  input  logic clk,
  input  logic clear,
  output logic q
);
  always_ff @(posedge clk or posedge clear)
    if (clear) q <= 1'b0;
    else       q <= ~q;
endmodule


// Rise counter with a registered Gray output
module nyarc_gray_counter (
  input  logic       clk,
  input  logic       rst_n,
  output logic [6:0] gray
);
  logic [6:0] count;
  wire  [6:0] count_next = count + 7'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
endmodule
