// sram_ctrl with one input and one output vector, for d_cosim
module sram_ctrl_cosim (
    input  logic [24:0] in,
    output logic [21:0] out
);

  sram_ctrl controller (
      .clk       (in[0]),
      .rst_n     (in[24]),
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

  // One line a clock edge in the run's log, so a long run can be followed
  int unsigned edges = 0;

  always_ff @(posedge in[0]) begin
    edges <= edges + 1;
    $display("controller: clock edge %0d", edges + 1);
  end

endmodule
