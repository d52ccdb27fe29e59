import os
from pathlib import Path

from lucor import spice, waveform

ROOT = Path(__file__).resolve().parent.parent

UI = 625e-12


class DeckError(spice.SpiceError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise DeckError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def run_ngspice(deck, folder, name):
    return spice.run(deck, folder, name, DeckError)


def simulate(env, deck, name, vectors):
    run_ngspice(deck, env["SIGNOFF_DIR"], name)
    return waveform.read_wrdata(Path(env["SIGNOFF_DIR"]) / f"{name}.txt", vectors)


def preamble(env, title):
    return f"""* {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
Vdd vdd 0 {env['SIGNOFF_VDD']}
"""


# ngspice here defaults to its older sparse solver. KLU gave the same time points
# with a tenth of the factor and solve time.
def transient(stop, out_file, vectors, max_step=10e-12):
    return spice.transient(stop, out_file, vectors, max_step=f"{max_step:.3g}", digits=4)


def static(name, level, vdd):
    return f"V{name} {name}_src 0 {level * vdd}\nR{name} {name}_src {name} 1k\n"


def echoed(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=", 1)[1])
    raise DeckError(f"no '{name}' in the log")
