#!/usr/bin/env python3
"""Writes the preamplifier chain's xschem cells and spice/nesaf_pre1_array.spice from one set of sizes."""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "sky130_fd_pr"

# res_high_po at w = 1.41 um: body 325 ohm/sq plus one head
SHEET = 325.0
HEAD = 345.8312 / (1.41 + 0.1558 - 0.001)
LENGTH_EXTRA = 0.247
RES_WIDTH = 1.41


def poly_length(ohms, width=RES_WIDTH):
    return round(((ohms - HEAD * RES_WIDTH / width) / SHEET) * width - LENGTH_EXTRA, 2)


# first stage
# 7 kohm for the chain's bandwidth at ss_hot with the drawn array's 14 fF a node; the V/R
# loop's replica follows R1, so the tails carry V_D1 / R1 and A1 stays put
R1 = 7000.0
R1_LENGTH = poly_length(R1)
RAVG_LENGTH = poly_length(R1 / 4)
RTERM_LENGTH = poly_length(2000.0)
V_D1 = 0.45
VRB = 0.92656

# the V/R loop's replica is eight R1 units in series
REPLICA_UNITS = 8
I_REF = VRB / (REPLICA_UNITS * R1)
# 20 um tails keep 70 mV of headroom at ss, -40 C with low resistors (10 um kept 31 mV)
TAIL1_W, TAIL1_L = 20.0, 0.5
# fingers a device in the drawn slice, each at least 4 um wide
PAIR_FINGERS = 2
TAIL1_FINGERS = 2
# series resistor of the V/R loop's compensation capacitor
RZ = 1500.0
RZ_LENGTH = poly_length(RZ)
# At 5 um the NB1 diode needs no narrow-width correction: I_t R1 reads 0.458 V at tt
NB1_DIODE_W = round(TAIL1_W * I_REF * R1 / V_D1, 2)

# second stage
PAIR2_W, PAIR2_L = 5.5, 0.33
TAIL2_W, TAIL2_L = 7.5, 0.5
TAIL2_RATIO = 5.0
# the narrow NB2 diode needs more gate drive than the wide tails: widened by the ratio measured at tt
NB2_DIODE_W = round(TAIL2_W / TAIL2_RATIO * 1.14, 2)
RL2 = 16000.0
RL2_LENGTH = poly_length(RL2)
VCM2_DROP = 0.5
VCM2_LENGTH = poly_length(0.947 * VCM2_DROP / I_REF)


def mos(kind, name, x, y, d, g, s, b, w, l, note):
    sym = f"{KIT}/{kind}.sym"
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    model = kind
    text = (f"C {{{sym}}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf=1\nmult=1\n"
            f"ad={area}\npd={perimeter}\nas={area}\nps={perimeter}\n"
            f"nrd=0 nrs=0\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X}}\n")
    if kind.startswith("nfet"):
        pins = [(20, -30, d), (-20, 0, g), (20, 30, s), (20, 0, b)]
    else:
        pins = [(20, 30, d), (-20, 0, g), (20, -30, s), (20, 0, b)]
    text += "".join(label(x + px, y + py, net) for px, py, net in pins)
    text += note_text(x, y, note)
    return text


def res(name, x, y, plus, minus, body, length, note, width=RES_WIDTH):
    text = (f"C {{{KIT}/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={width}\nL={length}\n"
            f"model=res_high_po\nspiceprefix=X\nmult=1}}\n")
    text += label(x, y - 30, plus) + label(x, y + 30, minus) + label(x - 20, y, body)
    return text + note_text(x, y, note)


def mim(name, x, y, top, bottom, side, note):
    text = (f"C {{{KIT}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={side} L={side} MF=1 spiceprefix=X}}\n")
    return text + label(x, y - 30, top) + label(x, y + 30, bottom) + note_text(x, y, note)


def wire_cap(name, x, y, net, value, ground="VSS"):
    text = (f"C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\n"
            f"device=\"ceramic capacitor\"}}\n")
    return (text + label(x, y - 30, net) + label(x, y + 30, ground)
            + note_text(x, y, f"estimate: wire load on {net}"))


_labels = [0]


def label(x, y, net):
    _labels[0] += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{_labels[0]} sig_type=std_logic lab={net}}}\n"


def note_text(x, y, note):
    return f"T {{{note}}} {x + 40} {y + 20} 0 0 0.2 0.2 {{}}\n" if note else ""


def pins_block(ports):
    text = ""
    for index, (net, direction) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        text += f"C {{{sym}}} -300 {index * 40 - 300} 0 0 {{name=p{index + 1} lab={net}}}\n"
    return text


def schematic(title, ports, body):
    _labels[0] = 0
    head = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    head += f"T {{{title}}} -300 -400 0 0 0.3 0.3 {{}}\n"
    return head + pins_block(ports) + body


def symbol(ports):
    height = 20 * len(ports) + 20
    text = ("v {xschem version=3.4.5 file_version=1.2\n}\nG {}\n"
            "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
            "V {}\nS {}\nE {}\n")
    text += f"L 4 -60 -10 60 -10 {{}}\nL 4 -60 {height} 60 {height} {{}}\n"
    text += f"L 4 -60 -10 -60 {height} {{}}\nL 4 60 -10 60 {height} {{}}\n"
    for index, (net, direction) in enumerate(ports):
        y = 10 + 20 * index
        if direction == "out":
            text += (f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={net} dir=out}}\n"
                     f"L 4 80 {y} 60 {y} {{}}\nT {{{net}}} 55 {y - 6} 0 1 0.2 0.2 {{}}\n")
        else:
            text += (f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir={direction}}}\n"
                     f"L 4 -80 {y} -60 {y} {{}}\nT {{{net}}} -55 {y - 6} 0 0 0.2 0.2 {{}}\n")
    text += f"T {{@symname}} -50 {height + 5} 0 0 0.25 0.25 {{}}\nT {{@name}} -50 -30 0 0 0.25 0.25 {{}}\n"
    return text


def pre1():
    ports = [("VDD1", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("REFA", "in"),
             ("REFB", "in"), ("NB1", "in"), ("OUTP", "out"), ("OUTN", "out"), ("AVGP", "inout"),
             ("AVGN", "inout")]
    # Each device is two fingers, as drawn: every extracted finger has its own mismatch draw, and
    # the schematic carries the same draws.
    pair = "8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV"
    tail = f"{TAIL1_W}/{TAIL1_L} as two fingers: {V_D1 / R1 * 1e6:.1f} uA, saturated at 0.95 V inputs, ss_cold"
    pair_w, tail_w = 8 / PAIR_FINGERS, TAIL1_W / TAIL1_FINGERS
    body = ""
    x = 0
    for name, drain, gate, source in (("M1", "OUTN", "INP", "SA"), ("M2", "OUTP", "REFA", "SA"),
                                      ("M3", "OUTP", "INN", "SB"), ("M4", "OUTN", "REFB", "SB")):
        for finger in "AB"[:PAIR_FINGERS]:
            body += mos("nfet_01v8", name + finger, x, 0, drain, gate, source, "VSS", pair_w, 0.23, pair)
            x += 300
    x = 0
    for name, drain in (("M5", "SA"), ("M6", "SB")):
        for finger in "AB"[:TAIL1_FINGERS]:
            body += mos("nfet_01v8", name + finger, x, 300, drain, "NB1", "VSS", "VSS", tail_w, TAIL1_L, tail)
            x += 300
    load = f"R1 {R1 / 1000:g}k: V_D1 = 0.45 V at {V_D1 / R1 * 1e6:.1f} uA"
    body += res("R1", 0, -300, "VDD1", "OUTP", "VSS", R1_LENGTH, load)
    body += res("R2", 300, -300, "VDD1", "OUTN", "VSS", R1_LENGTH, load)
    average = "R1/4: averaging divides sigma1 by 2.8"
    body += res("R3", 600, -300, "OUTP", "AVGP", "VSS", RAVG_LENGTH, average)
    body += res("R4", 900, -300, "OUTN", "AVGN", "VSS", RAVG_LENGTH, average)
    return ports, schematic("first preamplifier slice", ports, body)


def pre2():
    ports = [("VDD2", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("NB2", "in"),
             ("PB2", "in"), ("OUTP", "out"), ("OUTN", "out")]
    return ports, schematic("second preamplifier stage", ports, pre2_body("INP", "INN", "OUTP", "OUTN"))


def pre2_body(inp, inn, outp, outn, prefix=""):
    pair = (f"{PAIR2_W}/{PAIR2_L}: sigma_Vt 3.07 mV. The pair sets most of the second stage's offset; "
            "more area than this costs the chain's bandwidth at ss_hot")
    body = ""
    body += mos("nfet_01v8", f"M{prefix}1", 0, 0, outn, inp, f"S{prefix}", "VSS", PAIR2_W, PAIR2_L, pair)
    body += mos("nfet_01v8", f"M{prefix}2", 300, 0, outp, inn, f"S{prefix}", "VSS", PAIR2_W, PAIR2_L, pair)
    body += mos("nfet_01v8", f"M{prefix}3", 0, 300, f"S{prefix}", "NB2", "VSS", "VSS", TAIL2_W, TAIL2_L,
                f"{TAIL2_W}/{TAIL2_L}: tail, {TAIL2_RATIO:g} times the V/R current")
    load = ("pfet source on PB2 trims the drop to 0.5 V, the resistor sets gain and each stage's "
            "own output common mode. Low-Vt, because a pfet_01v8 needs 1.35 V of gate drive for "
            "its 5 uA at ss_cold, which pulls PB2 below the common-mode amplifier's range")
    body += mos("pfet_01v8_lvt", f"M{prefix}4", 0, -300, outp, "PB2", "VDD2", "VDD2", 2, 1, load)
    body += mos("pfet_01v8_lvt", f"M{prefix}5", 300, -300, outn, "PB2", "VDD2", "VDD2", 2, 1, "2/1: matched to M4")
    body += res(f"R{prefix}1", 600, -300, "VDD2", outp, "VSS", RL2_LENGTH,
                f"{RL2 / 1000:g}k: A2 = gm RL, and the output pole sets the chain's bandwidth")
    body += res(f"R{prefix}2", 900, -300, "VDD2", outn, "VSS", RL2_LENGTH, f"{RL2 / 1000:g}k: A2 = gm RL")
    body += wire_cap(f"C{prefix}1", 1200, -300, outp, "10f")
    body += wire_cap(f"C{prefix}2", 1400, -300, outn, "10f")
    return body


def cmbias():
    ports = [("VDD2", "inout"), ("VSS", "inout"), ("VOC1", "in"), ("VCM2", "in"), ("NB2", "in"),
             ("NBC", "in"), ("PB2", "out"), ("RO", "out"), ("FB", "in")]
    body = pre2_body("VOC1", "VOC1", "RO", "RO", prefix="R")
    body += mos("nfet_01v8", "M1", 0, 700, "MIR", "FB", "TAIL", "VSS", 4, 1,
                "4/1: FB on the non-inverting side, long for the loop's gain at ff, 85 C")
    body += mos("nfet_01v8", "M2", 300, 700, "PB2", "VCM2", "TAIL", "VSS", 4, 1, "4/1")
    body += mos("nfet_01v8", "M3", 0, 1000, "TAIL", "NBC", "VSS", "VSS", 2, 1, f"2/1: {I_REF * 1e6:.1f} uA from NBC")
    mirror = ("8/4, low-Vt: a pfet_01v8 diode needs 1.3 V at sf, -40 C and leaves M1 in triode "
              "with FB at VCM2. L = 4 for the output resistance that low-Vt loses")
    body += mos("pfet_01v8_lvt", "M4", 0, 400, "MIR", "MIR", "VDD2", "VDD2", 8, 4, mirror)
    body += mos("pfet_01v8_lvt", "M5", 300, 400, "PB2", "MIR", "VDD2", "VDD2", 8, 4, "8/4: matched to M4")
    body += wire_cap("C3", 1200, 400, "PB2", "100f")
    return ports, schematic("replica second stage and its common-mode amplifier", ports, body)


def bias():
    ports = [("VDD1", "inout"), ("VDD2", "inout"), ("VSS", "inout"), ("IBIAS", "in"), ("VRB", "in"),
             ("NB1", "out"), ("NB2", "out"), ("NBC", "out"), ("VOC1", "out"), ("VCM2", "out"),
             ("RS", "out"), ("FS", "in")]
    body = ""
    body += mos("nfet_01v8", "M1", 0, 0, "IBIAS", "IBIAS", "VSS", "VSS", 4, 1, "4/1: 100 uA input diode")
    body += mos("nfet_01v8", "M2", 300, 0, "TAIL", "IBIAS", "VSS", "VSS", 0.42, 1, "0.42/1: 10.5 uA OTA tail")
    body += mos("nfet_01v8", "M3", 0, 300, "MIR", "FS", "TAIL", "VSS", 4, 0.5,
                "4/0.5: FS on the non-inverting side")
    body += mos("nfet_01v8", "M4", 300, 300, "PV", "VRB", "TAIL", "VSS", 4, 0.5, "4/0.5: reference VRB")
    body += mos("pfet_01v8", "M5", 0, 600, "MIR", "MIR", "VDD2", "VDD2", 1, 1, "1/1")
    body += mos("pfet_01v8", "M6", 300, 600, "PV", "MIR", "VDD2", "VDD2", 1, 1, "1/1")
    source = f"8/1: V/R sources, {I_REF * 1e6:.1f} uA with RS at VRB"
    body += mos("pfet_01v8", "M7", 600, 600, "RS", "PV", "VDD2", "VDD2", 8, 1, source)
    body += mos("pfet_01v8", "M8", 900, 600, "NB1", "PV", "VDD2", "VDD2", 8, 1, source)
    body += mos("pfet_01v8", "M9", 1200, 600, "NB2", "PV", "VDD2", "VDD2", 8, 1, source)
    body += mos("pfet_01v8", "M10", 1500, 600, "NBC", "PV", "VDD2", "VDD2", 8, 1, source)
    body += mos("nfet_01v8", "M11", 900, 900, "NB1", "NB1", "VSS", "VSS", NB1_DIODE_W, TAIL1_L,
                f"{NB1_DIODE_W}/{TAIL1_L}: tail/{TAIL1_W / NB1_DIODE_W:.3g}, I_t R1 = V_D1")
    body += mos("nfet_01v8", "M12", 1200, 900, "NB2", "NB2", "VSS", "VSS", NB2_DIODE_W, TAIL2_L,
                f"{NB2_DIODE_W}/{TAIL2_L}: second tail/{TAIL2_RATIO:g}")
    body += mos("nfet_01v8", "M13", 1500, 900, "NBC", "NBC", "VSS", "VSS", 2, 1, "2/1")
    body += mos("nfet_01v8", "M14", 1800, 900, "VOC1", "NB1", "VSS", "VSS", round(NB1_DIODE_W * V_D1 / (4 * I_REF * R1), 2), TAIL1_L,
                "a quarter tail into four R1")
    body += mos("nfet_01v8", "M15", 2100, 900, "VCM2", "NB1", "VSS", "VSS", NB1_DIODE_W, TAIL1_L,
                "the V/R current")
    body += mim("C1", 600, 300, "VDD2", "PZ", 34, "34x34: dominant pole of the V/R loop")
    body += res("R9", 900, 300, "PZ", "PV", "VSS", RZ_LENGTH,
                f"{RZ / 1000:g}k: zero on the RS pole, both from res_high_po")
    unit = "one R1 unit"
    for index in range(REPLICA_UNITS):
        top = "RS" if index == 0 else f"RR{index}"
        bottom = "VSS" if index == REPLICA_UNITS - 1 else f"RR{index + 1}"
        body += res(f"R{index + 1}", 600 + 200 * index, -300, top, bottom, "VSS", R1_LENGTH, unit)
    nodes = ["VDD1", "VO1", "VO2", "VO3", "VOC1"]
    for index in range(4):
        body += res(f"R{index + 11}", 600 + 200 * index, -700, nodes[index], nodes[index + 1], "VSS",
                    R1_LENGTH, unit)
    body += res("R21", 1600, -700, "VDD2", "VCM2", "VSS", VCM2_LENGTH, "0.5 V at the V/R current")
    return ports, schematic("first-stage V/R loop, reference drops and mirror lines", ports, body)


def pre1_array():
    slices = range(-3, 68)
    ports = (["VDD1", "VSS", "VINP", "VINN", "NB1"] + [f"T{j}" for j in range(71)]
             + [name for k in range(1, 64) for name in (f"O{k}P", f"O{k}N")])
    lines = [f"* generated by scripts/chain_cells.py", ".subckt nesaf_pre1_array " + " ".join(ports)]
    for k in slices:
        outp = f"O{k}P" if 1 <= k <= 63 else f"D{k + 3}P"
        outn = f"O{k}N" if 1 <= k <= 63 else f"D{k + 3}N"
        nextp = f"O{k + 1}P" if 1 <= k + 1 <= 63 else f"D{k + 4}P"
        nextn = f"O{k + 1}N" if 1 <= k + 1 <= 63 else f"D{k + 4}N"
        if k == 67:
            nextp, nextn = "ENDP", "ENDN"
        name = f"xs{k + 3}"
        lines.append(f"{name} VDD1 VSS VINP VINN T{k + 3} T{67 - k} NB1 {outp} {outn} {nextp} {nextn} nesaf_pre1")
    lines.append("* cross termination pulls each open end toward the far end's saturated level")
    lines.append(f"xt1 D0P ENDN VSS sky130_fd_pr__res_high_po W={RES_WIDTH} L={RTERM_LENGTH} mult=1")
    lines.append(f"xt2 D0N ENDP VSS sky130_fd_pr__res_high_po W={RES_WIDTH} L={RTERM_LENGTH} mult=1")
    lines.append(".ends nesaf_pre1_array")
    return "\n".join(lines) + "\n"


def main():
    for cell, build in (("nesaf_pre1", pre1), ("nesaf_pre2", pre2), ("nesaf_cmbias", cmbias),
                        ("nesaf_bias", bias)):
        ports, text = build()
        (ROOT / "xschem" / f"{cell}.sch").write_text(text)
        (ROOT / "xschem" / f"{cell}.sym").write_text(symbol(ports))
    (ROOT / "spice" / "nesaf_pre1_array.spice").write_text(pre1_array())
    print(f"R1 L={R1_LENGTH} Ravg L={RAVG_LENGTH} RL2 L={RL2_LENGTH} VCM2 L={VCM2_LENGTH} "
          f"I_ref={I_REF * 1e6:.2f}u NB1 diode W={NB1_DIODE_W}", file=sys.stderr)


if __name__ == "__main__":
    main()
