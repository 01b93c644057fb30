`timescale 1ns / 1ps

// Controller inside the timed model, checked every cycle against a reference memory
module controller_bench;

  localparam real PERIOD_NS = 10.0;
  localparam real EARLY_NS = 0.1;
  localparam real LATE_NS = 9.5;
  localparam real TOLERANCE_NS = 0.01;
  localparam int RANDOM_CYCLES = 4000;
  localparam int SEED = 1;

  localparam int NO_RESET = 0;
  localparam int RESET_PULSE = 1;
  localparam int RESET_ACROSS_EDGE = 2;
  localparam int UNDER_RESET = 3;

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
  wire cycle_done = dut.controller.cycle_done;

  always #(PERIOD_NS / 2) clk = ~clk;

  // Failures
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Reference memory and registers
  logic [15:0] reference[16];
  logic expected_we;
  logic [3:0] expected_addr;
  logic [15:0] expected_din;
  logic expected_launch;
  logic [15:0] expected_dout = 'x;
  logic [15:0] read_value;
  logic cycle_enabled;
  logic cycle_is_write;
  logic cycle_is_read;
  realtime edge_time = -1.0;
  realtime read_time = -1.0;
  realtime done_time = -1.0;
  realtime write_done_ns = -1.0;
  realtime reset_time = -1.0;
  real access_ns;
  real wordline_ns;
  bit started = 0;

  int edges = 0;
  int reads_checked = 0;
  int writes = 0;
  int idle_cycles = 0;
  int reset_edges = 0;
  int reset_pulses = 0;
  int resets_across_edge = 0;
  int late_changes = 0;

  initial begin
    for (int word = 0; word < 16; word++)
      reference[word] = 'x;
    access_ns = dut.CONTROLLER_NS + dut.LAUNCH_TO_WORDLINE_NS
        + dut.WORDLINE_TO_SAE_NS + dut.SAE_TO_DOUT_NS;
    wordline_ns = dut.CONTROLLER_NS + dut.LAUNCH_TO_WORDLINE_NS;
    $display("model access time %0.3f ns", access_ns);
    if (!(access_ns > 0.1 && access_ns < 4.5))
      fail("model access time outside the bench's 0.1 to 4.5 ns window");
  end

  // Reference update at each rising edge
  always @(posedge clk) begin
    edge_time = $realtime;
    edges++;
    started = 1;
    cycle_enabled = 0;
    cycle_is_write = 0;
    cycle_is_read = 0;
    if (rst_n !== 1'b1) begin
      expected_we = 1'b0;
      expected_addr = '0;
      expected_din = '0;
      expected_launch = 1'b0;
      reset_edges++;
    end else if (ce === 1'b1) begin
      expected_we = we;
      expected_addr = addr;
      expected_din = din;
      expected_launch = 1'b1;
      cycle_enabled = 1;
      if (we) begin
        reference[addr] = din;
        cycle_is_write = 1;
        writes++;
      end else begin
        read_value = reference[addr];
        read_time = edge_time + access_ns;
        cycle_is_read = 1;
      end
    end else begin
      expected_launch = 1'b0;
      idle_cycles++;
    end
  end

  // Write cycle length, for placing a reset inside a write
  always @(posedge cycle_done) begin
    done_time = $realtime;
    if (cycle_is_write && rst_n === 1'b1)
      write_done_ns = done_time - edge_time;
  end

  task automatic wait_until(input realtime moment);
    if (moment > $realtime)
      #(moment - $realtime);
  endtask

  task automatic check_registers(input string where);
    if (we_l !== expected_we)
      fail($sformatf("we_l %b, expected %b, %s", we_l, expected_we, where));
    if (addr_l !== expected_addr)
      fail($sformatf("addr_l %h, expected %h, %s", addr_l, expected_addr, where));
    if (din_l !== expected_din)
      fail($sformatf("din_l %h, expected %h, %s", din_l, expected_din, where));
  endtask

  task automatic check_dout(input string where);
    if (dout !== expected_dout)
      fail($sformatf("dout %h, expected %h, %s", dout, expected_dout, where));
  endtask

  // Timed checks within each cycle
  always @(posedge clk) begin
    #(0.05);
    check_registers("just after the edge");
    if (launch !== expected_launch)
      fail($sformatf("launch %b just after the edge, expected %b", launch, expected_launch));
    if (cycle_is_read) begin
      if (access_ns > 0.05 + TOLERANCE_NS)
        check_dout("before the access time");
      wait_until(read_time + TOLERANCE_NS);
      expected_dout = read_value;
      check_dout("at the access time");
      reads_checked++;
    end

    wait_until(edge_time + 5.0);
    check_registers("in the middle of the cycle");
    check_dout("in the middle of the cycle");

    wait_until(edge_time + LATE_NS - 0.1);
    check_registers("late in the cycle");
    check_dout("late in the cycle");
    if (launch !== 1'b0)
      fail("launch still high late in the cycle");
    if (cycle_done !== 1'b0)
      fail("cycle_done still high late in the cycle");
    if (cycle_enabled && reset_time < edge_time && done_time < edge_time)
      fail("no cycle_done in an enabled cycle");

    wait_until(edge_time + LATE_NS + 0.4);
    check_registers("after the late input change");
    check_dout("just before the next edge");
  end

  // The registers move only at a rising edge, launch rises only there
  always @(we_l or addr_l or din_l)
    if (started && $realtime != edge_time)
      fail($sformatf("input registers moved between edges (we_l %b addr_l %h din_l %h)",
                     we_l, addr_l, din_l));

  always @(posedge launch)
    if (started && $realtime != edge_time)
      fail("launch rose between edges");

  // dout moves only at a read's access time
  always @(dout)
    if (started && !(cycle_is_read && $realtime >= read_time - TOLERANCE_NS
                     && $realtime <= read_time + TOLERANCE_NS))
      fail($sformatf("dout moved to %h outside a read's access time", dout));

  // rst_n clears launch at once
  always @(negedge rst_n) begin
    reset_time = $realtime;
    #(0.001);
    if (launch !== 1'b0)
      fail("launch not cleared at once by rst_n");
  end

  // Stimulus
  integer seed = SEED;
  bit known[16];
  int reset_request = NO_RESET;
  int reset_address;

  function automatic logic [15:0] random_word();
    return 16'($random(seed));
  endfunction

  function automatic bit any_known();
    for (int word = 0; word < 16; word++)
      if (known[word])
        return 1;
    return 0;
  endfunction

  // Applies the inputs for the next rising edge and waits for it. A late
  // change first puts other values on the pins right after the edge.
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data, input bit late, input int reset_mode);
    #(EARLY_NS);
    if (late) begin
      ce = $random(seed);
      we = $random(seed);
      addr = $random(seed);
      din = random_word();
      late_changes++;
      #(LATE_NS - EARLY_NS);
    end
    ce = enable;
    we = write;
    addr = address;
    din = data;
    if (reset_mode == RESET_PULSE || reset_mode == RESET_ACROSS_EDGE) begin
      reset_request = reset_mode;
      reset_address = address;
    end
    if (enable === 1'b1 && write === 1'b1 && reset_mode != UNDER_RESET)
      known[address] = (reset_mode == NO_RESET);
    @(posedge clk);
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data, input bit late);
    cycle(1'b1, 1'b1, address, data, late, NO_RESET);
  endtask

  task automatic read_word(input logic [3:0] address, input bit late);
    cycle(1'b1, 1'b0, address, random_word(), late, NO_RESET);
  endtask

  // ce low with unknown pins, which the registers must ignore
  task automatic idle_unknown();
    cycle(1'b0, 1'bx, 4'bx, 16'bx, 0, NO_RESET);
  endtask

  // Resets a write in flight halfway between its wordline and cycle_done.
  // Across an edge, rst_n stays low over the next edge and is released in
  // the middle of the cycle after it.
  always @(posedge clk)
    if (reset_request != NO_RESET) begin : reset_in_write
      int mode;
      logic [3:0] address;
      mode = reset_request;
      address = reset_address;
      reset_request = NO_RESET;
      if (write_done_ns <= wordline_ns) begin
        fail("no write ending after its wordline measured before a reset in a write");
      end else begin
        wait_until(edge_time + (wordline_ns + write_done_ns) / 2.0);
        if (launch !== 1'b1 || we_l !== 1'b1)
          fail("reset missed the write in flight");
        rst_n = 1'b0;
        reference[address] = 'x;
        if (mode == RESET_PULSE) begin
          reset_pulses++;
          wait_until(edge_time + 4.0);
          rst_n = 1'b1;
        end else begin
          resets_across_edge++;
          @(posedge clk);
          #(5.0);
          rst_n = 1'b1;
        end
      end
    end

  initial begin : stimulus
    int reset_gap;
    logic [3:0] address;

    // Power-up: rst_n low across the first edge, every other pin unknown
    rst_n = 1'b0;
    ce = 'x;
    we = 'x;
    addr = 'x;
    din = 'x;
    @(posedge clk);
    #(5.0);
    rst_n = 1'b1;
    ce = 1'b0;
    we = 1'b0;
    addr = '0;
    din = '0;
    @(posedge clk);

    // Checkerboard into every word back to back, then read back
    for (int word = 0; word < 16; word++)
      write_word(word, (word % 2) ? 16'haaaa : 16'h5555, word % 2);
    for (int word = 0; word < 16; word++)
      read_word(word, word % 3 == 0);

    // Inverse, with every word read right after its write
    for (int word = 0; word < 16; word++) begin
      write_word(word, (word % 2) ? 16'h5555 : 16'haaaa, 0);
      read_word(word, 1);
    end

    // dout holds through ce-low cycles and writes
    read_word(4'd3, 0);
    idle_unknown();
    idle_unknown();
    idle_unknown();
    write_word(4'd3, 16'h1234, 0);
    write_word(4'd12, 16'hfedc, 1);
    idle_unknown();
    read_word(4'd3, 1);
    read_word(4'd12, 0);

    // Reset inside a write, released before the next edge
    read_word(4'd9, 0);
    cycle(1'b1, 1'b1, 4'd9, 16'h0ff0, 0, RESET_PULSE);
    read_word(4'd8, 1);
    write_word(4'd9, 16'h0ff0, 0);
    read_word(4'd9, 0);

    // Reset inside a write, held across the next edge. The write offered at
    // that edge must be ignored.
    read_word(4'd6, 1);
    cycle(1'b1, 1'b1, 4'd7, 16'hc3c3, 0, RESET_ACROSS_EDGE);
    cycle(1'b1, 1'b1, 4'd6, 16'h3c3c, 1, UNDER_RESET);
    idle_unknown();
    read_word(4'd6, 0);
    write_word(4'd7, 16'h8001, 1);
    read_word(4'd7, 0);

    // Random cycles, reads only of words with a defined value
    reset_gap = 0;
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      int choice;
      choice = $unsigned($random(seed)) % 100;
      address = $random(seed);
      reset_gap++;
      if (choice < 20) begin
        cycle(1'b0, $random(seed), address, random_word(), $random(seed), NO_RESET);
      end else if (choice < 55 && any_known()) begin
        while (!known[address])
          address = address + 1;
        read_word(address, $random(seed));
      end else if (choice < 98 || reset_gap < 4) begin
        write_word(address, random_word(), $random(seed));
      end else if (choice == 98) begin
        cycle(1'b1, 1'b1, address, random_word(), $random(seed), RESET_PULSE);
        reset_gap = 0;
      end else begin
        cycle(1'b1, 1'b1, address, random_word(), $random(seed), RESET_ACROSS_EDGE);
        cycle(1'b1, $random(seed), $random(seed), random_word(), $random(seed), UNDER_RESET);
        reset_gap = 0;
      end
    end

    idle_unknown();
    idle_unknown();
    @(posedge clk);

    // Every kind of cycle must have been checked
    if (reads_checked < 1000) fail($sformatf("only %0d reads checked", reads_checked));
    if (writes < 1000) fail($sformatf("only %0d writes", writes));
    if (idle_cycles < 500) fail($sformatf("only %0d ce-low cycles", idle_cycles));
    if (reset_pulses < 5) fail($sformatf("only %0d resets released before an edge", reset_pulses));
    if (resets_across_edge < 5) fail($sformatf("only %0d resets across an edge", resets_across_edge));
    if (late_changes < 1000) fail($sformatf("only %0d late input changes", late_changes));

    $display("edges %0d, reads checked %0d, writes %0d, ce-low cycles %0d", edges, reads_checked,
             writes, idle_cycles);
    $display("reset edges %0d, resets in a write %0d released before an edge and %0d across one",
             reset_edges, reset_pulses, resets_across_edge);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
