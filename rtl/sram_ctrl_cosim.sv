// sram_ctrl with one input and one output vector, for d_cosim
module sram_ctrl_cosim (
    input  logic [23:0] in,
    output logic [21:0] out
);

  sram_ctrl controller (
      .clk       (in[0]),
      .ce        (in[1]),
      .we        (in[2]),
      .addr      (in[6:3]),
      .din       (in[22:7]),
      .cycle_done(in[23]),
      .launch    (out[0]),
      .we_l      (out[1]),
      .addr_l    (out[5:2]),
      .din_l     (out[21:6])
  );

endmodule
