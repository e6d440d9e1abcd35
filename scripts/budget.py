#!/usr/bin/env python3
"""Offset budget of the comparator path, from the kit's own mismatch expressions."""

import math
import sys

# Sizes and gains at tt (chain bench). The first stage is budgeted as it will be drawn: each
# input device and each tail as equal fingers (finger width, length, count), and each finger is
# its own mismatch draw after extraction. Other pairs are (W, L) in um, the first stage's load is
# (w in um, ohms), and load_drop is V_D1 in volts. The gm ratio is the second stage's low-Vt pfet
# load gm over its pair's gm, from the operating point at ff_hot (25.8 uS against 487 uS). The
# second stage's resistor loads are (w in um, ohms a strip, strips a side) with their drop in volts.
PLAN = {
    "a1": 3.15,
    "a2": 6.94,
    "averaging": 2.8,
    "load_drop": 0.45,
    "pre1_pair": (4.0, 0.23, 2),
    "pre1_tail": (10.0, 0.5, 2),
    "pre1_load": (1.41, 6500.0),
    "pre2_pair": (5.5, 0.33),
    "pre2_load": (2.0, 1.0),
    "pre2_load_gm_ratio": 0.053,
    "pre2_strips": (0.69, 7200.0, 2),
    "pre2_strip_drop": 0.5,
    "comp_pair": (3.0, 0.15),
}

LIMIT_MV = 4.0
SHARES = {"first": 12 / 16, "second": 3 / 16, "comparator": 1 / 16}

# Kit constants, SKY130 combined (continuous) models at tt: the matching constants, and the
# nfet_01v8, pfet_01v8 and res_high_po subcircuits. Units are um and volts.
NFET_01V8_VT_MATCH = 3.356e-3
PFET_01V8_VT_MATCH = 5.856e-3
PFET_01V8_LVT_VT_MATCH = 1.089e-2
RES_HIGH_PO_BODY_MATCH = 2.06e-2
RES_HEAD_MATCH = 6.3e-2
RES_HIGH_PO_SHEET = 325.0
RES_HEAD_SHEET = 345.8312
RES_WIDTH_OFFSET = -0.001
RES_HEAD_WIDTH_ADD = 0.1558
RES_LENGTH_ADD = 0.247


def nfet_01v8_factor(w, l):
    """The kit scales nfet_01v8's whole threshold shift, mismatch included, by this factor."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def nfet_01v8_sigma_vt(w, l):
    return NFET_01V8_VT_MATCH / math.sqrt(w * l) * nfet_01v8_factor(w, l)


def fingered_sigma_vt(finger_w, l, fingers):
    """Fingers in parallel draw independently, so their mean threshold has 1/sqrt(n) of one finger's sigma."""
    if fingers < 1 or finger_w <= 0 or l <= 0:
        raise ValueError(f"no device with {fingers} fingers of {finger_w}/{l}")
    return nfet_01v8_sigma_vt(finger_w, l) / math.sqrt(fingers)


def pfet_01v8_sigma_vt(w, l):
    return PFET_01V8_VT_MATCH / math.sqrt(w * l)


def pfet_01v8_lvt_sigma_vt(w, l):
    return PFET_01V8_LVT_VT_MATCH / math.sqrt(w * l)


def res_high_po_length(w, resistance):
    """Drawn length that gives resistance at width w, heads included."""
    body_width = w + RES_WIDTH_OFFSET
    head = RES_HEAD_SHEET / (body_width + RES_HEAD_WIDTH_ADD)
    return (resistance - head) / RES_HIGH_PO_SHEET * body_width - RES_LENGTH_ADD


def res_high_po_sigma(w, l):
    """Relative sigma of one resistor: body and heads drawn independently."""
    body_width = w + RES_WIDTH_OFFSET
    head = RES_HEAD_SHEET / (body_width + RES_HEAD_WIDTH_ADD)
    body = RES_HIGH_PO_SHEET * (l + RES_LENGTH_ADD) / body_width
    head_sigma = head * RES_HEAD_MATCH / math.sqrt(w)
    body_sigma = body * RES_HIGH_PO_BODY_MATCH / math.sqrt(w * l)
    return math.hypot(head_sigma, body_sigma) / (head + body)


def budget(plan=PLAN):
    """Return the budget's terms in volts, all input-referred."""
    terms = {}
    # the kit's constants are for one device, so a pair's offset is sqrt(2) times that
    root2 = math.sqrt(2)

    # first stage, one slice: two pairs, crossed drains, two loads
    terms["pre1_sigma_vt"] = fingered_sigma_vt(*plan["pre1_pair"])
    # At a threshold both pairs of a slice are balanced, so a tail's error splits equally between
    # the outputs and moves no threshold. Its sigma is kept for the layout's check only.
    terms["pre1_tail_sigma_vt"] = fingered_sigma_vt(*plan["pre1_tail"])
    terms["pre1_pairs"] = 2 * terms["pre1_sigma_vt"]
    load_width, load_resistance = plan["pre1_load"]
    terms["pre1_load_length"] = res_high_po_length(load_width, load_resistance)
    terms["pre1_load_sigma"] = res_high_po_sigma(load_width, terms["pre1_load_length"])
    # Referred with the averaged A1, which is below a lone slice's gain, so this term errs high.
    terms["pre1_loads"] = plan["load_drop"] * root2 * terms["pre1_load_sigma"] / plan["a1"]
    terms["sigma1"] = math.hypot(terms["pre1_pairs"], terms["pre1_loads"]) / plan["averaging"]

    # second stage: its pair, the low-Vt pfet current loads and, where the plan has them, the
    # resistor loads, each side a series of equal strips drawn independently
    pair = root2 * nfet_01v8_sigma_vt(*plan["pre2_pair"])
    loads = root2 * pfet_01v8_lvt_sigma_vt(*plan["pre2_load"]) * plan["pre2_load_gm_ratio"]
    strips = 0.0
    if "pre2_strips" in plan:
        width, ohms, count = plan["pre2_strips"]
        length = res_high_po_length(width, ohms)
        side_sigma = res_high_po_sigma(width, length) / math.sqrt(count)
        strips = root2 * plan["pre2_strip_drop"] * side_sigma / plan["a2"]
    terms["pre2_strips"] = strips
    terms["sigma2"] = math.sqrt(pair ** 2 + loads ** 2 + strips ** 2)

    terms["sigma_c"] = root2 * nfet_01v8_sigma_vt(*plan["comp_pair"])

    terms["share1"] = terms["sigma1"]
    terms["share2"] = terms["sigma2"] / plan["a1"]
    terms["share_c"] = terms["sigma_c"] / (plan["a1"] * plan["a2"])
    terms["share_after_first"] = math.hypot(terms["share2"], terms["share_c"])
    terms["sigma_total"] = math.sqrt(terms["share1"] ** 2 + terms["share2"] ** 2 + terms["share_c"] ** 2)
    return terms


def allowances():
    return {name: LIMIT_MV * math.sqrt(fraction) for name, fraction in SHARES.items()}


def main():
    terms = budget()
    allowed = allowances()
    rows = [
        ("kit_factor_pre1", nfet_01v8_factor(*PLAN["pre1_pair"][:2])),
        ("kit_factor_comp", nfet_01v8_factor(*PLAN["comp_pair"])),
        ("sigma_vt_pre1_mv", terms["pre1_sigma_vt"] * 1e3),
        ("sigma_vt_tail1_mv", terms["pre1_tail_sigma_vt"] * 1e3),
        ("sigma_pairs_mv", terms["pre1_pairs"] * 1e3),
        ("load_length_um", terms["pre1_load_length"]),
        ("sigma_loads_mv", terms["pre1_loads"] * 1e3),
        ("sigma1_mv", terms["sigma1"] * 1e3),
        ("sigma_strips2_mv", terms["pre2_strips"] * 1e3),
        ("sigma2_mv", terms["sigma2"] * 1e3),
        ("sigma_c_mv", terms["sigma_c"] * 1e3),
        ("share1_mv", terms["share1"] * 1e3),
        ("share2_mv", terms["share2"] * 1e3),
        ("share_c_mv", terms["share_c"] * 1e3),
        ("share_after_first_mv", terms["share_after_first"] * 1e3),
        ("sigma_total_mv", terms["sigma_total"] * 1e3),
        ("allow1_mv", allowed["first"]),
        ("allow2_mv", allowed["second"]),
        ("allow_c_mv", allowed["comparator"]),
        ("limit_mv", LIMIT_MV),
    ]
    for name, value in rows:
        print(f"{name} = {value:.4g}")

    over = [name for name, share in (("first", "share1"), ("second", "share2"), ("comparator", "share_c"))
            if terms[share] * 1e3 > allowed[name]]
    for name in over:
        print(f"budget: the {name} stage's share is above its allowance", file=sys.stderr)
    if terms["sigma_total"] * 1e3 > LIMIT_MV:
        print(f"budget: the total is above {LIMIT_MV:g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
