import re

CODES = 64

CODES_LINE = re.compile(r"^codes =((?: +\S+)*)\s*$", re.M)


def gray_to_binary(gray):
    """Binary value of a 6-bit Gray code."""
    if isinstance(gray, bool) or not isinstance(gray, int) or not 0 <= gray < CODES:
        raise ValueError(f"not a 6-bit code: {gray!r}")
    binary = gray
    shift = gray >> 1
    while shift:
        binary ^= shift
        shift >>= 1
    return binary


def unwrap(codes):
    """Codes made continuous: each step is taken the short way round the circle of 64."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"not a code from 0 to 63: {code!r}")
    turned = [codes[0]]
    for previous, code in zip(codes, codes[1:]):
        step = (code - previous) % CODES
        if step == CODES // 2:
            raise ValueError(f"step from {previous} to {code} is half a turn, so its direction is unknown")
        turned.append(turned[-1] + (step if step < CODES // 2 else step - CODES))
    return turned


def circular_mean(codes):
    """Mean code on the circle: unwrapped, averaged, then reduced modulo 64."""
    turned = unwrap(codes)
    return (sum(turned) / len(turned)) % CODES


def parse_codes(text):
    """Binary codes of the one 'codes = ...' line that the logic bench prints."""
    found = CODES_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one 'codes =' line, found {len(found)}")
    tokens = found[0].split()
    if not tokens:
        raise ValueError("the codes line is empty")
    try:
        codes = [int(token) for token in tokens]
    except ValueError as problem:
        raise ValueError(f"unparsed code in {found[0].strip()!r}") from problem
    if any(not 0 <= code < CODES for code in codes):
        raise ValueError(f"code out of range in {found[0].strip()!r}")
    return codes
