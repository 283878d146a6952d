import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import netlist_to_spice as convert  # noqa: E402

KIT = """\
.subckt sky130_fd_sc_hd__and2b_1 A_N B VGND VNB VPB VPWR X
X0 a B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """\
module top (clk,
    pd,
    q);
 input clk;
 input pd;
 output [1:0] q;

 wire gated;
 wire \\bit[0] ;

 sky130_fd_sc_hd__and2b_1 gate (.A_N(pd),
    .B(clk),
    .X(gated));
 sky130_fd_sc_hd__dfrtp_1 \\bit[0]$_DFF_  (.D(q[1]),
    .Q(\\bit[0] ),
    .RESET_B(pd),
    .CLK(gated));
 sky130_fd_sc_hd__buf_1 out0 (.A(\\bit[0] ),
    .X(q[0]));
 sky130_fd_sc_hd__buf_1 out1 (.A(\\bit[0] ),
    .X(q[1]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""


def kit():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "cells.spice")
        with open(path, "w") as handle:
            handle.write(KIT)
        return convert.kit_cells([path])


class Conversion(unittest.TestCase):
    def test_known_netlist(self):
        text = convert.convert(NETLIST, kit(), "top.v", ["clk", "pd", "q1", "q0"], clock="clk")
        lines = text.splitlines()
        self.assertIn("generated", lines[0])
        self.assertIn("1 sky130_fd_sc_hd__tapvpwrvgnd_1", lines[1])
        self.assertIn(".subckt top vdd vss clk pd q1 q0", lines)
        self.assertIn("xgate pd clk vss vss vdd vdd gated sky130_fd_sc_hd__and2b_1", lines)
        self.assertIn("xbit_0___DFF_ gated q1 pd vss vss vdd vdd bit0 sky130_fd_sc_hd__dfrtp_1", lines)
        self.assertIn("xout0 bit0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_1", lines)
        self.assertEqual(sum(line.startswith("x") for line in lines), 4)
        self.assertEqual(lines[-1], ".ends")

    def test_buffer_ahead_of_the_clock_gate_fails(self):
        buffered = NETLIST.replace(".B(clk)", ".B(clk_buffered)").replace(
            " sky130_fd_sc_hd__tapvpwrvgnd_1", " sky130_fd_sc_hd__buf_1 input1 (.A(clk),\n    .X(clk_buffered));\n sky130_fd_sc_hd__tapvpwrvgnd_1")
        with self.assertRaises(convert.NetlistError):
            convert.convert(buffered, kit(), "top.v", ["clk", "pd", "q1", "q0"], clock="clk")

    def test_other_ports_fail(self):
        with self.assertRaises(convert.NetlistError):
            convert.convert(NETLIST, kit(), "top.v", ["clk", "pd", "q0"])

    def test_unknown_cell_fails(self):
        with self.assertRaises(convert.NetlistError):
            convert.convert(NETLIST.replace("buf_1 out1", "buf_16 out1"), kit(), "top.v", ["clk", "pd", "q1", "q0"])


if __name__ == "__main__":
    unittest.main()
