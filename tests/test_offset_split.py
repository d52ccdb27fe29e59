from pathlib import Path

import numpy as np
import pytest

from lucor import offset_split

CASES = Path(__file__).parent / "cases"
CONSTANTS = {"sky130_fd_pr__nfet_01v8": 3e-3, "sky130_fd_pr__nfet_01v8_lvt": 5e-3, "sky130_fd_pr__res_generic_po": 0.1}


def cell():
    return offset_split.instrument((CASES / "offset_split_cell.spice").read_text(), "pair", CONSTANTS)


def test_every_fet_gate_and_resistor_of_the_cell_gets_a_source():
    text, devices = cell()
    assert [device["name"] for device in devices] == ["xmt", "xm1", "xm2", "xrl"]
    assert "XM1 outn inp__xm1 tail vss" in text
    assert "vsh_xm1 inp__xm1 inp 0" in text
    assert "XRL vdd outp__xrl sky130_fd_pr__res_generic_po" in text
    assert "vsh_xrl outp__xrl outp 0" in text
    assert "$" not in text


def test_capacitors_and_nested_cells_are_left_alone():
    text, _ = cell()
    assert "XC outp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10" in text
    assert "XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15" in text
    assert "vsh_xn" not in text


def test_sigma_follows_the_area_and_the_multiplier():
    _, devices = cell()
    sigma = {device["name"]: device["sigma"] for device in devices}
    assert sigma["xmt"] == pytest.approx(3e-3 / np.sqrt(4 * 0.5 * 2))
    assert sigma["xm1"] == pytest.approx(5e-3 / np.sqrt(16 * 0.15))
    assert sigma["xrl"] == pytest.approx(0.1 / np.sqrt(2 * 20))


def test_an_open_subcircuit_is_an_error():
    with pytest.raises(offset_split.SplitError):
        offset_split.instrument(".subckt pair a b\nXR a b sky130_fd_pr__res_generic_po W=1 L=1\n", "pair", CONSTANTS)


def test_constants_are_read_from_the_kit_text():
    text = "\n".join(f"+ {name} = {index + 1}.5e-03 ; comment" for index, name in
                     enumerate(offset_split.CONSTANTS.values()))
    found = offset_split.pelgrom(text)
    assert found["sky130_fd_pr__nfet_01v8"] == pytest.approx(1.5e-3)
    assert found["sky130_fd_pr__res_generic_po"] == pytest.approx(5.5e-3)
    with pytest.raises(offset_split.SplitError):
        offset_split.pelgrom(text.replace("nfet_01v8_lvt", "nokit"))


def device():
    return {"instance": "xla1", "name": "xm1", "fet": True, "sigma": 2e-3}


def test_log_gives_central_differences_and_the_gain():
    rows, gain = offset_split.read((CASES / "offset_split_log.txt").read_text(), [device()])
    assert rows[("closed", "v.xla1.vsh_xm1")]["sense"] == pytest.approx(1.0)
    assert rows[("closed", "v.xla1.vsh_xm1")]["correction"] == pytest.approx(2.0)
    assert rows[("held", "v.xla1.vsh_xm1")]["sense"] == pytest.approx(3.0)
    assert gain == pytest.approx(0.7)


def test_shares_turn_a_gate_source_into_a_threshold():
    rows, _ = offset_split.read((CASES / "offset_split_log.txt").read_text(), [device()])
    share, = offset_split.shares([device()], rows)
    assert share["closed"] == pytest.approx(-2.0)
    assert share["held"] == pytest.approx(-6.0)


def test_a_missing_row_or_gain_fails():
    log = (CASES / "offset_split_log.txt").read_text()
    with pytest.raises(offset_split.SplitError):
        offset_split.read(log.replace("down held", "down lost"), [device()])
    with pytest.raises(offset_split.SplitError):
        offset_split.read(log.rsplit("gain", 1)[0], [device()])
    with pytest.raises(offset_split.SplitError):
        offset_split.read(log.replace("sense = 3.000000000000e-03\n", ""), [device()])
