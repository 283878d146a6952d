#!/usr/bin/env python3
"""Types out xschem/virma_powerdown.sch from its device list."""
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

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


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
    powerdown(root / "xschem/virma_powerdown.sch")
