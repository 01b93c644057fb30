// Input registers and launch flop of the sram16x16 macro.
// On a rising clk edge with ce high we capture we, addr and din, which then hold
// for the whole cycle and through any ce-low cycles, and set launch to start the access.
// The macro raises cycle_done when the access is over, which clears launch at once
// without waiting for a clock edge. There is no reset, so the flops power up unknown.
module sram_ctrl (
    input  logic        clk,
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
    if (ce) begin
      we_l   <= we;
      addr_l <= addr;
      din_l  <= din;
    end
  end

  // Launch flop
  always_ff @(posedge clk or posedge cycle_done) begin
    if (cycle_done)
      launch <= 1'b0;
    else if (ce)
      launch <= 1'b1;
  end

endmodule
