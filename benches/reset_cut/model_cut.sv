`timescale 1ns / 1ps

// The timed model through the reset-cut sequence of the transistor run. Its
// pin events, initial words and sample times come from events.svh, which
// scripts/reset_cut.py writes for each run.
module model_cut;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
  logic [15:0] dout;

  sram16x16_model dut (.*);

  task automatic at(input realtime moment);
    if (moment > $realtime)
      #(moment - $realtime);
  endtask

  initial begin
`include "events.svh"
    $finish;
  end

endmodule
