#!/usr/bin/env python3
"""The timed model's cycle in Icarus: dout, cycle_done and accesses cut by reset."""
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = Path(tempfile.mkdtemp())

# Stage figures of 0.1 to 0.4 ns (access 1 ns), read done 0.45 ns and write
# done 0.9 ns after launch, cycle_done 0.5 ns wide
BENCH = r"""
`timescale 1ns / 1ps
module model_cycle;
  logic clk = 0, rst_n = 0, ce = 0, we = 0;
  logic [3:0] addr = 0;
  logic [15:0] din = 0, dout;
  sram16x16_model #(.CONTROLLER_NS(0.1), .LAUNCH_TO_WORDLINE_NS(0.2), .WORDLINE_TO_SAE_NS(0.3),
                    .SAE_TO_DOUT_NS(0.4), .LAUNCH_TO_READ_DONE_NS(0.45), .LAUNCH_TO_WRITE_DONE_NS(0.9),
                    .CLEAR_TO_DONE_LOW_NS(0.5), .READ_ENERGY_PJ(2.0), .WRITE_ENERGY_PJ(3.0)) dut (.*);
  always #5 clk = ~clk;

  realtime done_rise, done_fall;
  always @(posedge dut.cycle_done) done_rise = $realtime;
  always @(negedge dut.cycle_done) done_fall = $realtime;

  task automatic cycle(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    #3 ce = enable; we = write; addr = address; din = data;
    @(posedge clk);
  endtask

  initial begin
    @(posedge clk);
    rst_n = 1;
    $display("test model_unknown_at_start: %s", dout === 16'hxxxx ? "pass" : "fail");

    // write then read word 3, timed from the read's edge at 25 ns
    cycle(1, 1, 3, 16'h1234);
    #2 $display("test model_write_done: %s",
                (done_rise == 15.0 + 0.1 + 0.9 && done_fall == done_rise + 0.5) ? "pass" : "fail");
    cycle(1, 0, 3, 0);
    #0.99 $display("test model_access_early: %s", dout === 16'hxxxx ? "pass" : "fail");
    #0.02 $display("test model_access: %s", dout === 16'h1234 ? "pass" : "fail");
    #1 $display("test model_read_done: %s",
                (done_rise == 25.0 + 0.1 + 0.45 && done_fall == done_rise + 0.5) ? "pass" : "fail");

    // dout holds through a write and a ce-low cycle
    cycle(1, 1, 4, 16'h5678);
    cycle(0, 0, 4, 0);
    #4 $display("test model_dout_holds: %s", dout === 16'h1234 ? "pass" : "fail");
    $display("test model_energy: %s", dut.energy_pj == 2.0 + 3.0 + 3.0 ? "pass" : "fail");

    // a reset inside a write leaves the word unknown, before its wordline too
    cycle(1, 1, 5, 16'h9abc);
    #0.5 rst_n = 0;
    #4.5 rst_n = 1;
    cycle(1, 0, 5, 0);
    cycle(0, 0, 5, 0);
    $display("test model_cut_write: %s", dout === 16'hxxxx ? "pass" : "fail");
    cycle(1, 1, 6, 16'h1357);
    cycle(1, 1, 6, 16'h2468);
    #0.05 rst_n = 0;
    #4.95 rst_n = 1;
    cycle(1, 0, 6, 0);
    cycle(0, 0, 6, 0);
    $display("test model_early_cut_write: %s", dout === 16'hxxxx ? "pass" : "fail");

    // a reset inside a read leaves dout unknown, and one after its end does not
    cycle(1, 0, 4, 0);
    cycle(1, 0, 3, 0);
    #0.05 rst_n = 0;
    #4.95 rst_n = 1;
    $display("test model_cut_read: %s", dout === 16'hxxxx ? "pass" : "fail");
    cycle(1, 0, 4, 0);
    cycle(1, 0, 3, 0);
    #1.5 rst_n = 0;
    #3.5 rst_n = 1;
    $display("test model_reset_after_read: %s", dout === 16'h1234 ? "pass" : "fail");
    $finish;
  end
endmodule
"""


def main():
    bench = WORK / "model_cycle.sv"
    bench.write_text(BENCH)
    binary = WORK / "model_cycle.vvp"
    sources = [ROOT / "model" / "sram16x16_model.sv", ROOT / "rtl" / "sram_ctrl.sv", bench]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if built.returncode:
        print(built.stdout + built.stderr)
        print("test model_compiles: fail")
        return
    print("test model_compiles: pass")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    print(ran.stdout)


if __name__ == "__main__":
    main()
