import pytest

from lucor import cdr


def test_gray_decode_known_codes():
    assert [cdr.gray_to_binary(gray) for gray in (0, 1, 3, 2, 6, 7, 5, 4)] == list(range(8))
    assert cdr.gray_to_binary(0b100000) == 63
    assert cdr.gray_to_binary(0b011000) == 16
    assert sorted(cdr.gray_to_binary(code ^ (code >> 1)) for code in range(64)) == list(range(64))


def test_gray_decode_rejects_bad_codes():
    for bad in (-1, 64, 2.0, None, True):
        with pytest.raises(ValueError):
            cdr.gray_to_binary(bad)


def test_mean_of_a_dither_across_the_wrap():
    # Plain mean of these is 19.3, far from the lock code 1
    codes = [62, 63, 0, 1, 2, 3, 4] * 9 + [1]
    assert cdr.circular_mean(codes) == pytest.approx(1.0)
    assert cdr.circular_mean([63, 0]) == pytest.approx(63.5)
    assert cdr.circular_mean([0, 63]) == pytest.approx(63.5)


def test_mean_away_from_the_wrap_is_the_plain_mean():
    assert cdr.circular_mean([20, 21, 22, 23]) == pytest.approx(21.5)
    assert cdr.circular_mean([40]) == pytest.approx(40.0)


def test_unwrap_follows_the_turn_in_both_directions():
    assert cdr.unwrap([62, 63, 0, 1]) == [62, 63, 64, 65]
    assert cdr.unwrap([1, 0, 63, 62]) == [1, 0, -1, -2]
    assert cdr.circular_mean([1, 0, 63, 62]) == pytest.approx(63.5)


def test_unwrap_rejects_bad_input():
    with pytest.raises(ValueError):
        cdr.unwrap([])
    with pytest.raises(ValueError):
        cdr.unwrap([0, 32])
    with pytest.raises(ValueError):
        cdr.unwrap([5, 64])
    with pytest.raises(ValueError):
        cdr.circular_mean([3, -1])


def test_parse_codes_line():
    assert cdr.parse_codes("case lane_code_short: pass\ncodes = 5 6 7\n") == [5, 6, 7]


@pytest.mark.parametrize("text", [
    "case x: pass\n",
    "codes =\n",
    "codes = 5 six 7\n",
    "codes = 5 64\n",
    "codes = 1 2\ncodes = 3 4\n",
])
def test_parse_codes_rejects_garbled_lines(text):
    with pytest.raises(ValueError):
        cdr.parse_codes(text)
