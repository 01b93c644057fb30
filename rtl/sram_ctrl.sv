// Input registers and launch flop of the sram16x16 macro.
// On a rising clk edge with ce high we capture we, addr and din, which then hold
// for the whole cycle and through any ce-low cycles, and set launch to start the access.
// The macro raises cycle_done when the access is over, which clears launch at once
// without waiting for a clock edge. rst_n low clears launch at once too, but the input
// registers only at the next rising edge, so that a write in flight keeps we_l high.
module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        cycle_done,
    output logic        launch,
    output logic        we_l,
    output logic [3:0]  addr_l,
    output logic [15:0] din_l
);

  // Input registers
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      we_l   <= 1'b0;
      addr_l <= 4'd0;
      din_l  <= 16'd0;
    end else if (ce) begin
      we_l   <= we;
      addr_l <= addr;
      din_l  <= din;
    end
  end

  // Launch flop
  logic launch_clear;
  assign launch_clear = cycle_done | !rst_n;

  always_ff @(posedge clk or posedge launch_clear) begin
    if (launch_clear)
      launch <= 1'b0;
    else if (ce)
      launch <= 1'b1;
  end

endmodule
