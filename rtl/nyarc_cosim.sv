// nyarc_ctrl cosimulation wrapper
`timescale 1ns/1fs

// One vector each way, because vlnggen reorders scalar ports. The first
// d_cosim node of each list is the vector's MSB:
//   inputs  = {rst_n, start, ref, out_a, out_b}
//   outputs = {en, dither[1], dither[0], code[12:0], valid, busy, error}
module nyarc_cosim (
  input  logic [4:0]  inputs,
  output logic [18:0] outputs
);

  // Hold the 256 MHz bench clock here, so that ngspice never steps on its edges
  logic clk = 1'b0;
  always #1.953125 clk = ~clk;

  logic        en, valid, busy, error;
  logic [1:0]  dither;
  logic [12:0] code;

  nyarc_ctrl control (
    .clk(clk),
    .rst_n(inputs[4]),
    .start(inputs[3]),
    .\ref (inputs[2]),
    .out_a(inputs[1]),
    .out_b(inputs[0]),
    .en(en),
    .dither(dither),
    .code(code),
    .valid(valid),
    .busy(busy),
    .error(error)
  );

  assign outputs = {en, dither, code, valid, busy, error};

endmodule
