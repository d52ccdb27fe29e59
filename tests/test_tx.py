import re
import subprocess

import numpy as np
import pytest

from lucor.prbs import prbs7
from lucor.tx import tx_netlist

UI = 625e-12
T_START = 1e-9
BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]


def legs(text):
    """Corner times and EMF levels of Vp and Vn from the netlist text."""
    found = {}
    for name in ("Vp", "Vn"):
        match = re.search(rf"^{name} \S+ vss PWL\((.*?)\)", text, re.M | re.S)
        assert match, f"no PWL source {name}"
        fields = match.group(1).replace("+", " ").split()
        times = np.array([float(field.rstrip("p")) * 1e-12 for field in fields[0::2]])
        found[name] = (times, np.array([float(field) for field in fields[1::2]]))
    return found


def emf(text, t):
    sources = legs(text)
    return tuple(np.interp(t, *sources[name]) for name in ("Vp", "Vn"))


def test_subcircuit():
    text = tx_netlist(BITS, t_start=T_START)
    assert text.splitlines()[0] == ".subckt tx_prbs padp padn vss"
    assert re.search(r"^Rp emfp padp 50$", text, re.M) and re.search(r"^Rn emfn padn 50$", text, re.M)
    assert re.search(r"^Cp padp vss 200f$", text, re.M) and re.search(r"^Cn padn vss 200f$", text, re.M)


def test_levels():
    text = tx_netlist(BITS, t_start=T_START)
    middles = T_START + (np.arange(len(BITS)) + 0.5) * UI
    p, n = emf(text, middles)
    expected = 0.8 * (np.array(BITS) - 0.5)  # differential at a matched 100 ohm load
    assert (p - n) / 2 == pytest.approx(expected, abs=1e-9)
    assert (p + n) / 2 == pytest.approx(1.2, abs=1e-9)


def test_edge_timing():
    text = tx_netlist(BITS, t_start=T_START)
    t = T_START + 3 * UI + np.linspace(-40e-12, 40e-12, 8001)  # rising edge into bit 3
    p, n = emf(text, t)
    low, high = 1.2 - 0.4, 1.2 + 0.4
    cross = {level: t[np.argmax(p >= low + level * (high - low))] for level in (0.2, 0.5, 0.8)}
    assert cross[0.5] == pytest.approx(T_START + 3 * UI, abs=0.1e-12)
    assert cross[0.8] - cross[0.2] == pytest.approx(30e-12, abs=0.1e-12)


def test_rest_before_start():
    text = tx_netlist(prbs7(40), t_start=T_START)
    for times, levels in legs(text).values():
        assert np.all(levels[times <= T_START] == 1.2)
    p, n = emf(text, np.linspace(0, T_START, 101))
    assert np.all(p == 1.2) and np.all(n == 1.2)


def test_offset_step_sign():
    step_at = T_START + 4.3 * UI
    text = tx_netlist(BITS, t_start=T_START, offset_step=0.02, offset_time=step_at)
    middles = T_START + (np.arange(len(BITS)) + 0.5) * UI
    p, n = emf(text, middles)
    expected = 0.8 * (np.array(BITS) - 0.5) + np.where(middles > step_at + 100e-12, 0.02, 0.0)
    assert (p - n) / 2 == pytest.approx(expected, abs=1e-9)
    assert (p + n) / 2 == pytest.approx(1.2, abs=1e-9)


def test_compact():
    bits = [1] * 20 + [0] * 20
    times, _ = legs(tx_netlist(bits, t_start=T_START))["Vp"]
    assert times.size == 5  # rest, leaving rest, first level, one falling ramp


@pytest.mark.parametrize("arguments", [
    dict(bits=BITS, ui=-625e-12), dict(bits=BITS, ui=0.0), dict(bits=[]), dict(bits=[0, 2, 1]),
    dict(bits=BITS, edge_20_80=-1e-12), dict(bits=BITS, edge_20_80=500e-12), dict(bits=BITS, t_start=-1e-9),
    dict(bits=BITS, offset_step=0.02), dict(bits=BITS, swing_diff=0.0)])
def test_bad_arguments(arguments):
    with pytest.raises(ValueError):
        tx_netlist(**arguments)


def test_ngspice_reads_it(tmp_path):
    deck = f"""* transmitter into a matched load
{tx_netlist(BITS, t_start=T_START)}
Xtx padp padn 0 tx_prbs
Rload padp padn 100
.control
tran 1p {T_START + len(BITS) * UI:g}
let diff = v(padp) - v(padn)
meas tran rest FIND diff AT={T_START / 2:g}
meas tran high FIND diff AT={T_START + 0.5 * UI:g}
meas tran low FIND diff AT={T_START + 1.5 * UI:g}
.endc
.end
"""
    (tmp_path / "tx.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "tx.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(rest|high|low)\s+=\s+(\S+)", done.stdout, re.M))
    assert set(values) == {"rest", "high", "low"}, done.stdout
    assert float(values["rest"]) == pytest.approx(0, abs=1e-9)
    assert float(values["high"]) == pytest.approx(0.4, abs=1e-3)
    assert float(values["low"]) == pytest.approx(-0.4, abs=1e-3)
