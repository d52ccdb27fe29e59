def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, each the XOR of the bits sent 7 and 6 places before it.

    Bit 6 of seed is the oldest bit of the register; seed must not be zero.
    """
    if count < 0:
        raise ValueError("count must not be negative")
    if not 0 < seed < 0x80:
        raise ValueError("seed must be a non-zero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def nrz_pwl(bits, ui, t_start, ramp):
    """Corner points (time, level) of an NRZ wave at levels -1 and +1, at 0 until t_start.

    Bit k spans t_start + k*ui to t_start + (k+1)*ui, and each change is a straight ramp centred on
    the bit boundary. The first bit leaves 0 at t_start with the same slope.
    """
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if not ui > 0:
        raise ValueError("ui must be positive")
    if not 0 < ramp < ui:
        raise ValueError("the ramp must be positive and shorter than a UI")
    if t_start < 0:
        raise ValueError("t_start must not be negative")

    levels = [2 * bit - 1 for bit in bits]
    points = [(0.0, 0.0)] if t_start > 0 else []
    points += [(t_start, 0.0), (t_start + ramp / 2, float(levels[0]))]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            boundary = t_start + k * ui
            points += [(boundary - ramp / 2, float(levels[k - 1])), (boundary + ramp / 2, float(levels[k]))]
    return points
