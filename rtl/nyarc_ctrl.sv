// NYARC conversion control

module nyarc_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  // ref is a keyword, so the port is the escaped identifier \ref
  input  logic        \ref ,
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
  localparam int CLEAR_FIRST    = 3;
  // REF's window spans about 7,014 clocks at fast_hot and 10,023 at slow_cold.
  // The bounds stay 16% and 13% away from those with REF's period 4% off,
  // five times its sigma from mismatch.
  localparam int TOTAL_MIN      = 5632;
  localparam int TOTAL_MAX      = 11776;
  localparam int COUNT_BITS     = 15;
  localparam int TIMER_BITS     = 3;
  localparam int TIMEOUT_PERIODS = 7;

  logic running;
  logic hold;
  logic dividing;
  logic timed_out;

  // Drop en as soon as the timeout flag rises, ahead of the control clock.
  assign en   = running & ~timed_out;
  assign busy = running | dividing;

  // ---------------------------------------------------------------------
  // REF domain

  logic [6:0] period;
  logic       window;
  logic       clear_ref;
  logic       ref_toggle;
  logic       done_toggle;
  logic [5:0] lfsr;

  wire [6:0] period_next = (period == 7'(LAST_PERIOD)) ? 7'd0 : period + 7'd1;

  // Step a 6-bit LFSR with the all-zero state inserted, so any 64
  // consecutive states hold every value once.
  function automatic logic [5:0] lfsr_step(input logic [5:0] state);
    lfsr_step = {state[4:0], state[5] ^ state[4] ^ (state[4:0] == 5'd0)};
  endfunction

  // Step twice at the first REF rise of each conversion. A conversion has 96
  // REF rises, so successive windows start 33 states apart.
  wire [5:0] lfsr_once = lfsr_step(lfsr);
  wire [5:0] lfsr_next = (period == 7'd0) ? lfsr_step(lfsr_once) : lfsr_once;

  always_ff @(posedge \ref or negedge running)
    if (!running) begin
      period     <= '0;
      window     <= 1'b0;
      clear_ref  <= 1'b0;
      dither     <= 2'b00;
      ref_toggle <= 1'b0;
    end else begin
      period     <= period_next;
      ref_toggle <= ~ref_toggle;
      window     <= period_next >= 7'(WAIT_PERIODS);
      clear_ref  <= period_next >= 7'(CLEAR_FIRST) && period_next < 7'(WAIT_PERIODS - 1);
      dither     <= {lfsr_next[3], lfsr_next[0]};
    end

  // Reset the LFSR and the done toggle with rst_n only, so that the dither
  // runs on from one conversion to the next and no toggle fakes an event.
  always_ff @(posedge \ref or negedge rst_n)
    if (!rst_n) begin
      lfsr        <= 6'd1;
      done_toggle <= 1'b0;
    end else if (running) begin
      lfsr <= lfsr_next;
      if (period == 7'(LAST_PERIOD)) done_toggle <= ~done_toggle;
    end

  // ---------------------------------------------------------------------
  // REF falling edge: A's window

  // A rises just after REF's rise, so its window changes at REF's fall.
  logic window_a;

  always_ff @(negedge \ref or negedge running)
    if (!running)
      window_a <= 1'b0;
    else
      window_a <= period >= 7'(WAIT_PERIODS - 1) && period < 7'(LAST_PERIOD);

  // ---------------------------------------------------------------------
  // A and B domains: rise counters

  logic       clear_counts;
  logic [6:0] down_a, down_b;

  assign clear_counts = !hold || clear_ref;

  nyarc_ripple_counter #(.WIDTH(7)) count_a (
    .clk(out_a), .enable(window_a), .clear(clear_counts), .count(down_a)
  );

  nyarc_ripple_counter #(.WIDTH(7)) count_b (
    .clk(out_b), .enable(window), .clear(clear_counts), .count(down_b)
  );

  // ---------------------------------------------------------------------
  // A and B domains: phase, set on A's rise and cleared on B's rise

  // Each toggle reads the other at its own edge. In lock a rise of A and the
  // next rise of B lie at least a third of a REF period apart, so the value
  // read has long settled. A second A rise while phase is high, or a second B
  // rise while it is low, changes nothing.
  logic set_toggle, clear_toggle;
  wire  phase = set_toggle ^ clear_toggle;

  always_ff @(posedge out_a or negedge running)
    if (!running)            set_toggle <= 1'b0;
    else if (!phase)         set_toggle <= ~set_toggle;

  always_ff @(posedge out_b or negedge running)
    if (!running)            clear_toggle <= 1'b0;
    else if (phase)          clear_toggle <= ~clear_toggle;

  // ---------------------------------------------------------------------
  // Count domain: high and low counters on gated copies of clk

  logic high_clk, low_clk;
  logic [COUNT_BITS-1:0] high_down, low_down;

  wire control_enable;

  // Let the gates' latches synchronize phase. Only one counter is clocked in
  // any cycle, and a phase edge that meets clk's rise costs at most one count.
  // The control gate hangs below the low gate, so clk drives two pins. The low
  // gate also opens for the control logic, and its first stage holds outside
  // the window so that the counts stay put until the division has read them.
  nyarc_clock_gate gate_high (.clk(clk), .enable(window & phase), .gclk(high_clk));
  nyarc_clock_gate gate_low  (.clk(clk), .enable((window & ~phase) | control_enable), .gclk(low_clk));

  nyarc_ripple_counter #(.WIDTH(COUNT_BITS), .TOGGLE_FIRST(1)) count_high (
    .clk(high_clk), .enable(1'b1), .clear(clear_counts), .count(high_down)
  );

  nyarc_ripple_counter #(.WIDTH(COUNT_BITS), .TOGGLE_FIRST(1), .HOLD_FIRST(1)) count_low (
    .clk(low_clk), .enable(window), .clear(clear_counts), .count(low_down)
  );

  // Flag a count past 16,384 until the next clear. The top bit of a
  // down-counter falls on the 16,385th count and after every wrap, so a
  // counter that wraps stays flagged. A count of exactly 16,384 leaves the
  // total out of range instead.
  logic high_overflow, low_overflow;

  always_ff @(negedge high_down[COUNT_BITS-1] or posedge clear_counts)
    if (clear_counts) high_overflow <= 1'b0;
    else              high_overflow <= 1'b1;

  always_ff @(negedge low_down[COUNT_BITS-1] or posedge clear_counts)
    if (clear_counts) low_overflow <= 1'b0;
    else              low_overflow <= 1'b1;

  // ---------------------------------------------------------------------
  // REF timeout: A's periods without a REF rise

  // A runs on its own comparators when REF stops, so its rises time the wait
  // at about 2 MHz and no clock-rate prescaler is needed. The flops run on A's
  // fall, half a period away from REF's rise in lock.
  logic [1:0] ref_sync;
  logic [TIMER_BITS-1:0] a_periods;

  always_ff @(negedge out_a or negedge running)
    if (!running) begin
      // start as if REF had just risen, so the wait is as long from en
      ref_sync  <= 2'b01;
      a_periods <= '0;
      timed_out <= 1'b0;
    end else begin
      ref_sync <= {ref_sync[0], ref_toggle};
      if (ref_sync[0] != ref_sync[1])
        a_periods <= '0;
      else if (a_periods != TIMER_BITS'(TIMEOUT_PERIODS))
        a_periods <= a_periods + 1'b1;
      timed_out <= a_periods == TIMER_BITS'(TIMEOUT_PERIODS);
    end

  // ---------------------------------------------------------------------
  // Control domain: start, window end, timeout and the division

  logic       control_clk;
  logic [1:0] start_sync, done_sync, timeout_sync;
  logic       done_seen;
  logic       halted;
  logic       reading;
  logic       advance;
  logic [4:0] step;
  logic [15:0] total_held;
  logic [17:0] remainder;
  logic [13:0] quotient;

  wire done_event = done_sync[1] != done_seen;

  // Control events inside the window (start falling, a timeout) also clock
  // the low counter while phase is high. Both end the conversion without a
  // result, and phase is low at the window's end, where A has not yet risen.
  assign control_enable = (start & !running & !halted) | (halted & !start) | (running & !start) |
                          (done_toggle != done_seen) | dividing | timed_out | (timeout_sync != 2'b00);

  nyarc_clock_gate gate_control (.clk(low_clk), .enable(control_enable), .gclk(control_clk));

  // Read the counters through gates that stay shut while they count, so the
  // arithmetic below does not toggle at the counting rate.
  wire [COUNT_BITS-1:0] high_read, low_read;

  nyarc_read_gate #(.WIDTH(COUNT_BITS)) read_high (.value(high_down), .open(reading), .gated(high_read));
  nyarc_read_gate #(.WIDTH(COUNT_BITS)) read_low  (.value(low_down),  .open(reading), .gated(low_read));

  wire [COUNT_BITS-1:0] high  = -high_read;
  wire [COUNT_BITS-1:0] low   = -low_read;
  wire [15:0]           total = {1'b0, high} + {1'b0, low};

  wire [6:0] rises_a = -down_a;
  wire [6:0] rises_b = -down_b;

  wire overflow   = high_overflow | low_overflow;
  wire total_good = !overflow && total_held >= 16'(TOTAL_MIN) && total_held <= 16'(TOTAL_MAX);
  wire rises_good = rises_a == 7'(WINDOW_PERIODS) && rises_b == 7'(WINDOW_PERIODS);

  wire [18:0] trial = {1'b0, remainder} - {3'b0, total_held};
  wire        fits  = !trial[18];

  assign dividing = step != 5'd0;

  // Clock the division's registers only on the steps that load them
  logic division_clk;
  wire  division_step = dividing && advance && !(timeout_sync[1] && running) && !(done_event && hold);

  nyarc_clock_gate gate_division (.clk(control_clk), .enable(division_step), .gclk(division_clk));

  always_ff @(posedge division_clk or negedge rst_n)
    if (!rst_n) begin
      total_held <= '0;
      remainder  <= '0;
      quotient   <= '0;
    end else if (step == 5'd1) begin
      remainder  <= {3'b0, high};
      total_held <= total;
      quotient   <= '0;
    end else if (step != 5'd16) begin
      remainder <= {fits ? trial[16:0] : remainder[16:0], 1'b0};
      quotient  <= {quotient[12:0], fits};
    end

  always_ff @(posedge control_clk or negedge rst_n)
    if (!rst_n) begin
      start_sync   <= '0;
      done_sync    <= '0;
      timeout_sync <= '0;
      done_seen    <= 1'b0;
      running      <= 1'b0;
      halted       <= 1'b0;
      hold         <= 1'b0;
      reading      <= 1'b0;
      advance      <= 1'b0;
      step         <= '0;
      code         <= '0;
      valid        <= 1'b0;
      error        <= 1'b0;
    end else begin
      start_sync   <= {start_sync[0], start};
      done_sync    <= {done_sync[0], done_toggle};
      done_seen    <= done_sync[1];
      timeout_sync <= {timeout_sync[0], timed_out};
      advance      <= dividing && !advance;

      if (timeout_sync[1] && running) begin
        // stop on a timeout and keep the last code
        running <= 1'b0;
        halted  <= 1'b1;
        hold    <= 1'b0;
        reading <= 1'b0;
        step    <= '0;
        valid   <= 1'b0;
        error   <= 1'b1;
      end else if (done_event && hold) begin
        // Open the counters at the window's end and continue while start is
        // high. A window end that arrives after start fell finds hold low and
        // the counters cleared, so it is only acknowledged.
        if (!start_sync[1]) running <= 1'b0;
        reading <= 1'b1;
        step    <= 5'd1;
        valid   <= 1'b0;
      end else if (dividing) begin
        // Step the division on every second clock only. The arithmetic then
        // has two clocks to settle, and design/logic_timing.sdc declares
        // these paths multicycle.
        if (advance)
          case (step)
            5'd1: step <= 5'd2;
            5'd16: begin
              // a slipped oscillator forces the code to the side it slipped to
              if (rises_good || rises_a == rises_b)
                code <= quotient[13] ? 13'd8191 : quotient[12:0];
              else
                code <= rises_a > rises_b ? 13'd8191 : 13'd0;
              error   <= !(rises_good && total_good);
              valid   <= 1'b1;
              step    <= '0;
              reading <= 1'b0;
              hold    <= running && start_sync[1];
            end
            default: step <= step + 5'd1;
          endcase
      end else if (!running && !halted && start_sync[1]) begin
        running <= 1'b1;
        hold    <= 1'b1;
      end

      // End the conversion when start falls, so that a stopped A cannot hang
      // the logic. A division under way completes and keeps the counters.
      if (running && !start_sync[1] && !timeout_sync[1] && !done_event) begin
        running <= 1'b0;
        if (!dividing) hold <= 1'b0;
      end

      // wait for start low after a timeout
      if (halted && !start_sync[1]) halted <= 1'b0;
    end

endmodule


// Latch-based clock gate, mapped to the kit's sg13g2_slgcp_1 in synthesis
module nyarc_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);
`ifdef SYNTHESIS
  // Use the scan variant with SCE low, which draws 3 to 6% less than
  // sg13g2_lgcp_1 in every clock cycle.
  sg13g2_slgcp_1 cell (.CLK(clk), .GATE(enable), .SCE(1'b0), .GCLK(gclk));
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
  parameter int WIDTH        = 16,
  // set where enable is tied high, so the first stage is a toggle cell too
  parameter bit TOGGLE_FIRST = 0,
  // with TOGGLE_FIRST, let the first stage hold while enable is low
  parameter bit HOLD_FIRST   = 0
) (
  input  logic             clk,
  input  logic             enable,
  input  logic             clear,
  output wire  [WIDTH-1:0] count
);
  if (TOGGLE_FIRST) begin : first
    nyarc_toggle #(.HOLD(HOLD_FIRST)) bit_flop (.clk(clk), .clear(clear), .hold(~enable), .q(count[0]));
  end else begin : first
    logic q;

    always_ff @(posedge clk or posedge clear)
      if (clear) q <= 1'b0;
      else       q <= q ^ enable;

    assign count[0] = q;
  end

  for (genvar i = 1; i < WIDTH; i++) begin : stage
    nyarc_toggle bit_flop (.clk(count[i-1]), .clear(clear), .hold(1'b0), .q(count[i]));
  end
endmodule


module nyarc_toggle #(
  parameter bit HOLD = 0
) (
  input  logic clk,
  input  logic clear,
  input  logic hold,
  output logic q
);
`ifdef SYNTHESIS
  // Use sg13g2_sdfbbp_1 with Q_N fed back. It toggles for about 11% less
  // energy than sg13g2_dfrbpq_1 with an inverter, the counters' largest cost.
  // Hold through the scan input, which loads Q back. It is wired only where
  // HOLD is set, because the extra load on Q costs about 1.9 uW in a first stage.
  logic q_n;

  sg13g2_sdfbbp_1 cell (
    .CLK(clk), .D(q_n), .Q(q), .Q_N(q_n), .RESET_B(~clear), .SET_B(1'b1),
    .SCD(HOLD ? q : 1'b0), .SCE(HOLD ? hold : 1'b0)
  );
`else
  always_ff @(posedge clk or posedge clear)
    if (clear)      q <= 1'b0;
    else if (!hold) q <= ~q;
`endif
endmodule


// Read gates as kit cells. Written as plain ANDs, synthesis merged them into
// the adder and left parts of it toggling with every count.
module nyarc_read_gate #(
  parameter int WIDTH = 15
) (
  input  logic [WIDTH-1:0] value,
  input  logic             open,
  output logic [WIDTH-1:0] gated
);
  for (genvar i = 0; i < WIDTH; i++) begin : bit_gate
`ifdef SYNTHESIS
    sg13g2_and2_1 cell (.A(value[i]), .B(open), .X(gated[i]));
`else
    assign gated[i] = value[i] & open;
`endif
  end
endmodule
