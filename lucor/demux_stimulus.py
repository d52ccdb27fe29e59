import argparse
import re
import sys
from pathlib import Path

import numpy as np

from lucor.prbs import prbs7

TCK = 1.25e-9  # slicer clock period
T0 = 1.25e-9  # first rising edge of ckd
CYCLES = 44  # slicer clock cycles written, past the 55 ns record
SEED = 1  # draws of the late or early launch, the edge skew and the undecided edge bits
LAUNCH = (0.2e-9, 0.6e-9)  # slicer clock-to-Q, fastest and slowest
EDGE_SKEW = 104e-12
WORDS = 8
FIRST_WORD_BIT = 14  # stream bit that the word check finds in data0 of its first word

# clock phase of each stand-in slicer after ckd rises
PHASES = {"d0": 0.0, "d1": TCK / 2, "e0": TCK / 4, "e1": 3 * TCK / 4}


def stream(count):
    """Serial bits, the seed 1111111 of the PRBS7 register followed by what it shifts out."""
    return np.array([1] * 7 + prbs7(count - 7))


def slicer_bits(seed=SEED):
    """Bits and launch delays, one row per cycle, for the data and edge slicers.

    d0 carries stream bits 2m and d1 bits 2m+1. e0 sits between 2m and 2m+1, e1 between 2m+1 and 2m+2.
    An edge bit equals its neighbours where they agree, and is drawn where they differ.
    """
    generator = np.random.default_rng(seed)
    serial = stream(2 * CYCLES + 1)
    bits = {"d0": serial[0:2 * CYCLES:2], "d1": serial[1:2 * CYCLES:2]}
    between = np.where(serial[:-1] == serial[1:], serial[:-1], generator.integers(0, 2, serial.size - 1))
    bits["e0"], bits["e1"] = between[0::2][:CYCLES], between[1::2][:CYCLES]

    delays = {name: generator.choice(LAUNCH, CYCLES) for name in PHASES}
    for name in ("e0", "e1"):
        delays[name] = delays[name] + generator.choice((-EDGE_SKEW, EDGE_SKEW), CYCLES)
    return serial, between, bits, delays


def expected_words(serial, between):
    data = serial[FIRST_WORD_BIT:FIRST_WORD_BIT + 8 * WORDS]
    edge = between[FIRST_WORD_BIT:FIRST_WORD_BIT + 8 * WORDS]
    return data, edge


def nanoseconds(t):
    return f"{t * 1e9:.4f}n"


def source(name, bits, delays, slew=40e-12, per_line=4):
    """PWL card of one stand-in slicer output before the ramp source, changing only where its bit does."""
    high = "{vdd*fon}"
    level = [high if bit else "0" for bit in bits]
    points = [f"0 {level[0]}"]
    for cycle in range(1, len(bits)):
        if bits[cycle] != bits[cycle - 1]:
            t = T0 + cycle * TCK + PHASES[name] + delays[cycle]
            points.append(f"{nanoseconds(t - slew / 2)} {level[cycle - 1]} {nanoseconds(t + slew / 2)} {level[cycle]}")
    rows = [" ".join(points[k:k + per_line]) for k in range(0, len(points), per_line)]
    return f"V{name}w {name}_w 0 PWL(\n+ " + "\n+ ".join(rows) + ")"


def written(deck_text, seed=SEED):
    """The deck with its stand-in slicer sources and expected words replaced by freshly written ones."""
    serial, between, bits, delays = slicer_bits(seed)
    data, edge = expected_words(serial, between)
    sources = "\n".join(source(name, bits[name], delays[name]) for name in PHASES)
    text, found = re.subn(r"^Vd0w .*?^Ve1w .*?\)\n", lambda _: sources + "\n", deck_text, flags=re.S | re.M)
    if found != 1:
        raise ValueError("the deck holds no block of stand-in slicer sources from Vd0w to Ve1w")
    for name, values in (("expd", data), ("expe", edge)):
        line = f"compose {name} values " + " ".join(map(str, values))
        text, found = re.subn(rf"^compose {name} values .*$", line, text, flags=re.M)
        if found != 1:
            raise ValueError(f"the deck holds no line 'compose {name} values'")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="stand-in slicer stimulus of the demux_timing deck")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--check", action="store_true", help="fail unless the deck already holds this stimulus")
    args = parser.parse_args(argv)
    try:
        text = args.deck.read_text()
        fresh = written(text)
    except (OSError, ValueError) as problem:
        print(f"demux stimulus: {problem}", file=sys.stderr)
        return 1
    if args.check:
        if fresh != text:
            print(f"demux stimulus: {args.deck} differs from what the generator writes", file=sys.stderr)
            return 1
        return 0
    args.deck.write_text(fresh)
    return 0


if __name__ == "__main__":
    sys.exit(main())
