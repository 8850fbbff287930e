// Activity of one conversion on the synthesized nyarc_ctrl
`timescale 1ns/1fs

module tb_power;

  localparam real CLOCK_NS  = 3.90625;
  // REF's mean period in the conversions at typical
  localparam real PERIOD_NS = 130.45 * CLOCK_NS;

  logic clk = 0, rst_n = 1, start = 0;
  logic ref_out = 0, out_a = 0, out_b = 0;
  logic en, valid, busy, error;
  logic [1:0] dither;
  logic [12:0] code;

  nyarc_ctrl dut (
    .clk(clk), .rst_n(rst_n), .start(start), .\ref (ref_out),
    .out_a(out_a), .out_b(out_b), .en(en), .dither(dither), .code(code),
    .valid(valid), .busy(busy), .error(error)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // REF at about 2 MHz while en is high, A and B a half period apart, with
  // one B rise ahead of A's first
  always begin
    wait (en);
    #(200.0);
    out_b = 1;
    #(0.02 * PERIOD_NS) out_b = 0;
    while (en) begin
      ref_out = 1;
      #(0.08 * PERIOD_NS) out_a = 1;
      #(0.42 * PERIOD_NS) ref_out = 0;
      #(0.08 * PERIOD_NS) out_a = 0;
      out_b = 1;
      #(0.4 * PERIOD_NS) out_b = 0;
      #(0.02 * PERIOD_NS);
    end
  end

  // drop start once the window has ended at the 96th REF rise
  int ref_rises = 0;
  always @(posedge ref_out) ref_rises++;

  real started;

  initial begin
    #(1.0) rst_n = 0;
    repeat (4) @(posedge clk);
    rst_n = 1;
    repeat (8) @(posedge clk);

    // record from start to the result
    $dumpfile("power.vcd");
    $dumpvars(0, dut);
    started = $realtime;
    start = 1;
    wait (ref_rises == 96);
    #(100.0) start = 0;
    @(posedge valid);
    wait (!busy);
    repeat (4) @(posedge clk);
    $dumpoff;
    $display("conversion recorded: %.1f ns, code %0d, error %0d", $realtime - started, code, error);

    // A rises 0.08 and B 0.58 of a period after REF, so phase is high half the time
    if (error || code < 4088 || code > 4104)
      $fatal(1, "the synthesized logic gave code %0d and error %0d where 4096 and 0 were expected", code, error);
    $finish;
  end

endmodule
