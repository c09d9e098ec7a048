#!/usr/bin/env python3
"""Towlo bank schematic writer"""

import sys
from pathlib import Path

UNIT_MIM_UM = 12.6       # 2 x 327 fF in series less the off switch: about 137 fF differential step
SWITCH_W_UM = 79.75      # 11 ohm on at tt (900 ohm um), so an on cell has Q near 40 at 2.4 GHz
SWITCH_FINGERS = 11      # odd, so A and B get six strips each and one outer strip each
PULL_W_UM = 4.0          # about 300 ohm at ss_cold: takes A or B (0.37 pF) from the off level to VL in 0.4 ns
BIAS_R_L_UM = 20.0       # about 18 kohm of res_high_po, loads the off node lightly
FIXED_MIM_UM = 12.6      # each of two, about 0.66 pF together: 2.40 GHz near code 3.4 at tt extracted, 3.9 without the MIM overlap term
CELLS = 7

# Thermometer decoder: unit u is on when the code exceeds u, so a code step
# only adds cells or only removes them. Each entry gives the gate that makes
# the unit's off level X<u> from the gated code C0 to C2.
DECODER = [
    ("nor3", ["C0", "C1", "C2"]),
    ("nor2", ["C1", "C2"]),
    ("aoi21", ["C0", "C1", "C2"]),
    ("inv", ["C2"]),
    ("oai21", ["C0", "C1", "C2"]),
    ("nand2", ["C1", "C2"]),
    ("nand3", ["C0", "C1", "C2"]),
]

LOGIC_N_W = 0.5
LOGIC_P_W = 1.0
LOGIC_L = 0.5            # static decoder; L 0.5 leaves room for a via between gate and diffusion contacts
LOW_R1_L_UM = 37.0       # about 34 kohm: replica current near 28 uA at tt
LOW_R2_L_UM = 3.4        # about 3 kohm: VT, and so VL, from 0.07 V (ss_cold) to 0.11 V (ff_hot)
LOW_R3_L_UM = 37.0       # about 34 kohm: with Z 0.2 V below VR, MLF runs near the replica current
FOLLOW_W_UM = 4.0        # replica and follower, L 0.5 for matching
SINK_W_UM = 20.0         # sinks about 5 mA at 0.3 V, the charge of seven units turning on
SINK_FINGERS = 4
DELAY_R_L_UM = 40.0      # about 37 kohm into about 0.11 pF: ENL rises 3 to 5 ns after EN
DELAY_CAP_W_UM = 2.0     # nfet gate as a capacitor, 2 x 6 um near 8.5 fF/um2, low enough for one logic row
DELAY_CAP_L_UM = 6.0
HOLD_P_W = 1.0           # 1 / 0.5 pfet, about 40 uA at ss_cold into 55 fF: XD rises about 2 ns after X,
HOLD_P_L = 0.5           # near the lift's time; a longer hold leaves the switch half on at the off level
HOLD_CAP_UM = 2.0        # nfet gate as a capacitor on XD, about 35 fF
SINK_L_UM = 1.0          # MB<u>K at MLR's V_GS: 28 uA x (0.42 / 8), about 1.5 uA, keeps GB off the supply
LIFT_W_UM = 2.0          # lvt follower, 0.3 to 0.6 mA: lifts GB, A and B (0.8 pF) by 0.9 V in 1.5 to 3 ns
DRIVE_W_UM = 2.0         # NAND on G: 0.16 pF of switch gate in about 0.5 ns, and G held against the ends' kick
DRIVE_L_UM = 0.5         # as the logic: at 0.4 the row's met2 columns and via pads break the 0.14 um spacing

lines = []
label_count = 0


def emit(text):
    lines.append(text)


def label(x, y, net):
    global label_count
    label_count += 1
    emit(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")


def mos(model, name, x, y, w, l, d, g, s, b, nf=1):
    emit(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
         f"{{name={name} L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X}}")
    if model.startswith("n"):
        label(x + 20, y - 30, d)
        label(x + 20, y + 30, s)
    else:
        label(x + 20, y - 30, s)
        label(x + 20, y + 30, d)
    label(x - 20, y, g)
    label(x + 20, y, b)


def nmos(name, x, y, d, g, s, w=LOGIC_N_W):
    mos("nfet_01v8", name, x, y, w, LOGIC_L, d, g, s, "VSS")


def pmos(name, x, y, d, g, s, w=LOGIC_P_W):
    mos("pfet_01v8", name, x, y, w, LOGIC_L, d, g, s, "VDD")


def mim(name, x, y, top, bottom, size=UNIT_MIM_UM):
    emit(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
         f"{{name={name} model=cap_mim_m3_1 W={size} L={size} MF=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def resistor(name, x, y, plus, minus, length):
    emit(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
         f"{{name={name} W=0.35 L={length} model=res_high_po spiceprefix=X mult=1}}")
    label(x, y - 30, plus)
    label(x, y + 30, minus)
    label(x - 20, y, "VSS")


def text(x, y, body, size=0.2):
    emit(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def gate(kind, unit, inputs, x, y):
    """Static CMOS gate from the gated code to X<unit>."""
    out = f"X{unit}"
    n, p = f"MD{unit}N", f"MD{unit}P"
    if kind == "inv":
        (a,) = inputs
        nmos(f"{n}0", x, y + 80, out, a, "VSS")
        pmos(f"{p}0", x, y, out, a, "VDD")
    elif kind in ("nor2", "nor3"):
        # parallel pull-down, series pull-up
        chain = ["VDD"] + [f"XP{unit}_{i}" for i in range(len(inputs) - 1)] + [out]
        for i, a in enumerate(inputs):
            nmos(f"{n}{i}", x + 80 * i, y + 80, out, a, "VSS")
            pmos(f"{p}{i}", x + 80 * i, y, chain[i + 1], a, chain[i])
    elif kind in ("nand2", "nand3"):
        # series pull-down, parallel pull-up
        chain = [out] + [f"XN{unit}_{i}" for i in range(len(inputs) - 1)] + ["VSS"]
        for i, a in enumerate(inputs):
            nmos(f"{n}{i}", x + 80 * i, y + 80, chain[i], a, chain[i + 1])
            pmos(f"{p}{i}", x + 80 * i, y, out, a, "VDD")
    elif kind == "aoi21":
        # not(a0 a1 + b)
        a0, a1, b = inputs
        nmos(f"{n}0", x, y + 80, out, a0, f"XN{unit}_0")
        nmos(f"{n}1", x + 80, y + 80, f"XN{unit}_0", a1, "VSS")
        nmos(f"{n}2", x + 160, y + 80, out, b, "VSS")
        pmos(f"{p}0", x, y, f"XP{unit}_0", a0, "VDD")
        pmos(f"{p}1", x + 80, y, f"XP{unit}_0", a1, "VDD")
        pmos(f"{p}2", x + 160, y, out, b, f"XP{unit}_0")
    elif kind == "oai21":
        # not((a0 + a1) b)
        a0, a1, b = inputs
        nmos(f"{n}0", x, y + 80, f"XN{unit}_0", a0, "VSS")
        nmos(f"{n}1", x + 80, y + 80, f"XN{unit}_0", a1, "VSS")
        nmos(f"{n}2", x + 160, y + 80, out, b, f"XN{unit}_0")
        pmos(f"{p}0", x, y, f"XP{unit}_0", a0, "VDD")
        pmos(f"{p}1", x + 80, y, out, a1, f"XP{unit}_0")
        pmos(f"{p}2", x + 160, y, out, b, "VDD")
    else:
        raise ValueError(f"unknown gate {kind}")


def main(out_path):
    emit("v {xschem version=3.4.5 file_version=1.2}")
    for tag in "GKVSE":
        emit(f"{tag} {{}}")
    text(-560, -720, "Towlo 3-bit switched MIM bank", 0.5)
    text(-560, -670, "Written by xschem/gen_bank.py; edit the script, not this file.", 0.22)

    # ports
    for index, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("iopin", "TP"),
                                         ("iopin", "TN"), ("ipin", "CODE0"), ("ipin", "CODE1"),
                                         ("ipin", "CODE2")]):
        emit(f"C {{devices/{kind}.sym}} -520 {-600 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # decoder and drivers, one column per unit
    text(-300, -640, "Thermometer decoder: unit u is on when the code exceeds u. A step therefore only adds\n"
                     "or only removes units, and the frequency moves one way. Static, W minimum, L 0.5 um.\n"
                     "G is the switch's gate and GE its pull-downs' gate. GB biases the switch's ends: VL when\n"
                     "on, VDD less an lvt threshold when off, so an off switch never sees the supply plus the swing.")
    for unit, (kind, inputs) in enumerate(DECODER):
        x = -300 + 400 * unit
        gate(kind, unit, inputs, x, -560)
        pmos(f"MG{unit}P", x, -380, f"GE{unit}", f"X{unit}", "VDD")
        nmos(f"MG{unit}N", x, -300, f"GE{unit}", f"X{unit}", "VSS")
        mos("nfet_01v8_lvt", f"MB{unit}U", x + 160, -380, LIFT_W_UM, DRIVE_L_UM, "VDD", f"X{unit}", f"GB{unit}",
            "VSS")
        mos("nfet_01v8", f"MB{unit}K", x + 240, -380, 0.42, SINK_L_UM, f"GB{unit}", "VR", "VL", "VSS")
        nmos(f"MB{unit}N", x + 160, -300, f"GB{unit}", f"GE{unit}", "VL")
        mos("pfet_01v8", f"MK{unit}P", x + 80, -460, HOLD_P_W, HOLD_P_L, f"XD{unit}", f"GE{unit}", "VDD", "VDD")
        nmos(f"MK{unit}N", x + 80, -380, f"XD{unit}", f"GE{unit}", "VSS")
        mos("nfet_01v8", f"CK{unit}", x + 80, -300, HOLD_CAP_UM, HOLD_CAP_UM, "VSS", f"XD{unit}", "VSS", "VSS")
        mos("pfet_01v8", f"MH{unit}P0", x + 240, -460, DRIVE_W_UM, DRIVE_L_UM, f"G{unit}", f"X{unit}", "VDD", "VDD")
        mos("pfet_01v8", f"MH{unit}P1", x + 320, -460, DRIVE_W_UM, DRIVE_L_UM, f"G{unit}", f"XD{unit}", "VDD", "VDD")
        mos("nfet_01v8", f"MH{unit}N0", x + 240, -300, DRIVE_W_UM, DRIVE_L_UM, f"G{unit}", f"X{unit}", f"XH{unit}",
            "VSS")
        mos("nfet_01v8", f"MH{unit}N1", x + 320, -300, DRIVE_W_UM, DRIVE_L_UM, f"XH{unit}", f"XD{unit}", "VSS", "VSS")
    text(-300, -230, "Off level: MB<u>U, an lvt follower from VDD, lifts GB within a nanosecond to about VDD less\n"
                     "0.6 V (0.55 V at ss_cold, 1.3 V at ff_hot), and MB<u>K sinks about 1.5 uA so that GB cannot creep\n"
                     "up to the supply. Both are off in power-down, where GB rests near VDD less a threshold.\n"
                     "Turn-off order: GE falls with X and releases MLB, while G, a NAND of X and its slow copy\n"
                     "XD, holds the switch and MLA on for about 2 ns. MB<u>U then lifts A and B through MLA and\n"
                     "the switch, and both open at the off level. Opened at VL, the ends would swing about\n"
                     "0.45 V below VSS with the tank.")

    # enable delay and gated code
    text(-300, -1300, "Every unit stays off until ENL, which rises 3 to 5 ns after EN and falls with it. The tank's\n"
                      "common mode falls from VDD to its running level within about 1 ns of EN, so no on\n"
                      "unit's ends are pulled below VSS through its MIMs. ENL falls with EN so that the units\n"
                      "are off and lifted within the tail's 5 ns turn-off, while the core still holds the\n"
                      "tank's common mode. The code pins reach the decoder as C0 to C2.")
    resistor("RE", -220, -1200, "ENB", "ED", DELAY_R_L_UM)
    mos("nfet_01v8", "CE", -140, -1200, DELAY_CAP_W_UM, DELAY_CAP_L_UM, "VSS", "ED", "VSS", "VSS")
    pmos("ME1P0", -60, -1280, "ENP", "ENB", "VDD")
    pmos("ME1P1", 20, -1280, "ENL", "ED", "ENP")
    nmos("ME1N0", -60, -1200, "ENL", "ENB", "VSS")
    nmos("ME1N1", 20, -1200, "ENL", "ED", "VSS")
    for bit in range(3):
        x = 120 + 240 * bit
        pmos(f"MC{bit}P0", x, -1280, f"CB{bit}", f"CODE{bit}", "VDD")
        pmos(f"MC{bit}P1", x + 80, -1280, f"CB{bit}", "ENL", "VDD")
        nmos(f"MC{bit}N0", x, -1200, f"CB{bit}", f"CODE{bit}", f"CN{bit}")
        nmos(f"MC{bit}N1", x + 80, -1200, f"CN{bit}", "ENL", "VSS")
        pmos(f"MC{bit}P2", x + 160, -1280, f"C{bit}", f"CB{bit}", "VDD")
        nmos(f"MC{bit}N2", x + 160, -1200, f"C{bit}", f"CB{bit}", "VSS")

    # low level of the on state, off while EN is low
    text(-300, -1100, "VL: about 0.1 V while EN is high, so that the tank's common-mode ripple on an on cell's\n"
                      "A and B never takes them below VSS while the gate sits at VDD. 0 V in power-down.\n"
                      "A flipped voltage follower holds it: VT from the replica MLR sets VL one matched V_GS\n"
                      "below VR, and MLK sinks the 4 pC that seven units dump through their pull-downs.")
    pmos("ME0P", -300, -900, "ENB", "EN", "VDD")
    nmos("ME0N", -300, -820, "ENB", "EN", "VSS")
    pmos("MLS", -140, -900, "LT", "ENB", "VDD", w=2.0)
    resistor("RL1", 20, -900, "LT", "VR", LOW_R1_L_UM)
    mos("nfet_01v8", "MLR", 120, -900, FOLLOW_W_UM, 0.5, "VR", "VR", "VT", "VSS")
    resistor("RL2", 220, -900, "VT", "VSS", LOW_R2_L_UM)
    resistor("RL3", 320, -900, "LT", "Z", LOW_R3_L_UM)
    mos("nfet_01v8", "MLF", 420, -900, FOLLOW_W_UM, 0.5, "Z", "VR", "VL", "VSS")
    mos("nfet_01v8", "MLK", 520, -900, SINK_W_UM, 0.15, "VL", "Z", "VSS", "VSS", nf=SINK_FINGERS)
    nmos("MLD", 620, -900, "VL", "ENB", "VSS")

    # unit cells: MIM, switch, MIM, with the switch ends biased to GB
    # Both MIMs have the top plate on the tank, so TP and TN see the same load.
    text(-300, -20, f"Unit cell: {UNIT_MIM_UM} um MIM on each side of a {SWITCH_W_UM} um nfet_01v8 switch "
                    f"(about 11 ohm on at tt); bias resistors {BIAS_R_L_UM} um of res_high_po.\n"
                    "MLB takes B to VL as GE rises, and A follows through the switch and MLA. MLA joins A to GB\n"
                    "while G is high, so that MB<u>U lifts the ends at turn-off. Through the bias resistors alone a switch\n"
                    "would sit half on for several ns at ss, -40 C, and the tank would lose most of its swing.")
    for unit in range(CELLS):
        x = -300 + 300 * unit
        a, b = f"A{unit}", f"B{unit}"
        mim(f"CA{unit}", x, 60, "TP", a)
        mos("nfet_01v8", f"MS{unit}", x + 60, 160, SWITCH_W_UM, 0.15, a, f"G{unit}", b, "VSS", nf=SWITCH_FINGERS)
        mim(f"CB{unit}", x, 260, "TN", b)
        resistor(f"RA{unit}", x + 160, 100, a, f"GB{unit}", BIAS_R_L_UM)
        resistor(f"RB{unit}", x + 160, 220, b, f"GB{unit}", BIAS_R_L_UM)
        mos("nfet_01v8", f"MLA{unit}", x + 240, 100, PULL_W_UM, 0.15, a, f"G{unit}", f"GB{unit}", "VSS")
        mos("nfet_01v8", f"MLB{unit}", x + 240, 220, PULL_W_UM, 0.15, b, f"GE{unit}", "VL", "VSS")

    # fixed part of the tank capacitance
    text(-300, 400, f"Fixed MIM across the tank, two {FIXED_MIM_UM} um squares in antiparallel so that each side\n"
                    "carries one bottom plate: 2.40 GHz falls near code 3.4 at tt as extracted and near 3.9 in silicon.")
    mim("CFIXP", -300, 500, "TP", "TN", FIXED_MIM_UM)
    mim("CFIXN", -140, 500, "TN", "TP", FIXED_MIM_UM)

    Path(out_path).write_text("\n".join(lines) + "\n")
    print(f"gen_bank: wrote {out_path} with {CELLS} unit cells")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/towlo_bank.sch")
