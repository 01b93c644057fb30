`timescale 1ns / 1ps

// Controller outputs after a reset edge taken with every other pin unknown
module controller_reset;

  localparam real PERIOD_NS = 10.0;
  localparam real SAMPLE_NS = 0.1;
  localparam int CYCLES = 40;
  localparam int SEED = 1;

  logic clk = 1'b0;
  logic rst_n;
  logic ce;
  logic we;
  logic [3:0] addr;
  logic [15:0] din;
  wire [15:0] dout;

  sram16x16_model dut (
      .clk  (clk),
      .rst_n(rst_n),
      .ce   (ce),
      .we   (we),
      .addr (addr),
      .din  (din),
      .dout (dout)
  );

  wire launch = dut.controller.launch;
  wire we_l = dut.controller.we_l;
  wire [3:0] addr_l = dut.controller.addr_l;
  wire [15:0] din_l = dut.controller.din_l;

  always #(PERIOD_NS / 2) clk = ~clk;

  // Output bits seen unknown or floating
  bit launch_unknown;
  bit we_l_unknown;
  bit [3:0] addr_l_unknown;
  bit [15:0] din_l_unknown;
  bit checking = 0;
  int samples = 0;
  realtime first_unknown = -1.0;

  function automatic bit undefined(input logic value);
    return value === 1'bx || value === 1'bz;
  endfunction

  task automatic sample();
    bit seen;
    seen = launch_unknown | we_l_unknown | (|addr_l_unknown) | (|din_l_unknown);
    launch_unknown |= undefined(launch);
    we_l_unknown |= undefined(we_l);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      addr_l_unknown[bit_index] |= undefined(addr_l[bit_index]);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      din_l_unknown[bit_index] |= undefined(din_l[bit_index]);
    if (!seen && (launch_unknown | we_l_unknown | (|addr_l_unknown) | (|din_l_unknown))) begin
      first_unknown = $realtime;
      $display("FAIL at %0.3f ns: launch %b we_l %b addr_l %b din_l %b", $realtime, launch, we_l,
               addr_l, din_l);
    end
    samples++;
  endtask

  always @(launch or we_l or addr_l or din_l)
    if (checking) sample();

  always #(SAMPLE_NS)
    if (checking) sample();

  // Stimulus
  integer seed = SEED;
  int reset_edges = 0;

  initial begin : stimulus
    int unknowns;

    // Power-up with every pin unknown, then rst_n low across one edge
    rst_n = 1'bx;
    ce = 1'bx;
    we = 1'bx;
    addr = 'x;
    din = 'x;
    @(posedge clk);
    #(3.0);
    rst_n = 1'b0;
    @(posedge clk);
    if (rst_n === 1'b0 && ce === 1'bx && we === 1'bx && (&addr) === 1'bx && (&din) === 1'bx)
      reset_edges++;

    // From just after the reset edge on, every output must be defined
    #(0.001);
    checking = 1;
    sample();

    // Released between edges with known pins
    #(5.0 - 0.001);
    rst_n = 1'b1;
    ce = 1'b0;
    we = 1'b0;
    addr = '0;
    din = '0;

    // Writes, reads and ce-low cycles
    for (int count = 0; count < CYCLES; count++) begin
      @(posedge clk);
      #(0.1);
      ce = (count % 4 != 3);
      we = (count % 8 < 4);
      addr = $random(seed);
      din = $random(seed);
    end
    @(posedge clk);
    #(PERIOD_NS - 0.2);
    checking = 0;

    unknowns = launch_unknown + we_l_unknown + $countones(addr_l_unknown)
        + $countones(din_l_unknown);
    $display("%0d samples from the reset edge on", samples);
    if (first_unknown >= 0.0)
      $display("first unknown output at %0.3f ns", first_unknown);
    $display("unknown bits: launch %b, we_l %b, addr_l %b, din_l %b", launch_unknown,
             we_l_unknown, addr_l_unknown, din_l_unknown);
    if (reset_edges != 1 || samples < 1000)
      $display("unknown_outputs = nan");
    else
      $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
