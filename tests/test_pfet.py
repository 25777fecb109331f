import pytest

from selmora import mos
from selmora.rules import rule_nm

MODEL = "sky130_fd_pr__pfet_g5v0d10v5"

cells = pytest.mark.parametrize("generate", [
    lambda: mos("p", width=0.42, length=0.5, fingers=1),
    lambda: mos("p", width=2, length=0.5, fingers=4, dummies=1),
], ids=["least", "four_fingers"])


# netlist
def test_least_pfet_netlist(written):
    cell = written(mos(kind="p", width=0.42, length=0.5, fingers=1))
    device = cell.devices["M1"]

    assert cell.ports == ["D", "G", "S", "VDD"]
    assert device["model"] == MODEL
    assert device["nodes"] == ["D", "G", "S", "VDD"]
    assert (device["W"], device["L"], device["m"], device["mult"]) == ("0.42", "0.5", "1", "1")
    assert set().union(*cell.recorded_gates().values()) == cell.gate_boxes()


def test_pfet_dummies_on_vdd(written):
    devices = written(mos("p", fingers=4, dummies=1)).devices

    assert devices["MD"]["nodes"] == ["S", "VDD", "S", "VDD"]
    assert {device["model"] for device in devices.values()} == {MODEL}


@pytest.mark.parametrize("arguments, rule", [
    ({"width": 0.415}, r"nhv_model\.wmin"),
    ({"length": 0.495}, r"hvpoly\.13"),
])
def test_pfet_size_breaking_rule_fails(arguments, rule):
    with pytest.raises(ValueError, match=rule):
        mos("p", **arguments)


# implants
@cells
def test_no_n_implant_on_p_diffusion(written, generate):
    cell = written(generate())
    diffusion = cell.region("diff")

    assert cell.region("hvntm").is_empty()
    assert (diffusion & cell.region("nsdm")).is_empty()
    assert (diffusion.sized(rule_nm("nsd.5a")) - cell.region("psdm")).is_empty()
