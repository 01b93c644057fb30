`timescale 1ns / 1ps

// One write and two reads of the timed model, timed like the transistor read
module model_read;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
  logic [15:0] dout;

  sram16x16_model dut (.*);

  always #5 clk = ~clk;

  realtime read_edge;
  realtime dout_time;
  real     energy_start;
  real     read_energy;
  real     write_energy;

  always @(dout)
    dout_time = $realtime;

  // Inputs move 3 to 4 ns after an edge and are taken at the next
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    #3;
    ce = enable;
    we = write;
    addr = address;
    din = data;
    energy_start = dut.energy_pj;
    @(posedge clk);
  endtask

  initial begin
    // reset across the first edge
    @(posedge clk);
    rst_n = 1'b1;
    cycle(1'b1, 1'b1, 4'd0, 16'h5555);
    cycle(1'b1, 1'b0, 4'd0, 16'h0000);
    cycle(1'b1, 1'b1, 4'd1, 16'haaaa);
    #1 write_energy = dut.energy_pj - energy_start;
    cycle(1'b1, 1'b0, 4'd1, 16'h0000);
    read_edge = $realtime;
    #1 read_energy = dut.energy_pj - energy_start;
    cycle(1'b0, 1'b0, 4'd0, 16'h0000);

    // The second read turns every bit of dout over
    if (dout !== 16'haaaa || dout_time < read_edge)
      $display("model_access_ns = nan");
    else
      $display("model_access_ns = %0.4f", dout_time - read_edge);
    $display("model_read_energy_pj = %0.4f", read_energy);
    $display("model_write_energy_pj = %0.4f", write_energy);
    $finish;
  end

endmodule
