import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import chain_cells  # noqa: E402

INSTANCE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \d \d \{(.*?)\}$", re.M | re.S)


def drawn_devices(cell):
    devices = {}
    for symbol, body in INSTANCE.findall((ROOT / "xschem" / f"{cell}.sch").read_text()):
        attributes = dict(re.findall(r"(\w+)=(\S+)", body))
        devices[attributes["name"]] = (symbol, attributes)
    return devices


@pytest.mark.parametrize("cell", ["nesaf_pre1", "nesaf_pre2", "nesaf_cmbias", "nesaf_bias"])
def test_drawing_carries_the_computed_sizes(cell):
    drawn = drawn_devices(cell)
    listed = chain_cells.sizes()[cell]
    assert sorted(drawn) == sorted(name for name, *_ in listed)
    for name, model, w, l, nf, mult in listed:
        symbol, attributes = drawn[name]
        assert symbol == model and attributes["model"] == model, name
        assert float(attributes["W"]) == pytest.approx(w), name
        assert float(attributes["L"]) == pytest.approx(l), name
        if nf is not None:
            assert int(attributes["nf"]) == nf, name
        assert int(attributes.get("mult", attributes.get("MF"))) == mult, name


def test_array_netlist_is_current():
    assert (ROOT / "spice" / "nesaf_pre1_array.spice").read_text() == chain_cells.pre1_array()
