import numpy as np
import pytest

from lucor import residual
from lucor.prbs import prbs7

UI = residual.UI


def sense_wave(bits, t_ref, amplitude, offset, points_per_ui=32):
    """Square NRZ wave of bits from t_ref, at +amplitude and -amplitude about offset."""
    t = t_ref + np.arange(len(bits) * points_per_ui) * UI / points_per_ui
    levels = np.repeat(2 * np.asarray(bits) - 1, points_per_ui)
    return t, offset + amplitude * levels


def test_midpoint_finds_a_known_offset_of_either_sign():
    bits = prbs7(300)
    for offset in (3e-3, -3e-3):
        t, v = sense_wave(bits, 1e-9, 0.3, offset)
        found = residual.eye_midpoint(t, v, 1e-9, bits, 0.5, 40, 127)
        assert found == pytest.approx(offset, abs=1e-9)


def test_midpoint_ignores_the_extra_one_of_a_prbs7_period():
    # The plain mean of a period holds 1/127 of the amplitude (2.4 mV at 0.3 V), the midpoint none.
    bits = prbs7(300)
    t, v = sense_wave(bits, 0.0, 0.3, 0.0)
    assert np.mean(2 * np.array(bits[40:167]) - 1) * 0.3 == pytest.approx(0.3 / 127)
    assert residual.eye_midpoint(t, v, 0.0, bits, 0.5, 40, 127) == pytest.approx(0.0, abs=1e-12)


def test_midpoint_reads_at_the_given_phase():
    # a ramp inside each UI makes the phase show: at 0.25 UI the ones read 0.25 and the zeros -0.75
    bits = [1, 0] * 20
    t = np.arange(len(bits) * 64) * UI / 64
    inside = (t / UI) % 1.0
    v = np.where(np.repeat(bits, 64) == 1, inside, inside - 1.0)
    assert residual.eye_midpoint(t, v, 0.0, bits, 0.25, 2, 30) == pytest.approx(-0.25, abs=1e-3)
    assert residual.eye_midpoint(t, v, 0.0, bits, 0.75, 2, 30) == pytest.approx(0.25, abs=1e-3)


def test_midpoint_rejects_bits_outside_the_record_or_of_one_value():
    bits = prbs7(200)
    t, v = sense_wave(bits, 0.0, 0.3, 0.0)
    with pytest.raises(ValueError):
        residual.eye_midpoint(t, v, 0.0, bits, 0.5, 150, 127)
    with pytest.raises(ValueError):
        residual.eye_midpoint(t, v, 0.0, [1] * 200, 0.5, 10, 127)
    with pytest.raises(ValueError):
        residual.eye_midpoint(t, v, 0.0, bits, float("nan"), 10, 127)
    v[100] = np.nan
    with pytest.raises(ValueError):
        residual.eye_midpoint(t, v, 0.0, bits, 0.5, 10, 127)


def steps(gain, high=0.02, low=-0.02):
    t = np.linspace(0, 20e-9, 2001)
    pad = np.where(t < 10e-9, high, low)
    return t, pad, 0.004 + gain * pad


def test_gain_is_the_step_ratio_and_keeps_its_sign():
    t, pad, out = steps(0.7)
    assert residual.dc_gain(t, pad, out, (7e-9, 9e-9), (17e-9, 19e-9)) == pytest.approx(0.7)
    # windows swapped give the same ratio
    assert residual.dc_gain(t, pad, out, (17e-9, 19e-9), (7e-9, 9e-9)) == pytest.approx(0.7)
    t, pad, out = steps(-0.7)
    with pytest.raises(ValueError):
        residual.dc_gain(t, pad, out, (7e-9, 9e-9), (17e-9, 19e-9))


def test_gain_needs_a_pad_step_and_windows_in_the_record():
    t, pad, out = steps(0.7, high=0.0001, low=0.0)
    with pytest.raises(ValueError):
        residual.dc_gain(t, pad, out, (7e-9, 9e-9), (17e-9, 19e-9))
    t, pad, out = steps(0.7)
    with pytest.raises(ValueError):
        residual.dc_gain(t, pad, out, (7e-9, 9e-9), (19e-9, 21e-9))


def test_referral_divides_by_the_gain():
    assert residual.referred_mv(0.0021, 0.7) == pytest.approx(3.0)
    assert residual.referred_mv(-0.0021, 0.7) == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        residual.referred_mv(0.001, 0.0)
    with pytest.raises(ValueError):
        residual.referred_mv(float("inf"), 0.7)


def test_worst_takes_the_larger_magnitude_in_either_order():
    assert residual.worst({"long": -3.1, "short": 2.0}) == ("long", 3.1)
    assert residual.worst({"short": 2.0, "long": -3.1}) == ("long", 3.1)
    assert residual.worst({"long": 1.0, "short": -2.5}) == ("short", 2.5)
    assert residual.worst({"short": -2.5, "long": 1.0}) == ("short", 2.5)
    with pytest.raises(ValueError):
        residual.worst({})


def test_transmitter_ends_on_both_gain_levels():
    deck = residual.transmitter([1, 0, 1, 1], 10e-9)
    assert ".subckt tx_residual padp padn vss" in deck
    legs = deck.split("Vn emfn")[0]
    # +40 mV at a matched load is 1.2 + 0.04 on the p leg's EMF, then 1.2 - 0.04
    assert "1.24" in legs and "1.16" in legs


def test_unknown_channel_and_missing_environment_fail(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert residual.main(["nokit"]) == 1
    assert residual.main(["long"]) == 1


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "residual_long.txt"
    record.write_text("time v(padp) v(padn)\n0 1.2 1.2\n1e-12 1.2 garbled\n")
    with pytest.raises(ValueError):
        residual.waveform.read_wrdata(record, residual.VECTORS)


def test_held_offset_is_the_output_at_zero_pad_voltage():
    t, pad, out = steps(0.7, high=0.03, low=-0.01)
    found = residual.held_offset(t, pad, out, 0.7, (7e-9, 9e-9), (17e-9, 19e-9))
    assert found == pytest.approx(0.004)
    assert residual.held_offset(t, pad, out, 0.7, (17e-9, 19e-9), (7e-9, 9e-9)) == pytest.approx(0.004)
