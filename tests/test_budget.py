import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402


def test_kit_factor_at_known_sizes():
    assert budget.nfet_01v8_factor(8.0, 0.23) == pytest.approx(1.30, abs=0.005)
    assert budget.nfet_01v8_factor(1.0, 0.15) == pytest.approx(2.36, abs=0.005)
    assert budget.nfet_01v8_factor(1e4, 1e4) == pytest.approx(0.992 * 0.965 * 0.999, rel=1e-4)


def test_device_sigmas():
    # 3.356 mV um / sqrt(8 x 0.23) x 1.302 for one device of the first pairs
    assert budget.nfet_01v8_sigma_vt(8.0, 0.23) * 1e3 == pytest.approx(3.221, abs=0.002)
    assert budget.pfet_01v8_sigma_vt(4.0, 0.5) * 1e3 == pytest.approx(5.856 / math.sqrt(2), rel=1e-9)


def test_res_high_po(monkeypatch):
    length = budget.res_high_po_length(1.41, 8000.0)
    body_width = 1.41 - 0.001
    resistance = 345.8312 / (body_width + 0.1558) + 325.0 * (length + 0.247) / body_width
    assert resistance == pytest.approx(8000.0, rel=1e-9)

    head = 345.8312 / (body_width + 0.1558)
    body = resistance - head
    expected = math.hypot(head * 0.063 / math.sqrt(1.41), body * 0.0206 / math.sqrt(1.41 * length)) / resistance
    assert budget.res_high_po_sigma(1.41, length) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.00326, abs=0.00005)

    # without the heads' 6.3 % / sqrt(w) the sigma falls to the body's alone
    monkeypatch.setattr(budget, "RES_HEAD_MATCH", 0.0)
    assert budget.res_high_po_sigma(1.41, length) == pytest.approx(body * 0.0206 / math.sqrt(1.41 * length)
                                                                   / resistance, rel=1e-9)


# a fixed plan, so that the known answers below do not move with the schematics' sizes
KNOWN_PLAN = {
    "a1": 3.5, "a2": 6.8, "averaging": 2.8, "load_drop": 0.45,
    "pre1_pair": (8.0, 0.23, 1), "pre1_tail": (10.0, 0.5, 1), "pre1_load": (1.41, 8000.0),
    "pre2_pair": (6.0, 0.5), "pre2_load": (4.0, 0.5), "pre2_load_gm_ratio": 0.4,
    "comp_pair": (3.0, 0.15),
}


def test_known_budget():
    terms = budget.budget(KNOWN_PLAN)
    assert terms["sigma_c"] * 1e3 == pytest.approx(11.8, abs=0.05)
    assert terms["pre1_pairs"] * 1e3 == pytest.approx(6.44, abs=0.01)
    assert terms["sigma1"] * 1e3 == pytest.approx(2.311, abs=0.005)
    # pair 2.221 mV and low-Vt loads 7.700 mV (times 0.4), each times sqrt(2), over A1 = 3.5
    assert terms["share2"] * 1e3 == pytest.approx(1.534, abs=0.005)
    assert terms["share_c"] * 1e3 == pytest.approx(0.496, abs=0.002)
    assert terms["sigma_total"] * 1e3 == pytest.approx(2.818, abs=0.005)
    assert terms["sigma_total"] * 1e3 <= budget.LIMIT_MV


def test_fingers_draw_independently():
    one = budget.nfet_01v8_sigma_vt(8.0, 0.23)
    # two 4 um fingers: each has the larger factor of a narrow device, and the pair averages them
    assert budget.fingered_sigma_vt(4.0, 0.23, 2) == pytest.approx(one * 1.061, abs=0.002e-3)
    # four 2 um fingers: 3.83 mV against 3.22 mV
    assert budget.fingered_sigma_vt(2.0, 0.23, 4) * 1e3 == pytest.approx(3.83, abs=0.01)
    assert budget.fingered_sigma_vt(8.0, 0.23, 1) == one
    with pytest.raises(ValueError):
        budget.fingered_sigma_vt(4.0, 0.23, 0)


def test_fingered_first_stage_in_the_budget():
    plain = budget.budget(KNOWN_PLAN)
    fingered = budget.budget(dict(KNOWN_PLAN, pre1_pair=(4.0, 0.23, 2), pre1_tail=(5.0, 0.5, 2)))
    assert fingered["pre1_pairs"] == pytest.approx(plain["pre1_pairs"] * 1.0613, rel=1e-3)
    assert fingered["sigma1"] > plain["sigma1"]
    # the tails move no threshold, so they change nothing else
    assert fingered["share2"] == plain["share2"] and fingered["share_c"] == plain["share_c"]
    assert fingered["pre1_tail_sigma_vt"] > plain["pre1_tail_sigma_vt"]


def test_allowances():
    allowed = budget.allowances()
    assert allowed["first"] == pytest.approx(3.464, abs=0.001)
    assert allowed["second"] == pytest.approx(1.732, abs=0.001)
    assert allowed["comparator"] == pytest.approx(1.0, abs=1e-9)
    assert sum(value ** 2 for value in allowed.values()) == pytest.approx(16.0)


def test_over_budget_is_caught():
    plan = dict(KNOWN_PLAN, averaging=1.0)
    assert budget.budget(plan)["sigma_total"] * 1e3 > budget.LIMIT_MV


def test_command_prints_every_share():
    result = subprocess.run([sys.executable, "scripts/budget.py"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("share1_mv", "share2_mv", "share_c_mv", "sigma_total_mv", "allow1_mv", "allow2_mv",
                 "allow_c_mv"):
        float(figures[name])
    shares = [float(figures[name]) for name in ("share1_mv", "share2_mv", "share_c_mv")]
    assert float(figures["sigma_total_mv"]) == pytest.approx(math.sqrt(sum(x * x for x in shares)), rel=2e-3)
    assert float(figures["sigma_total_mv"]) <= budget.LIMIT_MV


# The constants in budget.py against the kit's continuous models, which signoff simulates with
def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's mismatch expressions cannot be checked"
    path = pathlib.Path(root, "sky130A", "libs.tech", "combined", "continuous", name)
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return re.sub(r"\s+", "", match.group(0))


def test_kit_matching_constants():
    text = kit_file("models_global.spice")
    expected = {
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8": budget.NFET_01V8_VT_MATCH,
        "sw_mm_vth0_sky130_fd_pr__pfet_01v8": budget.PFET_01V8_VT_MATCH,
        "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt": budget.PFET_01V8_LVT_VT_MATCH,
        "sw_mm_sky130_fd_pr__res_high_po": budget.RES_HIGH_PO_BODY_MATCH,
        "sw_mm_sky130_fd_pr__res_generic_po_head": budget.RES_HEAD_MATCH,
    }
    for name, value in expected.items():
        match = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        assert match, name
        assert float(match.group(1)) == value, name


def test_kit_nfet_factor_scales_mismatch():
    nfet = subcircuit(kit_file("models_fet.spice"), "sky130_fd_pr__nfet_01v8")
    assert "swx_vth={sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*" in nfet
    assert "delvto={swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in nfet


def test_kit_pfet_mismatch_is_unscaled():
    pfet = subcircuit(kit_file("models_fet.spice"), "sky130_fd_pr__pfet_01v8")
    assert "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}" \
        in pfet


def test_kit_pfet_lvt_mismatch_is_unscaled():
    pfet = subcircuit(kit_file("models_fet.spice"), "sky130_fd_pr__pfet_01v8_lvt")
    assert "+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" \
        in pfet


def test_lvt_load_counts_more_than_a_standard_pfet():
    standard = budget.pfet_01v8_sigma_vt(2.0, 1.0)
    assert budget.pfet_01v8_lvt_sigma_vt(2.0, 1.0) == pytest.approx(standard * 10.89 / 5.856, rel=1e-9)


def test_kit_res_high_po():
    resistor = subcircuit(kit_file("models_resistors.spice"), "sky130_fd_pr__res_high_po")
    assert "rhead_ps=345.8312" in resistor
    assert "rbody_dw={-0.001+sw_polycd*2e6}" in resistor
    assert "rheadr0rbrhead_modelw={weff+0.1558}l=1" in resistor
    assert "leff={l+0.247}" in resistor
    assert "sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult)" \
        in resistor
    assert "sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)" \
        in resistor
    sheet = re.search(r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{([0-9.]+)", kit_file("parameters_res_nom.spice"))
    assert sheet and float(sheet.group(1)) == budget.RES_HIGH_PO_SHEET


def test_second_stage_strips():
    plain = budget.budget(KNOWN_PLAN)
    with_strips = budget.budget(dict(KNOWN_PLAN, pre2_strips=(0.69, 7200.0, 2), pre2_strip_drop=0.5))
    width, ohms, count = 0.69, 7200.0, 2
    side = budget.res_high_po_sigma(width, budget.res_high_po_length(width, ohms)) / math.sqrt(count)
    expected = math.sqrt(2) * 0.5 * side / KNOWN_PLAN["a2"]
    assert plain["pre2_strips"] == 0
    assert with_strips["pre2_strips"] == pytest.approx(expected, rel=1e-9)
    assert with_strips["sigma2"] == pytest.approx(math.hypot(plain["sigma2"], expected), rel=1e-9)

