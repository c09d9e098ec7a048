#!/usr/bin/env python3
"""Towlo bank schematic writer"""

import sys
from pathlib import Path

UNIT_MIM_UM = 12.0       # 2 x 300 fF in series, about 120 fF differential step
SWITCH_W_UM = 32.0       # about 15 ohm on, so an on cell has Q near 35 at 2.4 GHz
BIAS_R_L_UM = 20.0       # about 18 kohm of res_high_po, loads the off node lightly
FIXED_MIM_UM = 23.4      # 1.11 pF across the tank sets code 0 at 2.62 GHz (tt)
BITS = {0: 1, 1: 2, 2: 4}

lines = []
label_count = 0


def emit(text):
    lines.append(text)


def label(x, y, net):
    global label_count
    label_count += 1
    emit(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")


def mos(kind, name, x, y, w, l, d, g, s, b, nf=1):
    model = {"n": "nfet_01v8", "p": "pfet_01v8"}[kind]
    emit(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
         f"{{name={name} L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X}}")
    if kind == "n":
        label(x + 20, y - 30, d)
        label(x + 20, y + 30, s)
    else:
        label(x + 20, y - 30, s)
        label(x + 20, y + 30, d)
    label(x - 20, y, g)
    label(x + 20, y, b)


def mim(name, x, y, top, bottom):
    emit(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
         f"{{name={name} model=cap_mim_m3_1 W={UNIT_MIM_UM} L={UNIT_MIM_UM} MF=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def resistor(name, x, y, plus, minus):
    emit(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
         f"{{name={name} W=0.35 L={BIAS_R_L_UM} model=res_high_po spiceprefix=X mult=1}}")
    label(x, y - 30, plus)
    label(x, y + 30, minus)
    label(x - 20, y, "VSS")


def text(x, y, body, size=0.2):
    emit(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def main(out_path):
    emit("v {xschem version=3.4.5 file_version=1.2}")
    for tag in "GKVSE":
        emit(f"{tag} {{}}")
    text(-560, -520, "Towlo 3-bit switched MIM bank", 0.5)
    text(-560, -470, "Written by xschem/gen_bank.py; edit the script, not this file.", 0.22)

    # ports
    for index, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "TP"),
                                         ("iopin", "TN"), ("ipin", "CODE0"), ("ipin", "CODE1"),
                                         ("ipin", "CODE2")]):
        emit(f"C {{devices/{kind}.sym}} -520 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # drivers, one pair of inverters per bit
    text(-300, -420, "Bit drivers: GB is the switch's bias (VDD when off), G its gate. Static, so minimum size.")
    for bit in BITS:
        x = -300 + 320 * bit
        mos("p", f"MB{bit}P", x, -330, 1, 0.15, f"GB{bit}", f"CODE{bit}", "VDD", "VDD")
        mos("n", f"MB{bit}N", x, -250, 0.5, 0.15, f"GB{bit}", f"CODE{bit}", "VSS", "VSS")
        mos("p", f"MG{bit}P", x + 140, -330, 1, 0.15, f"G{bit}", f"GB{bit}", "VDD", "VDD")
        mos("n", f"MG{bit}N", x + 140, -250, 0.5, 0.15, f"G{bit}", f"GB{bit}", "VSS", "VSS")

    # unit cells: MIM, switch, MIM, with the switch ends biased to GB
    text(-300, -120, f"Unit cell: {UNIT_MIM_UM} um MIM on each side of a {SWITCH_W_UM} um nfet_01v8 switch "
                     f"(about 15 ohm on, Q near 35); bias resistors {BIAS_R_L_UM} um of res_high_po.")
    unit = 0
    for bit, count in BITS.items():
        for copy in range(count):
            x = -300 + 260 * unit
            a, b = f"A{unit}", f"B{unit}"
            mim(f"CA{unit}", x, 0, "TP", a)
            mos("n", f"MS{unit}", x + 60, 100, SWITCH_W_UM, 0.15, a, f"G{bit}", b, "VSS", nf=4)
            mim(f"CB{unit}", x, 200, b, "TN")
            resistor(f"RA{unit}", x + 160, 40, a, f"GB{bit}")
            resistor(f"RB{unit}", x + 160, 160, b, f"GB{bit}")
            unit += 1

    # fixed part of the tank capacitance
    text(-300, 340, f"Fixed MIM across the tank, {FIXED_MIM_UM} um square: brings code 0 to 2.62 GHz at tt "
                    "with the coil, core and load capacitance.")
    emit(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} -300 440 0 0 "
         f"{{name=CFIX model=cap_mim_m3_1 W={FIXED_MIM_UM} L={FIXED_MIM_UM} MF=1 spiceprefix=X}}")
    label(-300, 410, "TP")
    label(-300, 470, "TN")

    Path(out_path).write_text("\n".join(lines) + "\n")
    print(f"gen_bank: wrote {out_path} with {unit} unit cells")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/towlo_bank.sch")
