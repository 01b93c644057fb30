#!/usr/bin/env python3
"""scripts/controller_stage.py on small routed netlists whose stage is known."""
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import controller_stage  # noqa: E402

VERILOG = """module sram_ctrl (clk, ce, launch, we_l);
 input clk;
 input ce;
 output launch;
 output we_l;
 wire root_net;
 wire leaf_net;
 wire q_net;
 wire d_net;
 sg13g2_buf_4 root (.X(root_net), .A(clk));
 sg13g2_buf_4 leaf (.X(leaf_net), .A(root_net));
 sg13g2_buf_4 other_leaf (.X(other_net), .A(root_net));
 sg13g2_dfrbpq_1 \\launch$_DFF_  (.RESET_B(ce), .D(d_net), .Q(q_net), .CLK(leaf_net));
 sg13g2_dfrbpq_1 \\we_l$_DFF_  (.RESET_B(ce), .D(ce), .Q(we_q), .CLK(leaf_net));
 sg13g2_or2_1 gate (.A(ce), .B(q_net), .X(d_net));
 sg13g2_buf_1 out_launch (.A(q_net), .X(launch));
 sg13g2_buf_1 out_we (.A(we_q), .X(we_l));
 sg13g2_and2_1 both (.A(leaf_net), .B(q_net), .X(both_out));
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 clk
*2 root_net
*3 leaf_net
*4 q_net
*5 launch
*6 other_net
*D_NET *1 0.002
*END
*D_NET *2 0.003
*END
*D_NET *3 0.004
*END
*D_NET *4 0.005
*END
*D_NET *5 0.006
*END
"""


def write(folder, verilog, spef):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "6_final.v").write_text(verilog)
    (folder / "6_final.spef").write_text(spef)
    return folder


def netlist_of(folder):
    target = folder / "stage.spice"
    controller_stage.write_netlist(folder, target)
    return target.read_text()


def fails(folder):
    try:
        netlist_of(folder)
    except (ValueError, KeyError, OSError):
        return True
    return False


def verdict(name, passed):
    print(f"test {name}: {'pass' if passed else 'fail'}")


def main():
    work = Path(tempfile.mkdtemp())

    # Path in order, wires in fF from the SPEF's pF, flop inputs from the deck
    text = netlist_of(write(work / "known", VERILOG, SPEF))
    path_line = next(line for line in text.splitlines() if line.startswith("* Path:"))
    order = ["clk", "root (sg13g2_buf_4)", "leaf (sg13g2_buf_4)", "launch$_DFF_ (sg13g2_dfrbpq_1)",
             "out_launch (sg13g2_buf_1)", "launch"]
    wires = {"clk": "2.000f", "root_net": "3.000f", "leaf_net": "4.000f", "q_net": "5.000f", "launch": "6.000f"}
    wires_right = all(f"c_wire_{net} {net} vss {value}" in text for net, value in wires.items())
    flop_right = "xlaunch__DFF_ q_net leaf_net flop_inputs flop_inputs vdd vss sg13g2_dfrbpq_1" in text
    verdict("stage_netlist_known", path_line == "* Path: " + " -> ".join(order) and wires_right and flop_right)

    # Off-path cells load the path nets with their other inputs low, once
    # each however many path nets they sit on, and cells off every path net stay out
    loads_right = ("xother_leaf open_other_leaf_X root_net vdd vss sg13g2_buf_4" in text
                   and "xwe_l__DFF_ open_we_l__DFF__Q leaf_net vss vss vdd vss sg13g2_dfrbpq_1" in text
                   and "xgate open_gate_X vss q_net vdd vss sg13g2_or2_1" in text
                   and text.count("xboth ") == 1 and "leaf_net q_net" in text
                   and "xout_we" not in text and "xmacro launch_load vdd vss macro_launch_load" in text)
    verdict("stage_netlist_loads", loads_right)

    # A path net without parasitics, a launch driven by logic, a missing port
    garbled = [
        write(work / "no_wire", VERILOG, SPEF.replace("*D_NET *3 0.004\n*END\n", "")),
        write(work / "logic", VERILOG.replace("sg13g2_buf_1 out_launch (.A(q_net), .X(launch));",
                                              "sg13g2_or2_1 out_launch (.A(q_net), .B(ce), .X(launch));"), SPEF),
        write(work / "no_port", VERILOG.replace(" output launch;\n", ""), SPEF),
        write(work / "no_unit", VERILOG, SPEF.replace("*C_UNIT 1 PF\n", "")),
    ]
    verdict("stage_netlist_garbled", all(fails(folder) for folder in garbled))


if __name__ == "__main__":
    main()
