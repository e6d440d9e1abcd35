#!/usr/bin/env python3
"""Sizes of the preamplifier chain's cells: prints them and writes spice/nesaf_pre1_array.spice."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# res_high_po at w = 1.41 um: body 325 ohm/sq plus one head
SHEET = 325.0
HEAD = 345.8312 / (1.41 + 0.1558 - 0.001)
LENGTH_EXTRA = 0.247
RES_WIDTH = 1.41


def poly_length(ohms, width=RES_WIDTH):
    return round(((ohms - HEAD * RES_WIDTH / width) / SHEET) * width - LENGTH_EXTRA, 2)


# first stage
# 6.5 kohm for the chain's bandwidth at ss_hot with the O exits drawn, 19 fF a node. The second
# stage's tails follow the same loop, so R1 and RL2 are chosen together, to keep its pfet loads
# saturated at ff_hot. The V/R loop's replica follows R1, so the tails carry V_D1 / R1 and A1
# stays put.
R1 = 6500.0
R1_LENGTH = poly_length(R1)
RAVG_LENGTH = poly_length(R1 / 4)
RTERM_LENGTH = poly_length(2000.0)
V_D1 = 0.45
VRB = 0.92656

# the V/R loop's replica is eight R1 units in series
REPLICA_UNITS = 8
I_REF = VRB / (REPLICA_UNITS * R1)
# 8/0.23 pair: sigma_Vt 3.2 mV
PAIR1_W, PAIR1_L = 8.0, 0.23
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
# a quarter tail into four R1 units sets VOC1
VOC1_SINK_W = round(NB1_DIODE_W * V_D1 / (4 * I_REF * R1), 2)

# second stage
PAIR2_W, PAIR2_L = 5.5, 0.33
TAIL2_W, TAIL2_L = 7.5, 0.5
TAIL2_RATIO = 5.0
# the narrow NB2 diode needs more gate drive than the wide tails: widened by the ratio measured at tt
NB2_DIODE_W = round(TAIL2_W / TAIL2_RATIO * 1.14, 2)
# 14.4 kohm for the chain's bandwidth at ss_hot; the resistor takes the share of the tail current
# that would otherwise push the pfet loads out of saturation at ff_hot
RL2 = 14400.0
# each load drawn as two 0.69 um strips in series, which put much less of the kit's body
# capacitance on the output node than 1.41 um strips
RL2_WIDTH = 0.69
RL2_STRIPS = 2
# sky130_fd_pr__res_high_po_0p69 at tt, read from an operating point: 525.8 ohm + 470.97 ohm/um
RL2_STRIP_ENDS = 525.8
RL2_OHMS_PER_UM = 470.97
RL2_STRIP_LENGTH = round((RL2 / RL2_STRIPS - RL2_STRIP_ENDS) / RL2_OHMS_PER_UM, 2)
VCM2_DROP = 0.5
VCM2_LENGTH = poly_length(0.947 * VCM2_DROP / I_REF)


def mos(name, model, w, l, nf=1, mult=1):
    return (name, model, w, l, nf, mult)


def res(name, length, width=RES_WIDTH):
    return (name, "res_high_po", width, length, None, 1)


def second_stage():
    return [mos("M1", "nfet_01v8", PAIR2_W, PAIR2_L),
            mos("M2", "nfet_01v8", PAIR2_W, PAIR2_L),
            mos("M3", "nfet_01v8", TAIL2_W, TAIL2_L),
            mos("M4", "pfet_01v8_lvt", 2, 1),
            mos("M5", "pfet_01v8_lvt", 2, 1)] + [
        res(f"R{side}{chr(ord('A') + strip)}", RL2_STRIP_LENGTH, RL2_WIDTH)
        for side in (1, 2) for strip in range(RL2_STRIPS)]


def sizes():
    """Every transistor, resistor and MIM capacitor of the four drawn cells, by cell."""
    fingers = "AB"
    pre1 = [mos(f"M{pair}{finger}", "nfet_01v8", PAIR1_W / PAIR_FINGERS, PAIR1_L)
            for pair in "1234" for finger in fingers[:PAIR_FINGERS]]
    pre1 += [mos(f"M{tail}{finger}", "nfet_01v8", TAIL1_W / TAIL1_FINGERS, TAIL1_L)
             for tail in "56" for finger in fingers[:TAIL1_FINGERS]]
    pre1 += [res("R1", R1_LENGTH), res("R2", R1_LENGTH), res("R3", RAVG_LENGTH), res("R4", RAVG_LENGTH)]

    cmbias = [
        mos("M1", "nfet_01v8", 4, 1), mos("M2", "nfet_01v8", 4, 1), mos("M3", "nfet_01v8", 2, 1),
        mos("M4", "pfet_01v8_lvt", 8, 4), mos("M5", "pfet_01v8_lvt", 8, 4)]

    bias = [mos("M1", "nfet_01v8", 4, 1), mos("M2", "nfet_01v8", 0.42, 1),
            mos("M3", "nfet_01v8", 4, 0.5), mos("M4", "nfet_01v8", 4, 0.5),
            mos("M5", "pfet_01v8", 1, 1), mos("M6", "pfet_01v8", 1, 1)]
    bias += [mos(f"M{index}", "pfet_01v8", 8, 1) for index in range(7, 11)]
    bias += [mos("M11", "nfet_01v8", NB1_DIODE_W, TAIL1_L), mos("M12", "nfet_01v8", NB2_DIODE_W, TAIL2_L),
             mos("M13", "nfet_01v8", 2, 1), mos("M14", "nfet_01v8", VOC1_SINK_W, TAIL1_L),
             mos("M15", "nfet_01v8", NB1_DIODE_W, TAIL1_L),
             ("C1", "cap_mim_m3_1", 34, 34, None, 1), res("R9", RZ_LENGTH)]
    bias += [res(f"R{index}", R1_LENGTH) for index in range(1, REPLICA_UNITS + 1)]
    bias += [res(f"R{index}", R1_LENGTH) for index in range(11, 15)]
    bias += [res("R21", VCM2_LENGTH)]

    return {"nesaf_pre1": pre1, "nesaf_pre2": second_stage(), "nesaf_cmbias": cmbias, "nesaf_bias": bias}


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


def table():
    rows = [f"{'cell':<14}{'device':<8}{'model':<16}{'W':>8}{'L':>9}{'nf':>4}{'mult':>6}"]
    for cell, devices in sizes().items():
        for name, model, w, l, nf, mult in devices:
            rows.append(f"{cell:<14}{name:<8}{model:<16}{w:>8g}{l:>9g}{nf if nf else '-':>4}{mult:>6}")
    rows.append(f"\nI_ref = {I_REF * 1e6:.2f} uA, tail current V_D1 / R1 = {V_D1 / R1 * 1e6:.1f} uA, "
                f"cross termination L = {RTERM_LENGTH}")
    return "\n".join(rows)


def main():
    (ROOT / "spice" / "nesaf_pre1_array.spice").write_text(pre1_array())
    print(table())


if __name__ == "__main__":
    main()
