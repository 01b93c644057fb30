`timescale 1ns / 1ps

// Timed behavioural model of the sram16x16 macro, for the chip's simulations.
// The RTL controller registers the pins and raises launch, as in the macro. From
// launch on, the array is a plain memory whose read reaches dout one access time
// after the clock edge, the sum of four stage delays measured in block runs at one
// corner. cycle_done rises at the end of each cycle and clears launch, and falls
// once launch has cleared, so the controller sees the macro's own handshake.

// Corner figures. The timed_model bench writes a file of these defines for its
// corner, and a build names it with -DSRAM16X16_CORNER=\"file\". Without
// it the model takes the typical corner's figures below, from the timed_model
// bench at tt on the final drawn array, commit 1a69cfd (signoff sim
// signoff/sram16x16.toml timed_model --corner tt --out build/tm_tt).
`ifdef SRAM16X16_CORNER
`include `SRAM16X16_CORNER
`else
`define SRAM16X16_CONTROLLER_NS            0.4741
`define SRAM16X16_LAUNCH_TO_WORDLINE_NS    0.4787
`define SRAM16X16_WORDLINE_TO_SAE_NS       0.3490
`define SRAM16X16_SAE_TO_DOUT_NS           0.2822
`define SRAM16X16_LAUNCH_TO_READ_DONE_NS   0.7766
`define SRAM16X16_LAUNCH_TO_WRITE_DONE_NS  1.3414
`define SRAM16X16_CLEAR_TO_DONE_LOW_NS     1.4897
`define SRAM16X16_READ_ENERGY_PJ           2.6120
`define SRAM16X16_WRITE_ENERGY_PJ          1.7350
`endif

module sram16x16_model #(
    // read access, clock edge to dout, one stage at a time
    parameter real CONTROLLER_NS         = `SRAM16X16_CONTROLLER_NS,          // clk pin to launch pin
    parameter real LAUNCH_TO_WORDLINE_NS = `SRAM16X16_LAUNCH_TO_WORDLINE_NS,  // launch to the selected wordline
    parameter real WORDLINE_TO_SAE_NS    = `SRAM16X16_WORDLINE_TO_SAE_NS,     // replica discharge, detector and sae
    parameter real SAE_TO_DOUT_NS        = `SRAM16X16_SAE_TO_DOUT_NS,         // sense amplifier and output latch

    // Cycle end, launch pin to cycle_done rising, and cycle_done's width. The RTL
    // controller clears launch at once, so the width takes in its clear delay.
    parameter real LAUNCH_TO_READ_DONE_NS  = `SRAM16X16_LAUNCH_TO_READ_DONE_NS,
    parameter real LAUNCH_TO_WRITE_DONE_NS = `SRAM16X16_LAUNCH_TO_WRITE_DONE_NS,
    parameter real CLEAR_TO_DONE_LOW_NS    = `SRAM16X16_CLEAR_TO_DONE_LOW_NS,

    // energy of one cycle from vdd, summed in energy_pj
    parameter real READ_ENERGY_PJ  = `SRAM16X16_READ_ENERGY_PJ,
    parameter real WRITE_ENERGY_PJ = `SRAM16X16_WRITE_ENERGY_PJ
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

  localparam real ACCESS_NS = CONTROLLER_NS + LAUNCH_TO_WORDLINE_NS + WORDLINE_TO_SAE_NS + SAE_TO_DOUT_NS;

  localparam real READ_DONE_NS  = CONTROLLER_NS + LAUNCH_TO_READ_DONE_NS;
  localparam real WRITE_DONE_NS = CONTROLLER_NS + LAUNCH_TO_WRITE_DONE_NS;
  localparam real DOUT_AFTER_DONE_NS = ACCESS_NS > READ_DONE_NS ? ACCESS_NS - READ_DONE_NS : 0.0;

  // Controller
  logic        launch;
  logic        we_l;
  logic [3:0]  addr_l;
  logic [15:0] din_l;
  logic        cycle_done;

  sram_ctrl controller (
      .clk       (clk),
      .rst_n     (rst_n),
      .ce        (ce),
      .we        (we),
      .addr      (addr),
      .din       (din),
      .cycle_done(cycle_done),
      .launch    (launch),
      .we_l      (we_l),
      .addr_l    (addr_l),
      .din_l     (din_l)
  );

  // Array and outputs, unknown from power-up
  logic [15:0] memory [0:15];
  real         energy_pj;
  int unsigned reads;
  int unsigned writes;

  initial begin
    for (int word = 0; word < 16; word++)
      memory[word] = 'x;
    dout       = 'x;
    cycle_done = 1'b0;
    energy_pj  = 0.0;
    reads      = 0;
    writes     = 0;
  end

  // One cycle, from launch to the release of cycle_done
  logic        cycle_write;
  logic [3:0]  cycle_address;
  logic [15:0] cycle_data;
  bit          cycle_cut;

  always begin
    @(posedge launch);
    cycle_write   = we_l;
    cycle_address = addr_l;
    cycle_data    = din_l;
    cycle_cut     = 1'b0;

    if (cycle_write) begin
      writes++;
      energy_pj += WRITE_ENERGY_PJ;
    end else begin
      reads++;
      energy_pj += READ_ENERGY_PJ;
    end

    // The cycle runs to its end unless a reset clears launch first
    fork : cycle_end
      begin
        #(cycle_write ? WRITE_DONE_NS : READ_DONE_NS);
        disable cycle_end;
      end
      begin
        @(negedge launch);
        cycle_cut = 1'b1;
        disable cycle_end;
      end
    join

    if (!cycle_cut) begin
      if (cycle_write)
        memory[cycle_address] = cycle_data;
      else
        dout <= #(DOUT_AFTER_DONE_NS) memory[cycle_address];
      cycle_done = 1'b1;
      @(negedge launch);
      #(CLEAR_TO_DONE_LOW_NS) cycle_done = 1'b0;
    end else begin
      // In the macro rst_n reaches launch only after the controller's delay,
      // and once the replica bitline falls the access ends whether launch has
      // cleared or not, so a cut access may or may not have taken place.
      if (cycle_write)
        memory[cycle_address] = 'x;
      else
        dout = 'x;
    end
  end

endmodule
