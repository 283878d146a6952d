#!/usr/bin/env python3
"""Types out xschem/virma_dac.sch and xschem/virma_powerdown.sch from device lists."""
import sys
from pathlib import Path

MOS_GEOMETRY = """ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0"""

PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"S": (20, -30), "D": (20, 30), "G": (-20, 0), "B": (20, 0)},
    "res_high_po": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
}


class Schematic:
    def __init__(self, ports):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {Typed out by xschem/gen_dac_powerdown.py. Edit the script, not this file.} -400 -500 0 0 0.4 0.4 {}"]
        self.label_count = 0
        self.slot = 0
        for index, port in enumerate(ports):
            self.lines.append(f"C {{devices/iopin.sym}} -400 {index * 20 - 400} 0 0 {{name=p{index + 1} lab={port}}}")

    def _place(self):
        x = (self.slot % 8) * 320
        y = (self.slot // 8) * 200
        self.slot += 1
        return x, y

    def _labels(self, kind, x, y, nets):
        for pin, net in nets.items():
            px, py = PINS[kind][pin]
            self.label_count += 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + px} {y + py} 0 0 "
                              f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def _note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l, note):
        x, y = self._place()
        self.lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf=1\nmult=1\n"
                          f"{MOS_GEOMETRY}\nmodel={kind}\nspiceprefix=X\n}}")
        self._labels(kind, x, y, {"D": d, "G": g, "S": s, "B": b})
        self._note(x, y, note)

    def res(self, name, p, m, b, w, l, note):
        x, y = self._place()
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\n"
                          f"model=res_high_po\nspiceprefix=X\nmult=1}}")
        self._labels("res_high_po", x, y, {"P": p, "M": m, "B": b})
        self._note(x, y, note)

    def cap(self, name, top, bottom, w, l, note):
        x, y = self._place()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={w} L={l} MF=1 spiceprefix=X}}")
        self._labels("cap_mim_m3_1", x, y, {"c0": top, "c1": bottom})
        self._note(x, y, note)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


# sizes
N_IN = dict(w=8, l=2)        # iref input diode and its copy into the pMOS diode
P_UNIT = dict(w=4, l=2)      # iref/8 unit source
P_SWITCH = dict(w=1, l=0.15) # steering switch


def dac(path):
    sch = Schematic(["vdd", "vss", "iref_int", "code4", "code3", "code2", "code1", "code0",
                     "vmaster", "vbn", "vbp", "vbc"])

    for i in range(4):
        sch.mos("nfet_01v8", f"MIN{i}", "iref_int", "iref_int", "vss", "vss", note="iref input diode unit, L=2, small gate area for wake-up", **N_IN)
    for i in range(8):
        sch.mos("nfet_01v8", f"MIP{i}", "vbp", "iref_int", "vss", "vss", note="2 x iref into the pMOS diode, slews vbp at wake-up", **N_IN)
    for i in range(16):
        sch.mos("pfet_01v8", f"MPD{i}", f"diode{i}", "vbp", "vdd", "vdd", note="pMOS diode unit, iref/8 each", **P_UNIT)
        sch.mos("pfet_01v8", f"MSP{i}", "vbp", "vss", f"diode{i}", "vdd", note="copy of the steering switch, puts the diode unit at the output units' drain bias", **P_SWITCH)

    for i in range(8):
        sch.mos("pfet_01v8", f"MPB{i}", f"base{i}", "vbp", "vdd", "vdd", note="base unit iref/8, L=2 for rout, area kept small for wake-up", **P_UNIT)
        sch.mos("pfet_01v8", f"MSB{i}", "vmaster", "vss", f"base{i}", "vdd", note="always-on copy of the steering switch, same drain bias as bit units", **P_SWITCH)

    for bit in range(5):
        sch.mos("pfet_01v8", f"MIVP{bit}", f"codeb{bit}", f"code{bit}", "vdd", "vdd", w=1, l=0.15, note="code inverter, minimum length")
        sch.mos("nfet_01v8", f"MIVN{bit}", f"codeb{bit}", f"code{bit}", "vss", "vss", w=0.5, l=0.15, note="code inverter, minimum length")
        for unit in range(2 ** bit):
            cell = f"cell{bit}_{unit}"
            sch.mos("pfet_01v8", f"MPU{bit}_{unit}", cell, "vbp", "vdd", "vdd", note=f"bit {bit} unit iref/8, same as base unit", **P_UNIT)
            sch.mos("pfet_01v8", f"MSM{bit}_{unit}", "vmaster", f"codeb{bit}", cell, "vdd", note="steering switch, small, carries only 2.5 uA", **P_SWITCH)
            sch.mos("pfet_01v8", f"MSD{bit}_{unit}", "vss", f"code{bit}", cell, "vdd", note="dump switch, same size so the cell node stays put", **P_SWITCH)

    for i in range(4):
        sch.mos("nfet_01v8", f"MM{i}", "vmaster", "vmaster", "vss", "vss", w=4, l=0.5, note="master unit, same as core mirror unit")

    sch.res("R1", "vmaster", "vfilter", "vss", w=0.35, l=28, note="31 kohm, 15x the master's 1/gm so the filter's charge barely loads vmaster")
    sch.cap("C1", "vfilter", "vss", w=15.5, l=15.5, note="0.5 pF, tau 15 ns with R1, bottom plate on vss")
    sch.res("R2", "vfilter", "vbn", "vss", w=0.35, l=14, note="15 kohm, second pole about 11 ns with C2 and the replica gates")
    sch.cap("C2", "vbn", "vss", w=15.5, l=15.5, note="0.5 pF, bottom plate on vss")

    for i in range(4):
        sch.mos("pfet_01v8", f"MPC{i}", "vbc", "vbp", "vdd", "vdd", note="comparator bias unit, 4 x iref/8 = iref/2", **P_UNIT)
    sch.mos("nfet_01v8", "MC", "vbc", "vbc", "vss", "vss", w=2, l=1, note="comparator bias diode, mirrored by W=2 L=1 units")
    sch.write(path)


def powerdown(path):
    sch = Schematic(["vdd", "vss", "pd", "iref", "iref_int", "vmaster", "vbn", "vbp", "vbc", "vgb", "vga", "rf_out", "vbl"])
    sch.mos("pfet_01v8", "MIP", "pdb", "pd", "vdd", "vdd", w=1, l=0.15, note="pd inverter, minimum length")
    sch.mos("nfet_01v8", "MIN", "pdb", "pd", "vss", "vss", w=0.5, l=0.15, note="pd inverter, minimum length")
    sch.mos("nfet_01v8", "MTN", "iref_int", "pdb", "iref", "vss", w=TG_N, l=0.3, note="iref switch, carries iref near 0.7 V, L=0.3 cuts off-state leakage")
    sch.mos("pfet_01v8", "MTP", "iref_int", "pd", "iref", "vdd", w=TG_P, l=0.3, note="pMOS half, helps only at ff, kept narrow for leakage")
    for net, width in CLAMPS:
        sch.mos("nfet_01v8", f"MC_{net}", net, "pd", "vss", "vss", w=width, l=0.15, note=CLAMP_NOTES[net])
    sch.mos("pfet_01v8", "MC_vbp", "vbp", "pdb", "vdd", "vdd", w=1, l=0.5, note="holds vbp at vdd, L=0.5 to keep its off leakage out of the mirror")
    sch.mos("pfet_01v8", "MC_vbl", "vbl", "pdb", "vdd", "vdd", w=1, l=0.5, note="holds the bleed gate at vdd, so the bleed is off and rf_out can go to vss")
    sch.write(path)


TG_N = 8
TG_P = 2
CLAMPS = [("iref_int", 0.42), ("vmaster", 1), ("vbn", 1), ("vbc", 1), ("vgb", 2), ("vga", 1), ("rf_out", 0.42)]
CLAMP_NOTES = {
    "iref_int": "sinks the open switch leakage so the copy into vbp stays off",
    "vmaster": "master gate clamp, holds only",
    "vbn": "filter output clamp",
    "vbc": "comparator bias clamp",
    "vgb": "W=2 to discharge Cdec through Rg",
    "vga": "MA gate bias clamp",
    "rf_out": "minimum width, off-state C on rf_out under 1 fF",
}

if __name__ == "__main__":
    root = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    dac(root / "xschem/virma_dac.sch")
    powerdown(root / "xschem/virma_powerdown.sch")
