import pytest

from lucor.prbs import nrz_pwl, prbs7

# a(n) = a(n-7) XOR a(n-6) with a(-7..-1) = 1, worked out by hand
FIRST_BITS = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1]


def test_first_bits():
    assert prbs7(len(FIRST_BITS)) == FIRST_BITS


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[:period] != bits[period:period + 127] for period in range(1, 127))
    assert sum(bits[:127]) == 64


def test_longest_runs():
    text = "".join(map(str, prbs7(127) * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_bad_arguments():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=0x80)
    with pytest.raises(ValueError):
        prbs7(-1)


def test_nrz_corners():
    points = nrz_pwl([1, 1, 0], ui=1.0, t_start=2.0, ramp=0.2)
    expected = [(0.0, 0.0), (2.0, 0.0), (2.1, 1.0), (3.9, 1.0), (4.1, -1.0)]
    assert [point for pair in points for point in pair] == pytest.approx([x for pair in expected for x in pair])
