import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lucor import decks, spice

# Residual offset after the loop, split by device: a DC sensitivity of la_first's output to each
# device's threshold (a source in series with the gate) or resistance (a source in series with the
# resistor), times that device's sigma from the kit's mismatch model, with the loop closed and with
# the correction held. Nothing is kept between runs.

STEP = 1e-3
CELLS = ("ctle_stage", "la_first", "offset_comp")
INSTANCES = {"ctle_stage": ("xctle1", "xctle2"), "la_first": ("xla1",), "offset_comp": ("xcomp",)}
CHANNELS = ("long", "short")
MODELS = "sky130A/libs.tech/combined"

# mismatch constants of the kit: threshold sigma times the root of the area (V um) for FETs, and
# relative sigma times the root of the area (um) for the poly resistor
CONSTANTS = {
    "sky130_fd_pr__nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__res_generic_po": "sw_mm_sky130_fd_pr__res_generic_po",
}


def pelgrom(text):
    """Each model's mismatch constant, read from the kit's global parameters."""
    found = {}
    for model, name in CONSTANTS.items():
        match = re.search(rf"^\+?\s*{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise SplitError(f"the kit's global parameters lack {name}")
        found[model] = float(match[1])
    return found


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SplitError("PDK_ROOT is not set")
    return Path(root) / MODELS


SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SplitError(decks.DeckError):
    pass


# NETLIST

def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def instrument(text, cell, constants):
    """Cell text with a zero source beside every FET gate and poly resistor of its own level.

    The nested subcircuits of offset_comp (run inverter and saturation flag) switch rail to rail and
    stay out of the DC path, so they are left as they are.
    """
    lines, devices, depth = [], [], 0
    for line in text.splitlines():
        body = line.split("$", 1)[0].rstrip()
        words = body.split()
        if words and words[0].lower() == ".subckt":
            depth += 1
        elif words and words[0].lower() == ".ends":
            depth -= 1
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if depth != 1 or not words or words[0][0].upper() != "X" or model not in constants:
            lines.append(body)
            continue
        name = words[0].lower()
        values = parameters(words)
        width, length = float(values["w"]), float(values["l"])
        area = width * length * float(values.get("m", values.get("mult", 1)))
        moved = words[2]  # a FET's gate, a resistor's second terminal
        words[2] = f"{moved}__{name}"
        lines += [" ".join(words), f"vsh_{name} {moved}__{name} {moved} 0"]
        devices.append({"cell": cell, "name": name, "model": model, "width": width, "length": length,
                        "sigma": constants[model] / np.sqrt(area), "fet": "fet" in model})
    if depth:
        raise SplitError(f"{cell}: a subcircuit is not closed")
    return "\n".join(lines) + "\n", devices


def netlists():
    constants = pelgrom((kit() / "continuous" / "models_global.spice").read_text())
    cells, devices = [], []
    for cell in CELLS:
        text, found = instrument((decks.ROOT / "circuits" / f"{cell}.spice").read_text(), cell, constants)
        cells.append(text)
        devices += [dict(device, instance=instance) for instance in INSTANCES[cell] for device in found]
    return "\n".join(cells), devices


def source(device):
    return f"v.{device['instance']}.vsh_{device['name']}"


def drop(device):
    """Voltage across a resistor (its current times its resistance), zero for a FET."""
    if device["fet"]:
        return "0"
    resistor = f"@r.{device['instance']}.{device['name']}.rsky130_fd_pr__res_generic_po[resistance]"
    return f"@{source(device)}[i] * {resistor}"


def front(channel, vdd, cells):
    return f"""
.include {decks.ROOT}/circuits/rx_term.spice
.include {decks.ROOT}/circuits/la_stage.spice
.include {decks.ROOT}/circuits/bias_gen.spice
.include {decks.ROOT}/benches/channel_{channel}.spice
{cells}
Iref vdd iref 20u
Vlong long 0 {vdd if channel == "long" else 0}
Vrun run 0 {vdd}
Vcm cm 0 1.2
Vd vd 0 0
Ep emfp cm vd 0 0.5
En emfn cm vd 0 -0.5
Rp emfp txp 50
Rn emfn txn 50
Xchannel txp txn padp padn 0 channel_{channel}
Xterm padp padn vdd 0 rx_term
Xctle1 padp padn c1p c1n long ib_ctle1 vdd 0 ctle_stage
Xctle2 c1p c1n c2p c2n long ib_ctle2 vdd 0 ctle_stage
Xla1 c2p c2n l1p l1n ctlp ctln pkp pkn ib_la1 vdd 0 la_first
Xcomp pkp pkn ctlp ctln run sat ib_comp vdd 0 offset_comp
Xla2 l1p l1n l2p l2n ib_la2 vdd 0 la_stage
Xbias iref ib_ctle1 ib_ctle2 ib_la1 ib_comp ib_la2 ib_la3 ib_pid ib_pie vdd 0 bias_gen
Rpid ib_pid 0 30k
Rpie ib_pie 0 30k
Rla3 ib_la3 0 30k
Rhold ctlp hold 1e12
Vhold hold 0 0
"""


PROBES = "let sense = v(l1p) - v(l1n)\nlet peaks = v(pkp) - v(pkn)\nlet correction = v(ctlp) - v(ctln)"


def sweep(devices):
    """Each device's source at +STEP and then -STEP, one printed line for each."""
    rows = []
    for device in devices:
        name = source(device)
        for sign, step in (("up", STEP), ("down", -STEP)):
            rows += [f"alter {name} dc = {step}", "op", PROBES, f"let drop = {drop(device)}",
                     f'echo "{sign} $state {name}"', "print sense peaks correction drop"]
        rows.append(f"alter {name} dc = 0")
    return "\n".join(rows)


def deck(channel, vdd, only=()):
    cells, devices = netlists()
    devices = [device for device in devices if not only or device["instance"] in only]
    rows = sweep(devices)
    return f"""* LUCOR offset split by device, {channel} channel
.lib {kit()}/sky130.lib.spice tt
.temp 27
Vdd vdd 0 {vdd}
{front(channel, vdd, cells)}
.control
set numdgt=12
set state = closed
op
{PROBES}
echo "base closed"
print sense peaks correction
let held = v(ctlp)
set held = "$&held"
{rows}
alter vrun dc = 0
alter vhold dc = $held
alter rhold = 1e-3
set state = held
op
{PROBES}
echo "base held"
print sense peaks correction
{rows}
alter vd dc = 0.02
op
{PROBES}
let pad = v(padp) - v(padn)
echo "gain"
print sense pad
alter vd dc = -0.02
op
{PROBES}
let pad = v(padp) - v(padn)
echo "gain"
print sense pad
.endc
.end
""", devices


# RESULTS

def read(log, devices):
    """Sensitivities per volt of each series source, closed and held, and the held gain."""
    found, levels, marker, values = {}, [], None, []
    for line in log.splitlines() + ["end"]:
        words = line.split()
        printed = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if printed and marker:
            values.append(float(printed[2]))
            continue
        if marker and marker[0] == "gain":
            levels.append(values)
        elif marker and marker[0] in ("up", "down"):
            found[marker] = values
        marker, values = None, []
        if words[:1] in (["up"], ["down"]) and len(words) == 3 or words == ["gain"]:
            marker = tuple(words)
    rows = {}
    for device in devices:
        for state in ("closed", "held"):
            up, down = (found.get((sign, state, source(device))) for sign in ("up", "down"))
            if up is None or down is None or len(up) != 4 or len(down) != 4:
                raise SplitError(f"the log has no {state} rows for {source(device)}")
            rows[(state, source(device))] = {
                "sense": (up[0] - down[0]) / (2 * STEP),
                "peaks": (up[1] - down[1]) / (2 * STEP),
                "correction": (up[2] - down[2]) / (2 * STEP),
                "drop": (up[3] + down[3]) / 2,
            }
    if len(levels) != 2 or any(len(level) != 2 for level in levels):
        raise SplitError("the log lacks the two gain levels")
    (sense_high, pad_high), (sense_low, pad_low) = levels
    return rows, (sense_high - sense_low) / (pad_high - pad_low)


def shares(devices, rows):
    """One sigma of each device in mV: at la_first's output with the loop closed and held, and in ctlp-ctln."""
    table = []
    for device in devices:
        # a gate source of +v is a threshold of -v; a resistor's source of I dR is a relative change dR/R
        scale = -device["sigma"] if device["fet"] else device["sigma"] * rows[("closed", source(device))]["drop"]
        held_scale = -device["sigma"] if device["fet"] else device["sigma"] * rows[("held", source(device))]["drop"]
        table.append(dict(device,
                          closed=1e3 * scale * rows[("closed", source(device))]["sense"],
                          correction=1e3 * scale * rows[("closed", source(device))]["correction"],
                          held=1e3 * held_scale * rows[("held", source(device))]["sense"]))
    return table


def quadrature(values):
    return float(np.sqrt(np.sum(np.square(values))))


def run(text, folder, name):
    """ngspice in batch with its messages kept apart, so that no message lands inside a printed line."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as out, open(folder / f"{name}.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err)
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = spice.failures(log) + spice.failures((folder / f"{name}.err").read_text(errors="replace"))
    if done.returncode != 0 or bad:
        raise SplitError(f"ngspice failed on {name} (exit {done.returncode}): " + "; ".join(bad[:3]))
    return log


def split(channel, folder, only=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    text, devices = deck(channel, 1.8, only)
    log = run(text, folder, f"split_{channel}")
    rows, gain = read(log, devices)
    return shares(devices, rows), gain


def report(channel, table, gain):
    print(f"# {channel} channel, tt nominal, pad to la_first gain {gain:.4f} with the correction held")
    print(f"{'device':<16} {'model':<14} {'W':>6} {'L':>5} {'sigma':>8} {'closed mV':>10} {'at pad mV':>10} "
          f"{'held mV':>9} {'ctl mV':>8}")
    for row in sorted(table, key=lambda row: -abs(row["closed"])):
        unit = "mV" if row["fet"] else "%"
        sigma = 1e3 * row["sigma"] if row["fet"] else 1e2 * row["sigma"]
        print(f"{row['instance'] + '.' + row['name']:<16} {row['model'].removeprefix('sky130_fd_pr__'):<14} "
              f"{row['width']:>6g} {row['length']:>5g} {sigma:>6.2f}{unit:<2} {row['closed']:>10.3f} "
              f"{row['closed'] / gain:>10.3f} {row['held']:>9.3f} {row['correction']:>8.2f}")
    groups = {}
    for row in table:
        groups.setdefault(f"{row['instance']} {group(row)}", []).append(row)
    print(f"\n{'group':<34} {'closed mV':>10} {'at pad mV':>10} {'held mV':>9} {'ctl mV':>8}")
    for name, members in sorted(groups.items(), key=lambda item: -quadrature([r["closed"] for r in item[1]])):
        closed = quadrature([row["closed"] for row in members])
        print(f"{name:<34} {closed:>10.3f} {closed / gain:>10.3f} "
              f"{quadrature([row['held'] for row in members]):>9.3f} "
              f"{quadrature([row['correction'] for row in members]):>8.2f}")
    closed = quadrature([row["closed"] for row in table])
    print(f"{'total':<34} {closed:>10.3f} {closed / gain:>10.3f} {quadrature([row['held'] for row in table]):>9.3f} "
          f"{quadrature([row['correction'] for row in table]):>8.2f}\n")


GROUPS = {
    "la_first": {
        "input pair": ("xm1", "xm2"), "correction pair": ("xm3", "xm4"), "loads": ("xrcm", "xrlp", "xrln"),
        "tails": ("xmb", "xmtc", "xmbt", "xmtp", "xmtn"), "degeneration": ("xrs",),
        "followers": ("xmfp", "xmfn"), "copy followers": ("xmbp", "xmbn"),
        "steering pairs": ("xmsp", "xmrp", "xmsn", "xmrn"), "detector tails": ("xmtbp", "xmtbn", "xmtdp", "xmtdn"),
    },
    "offset_comp": {
        "OTA input pair": ("xmip", "xmin"), "OTA mirror": ("xmla", "xmlb"),
        "reference": ("xmrt", "xmrc", "xmrl"), "OTA tail": ("xmb", "xmt"),
    },
    "ctle_stage": {"input pair": ("xm1", "xm2"), "loads": ("xrlp", "xrln"), "tails": ("xmb", "xmta", "xmtb")},
}


def group(row):
    for name, members in GROUPS.get(row["cell"], {}).items():
        if row["name"] in members:
            return name
    return "other"


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual offset after the loop, split by device")
    parser.add_argument("channels", nargs="*", default=list(CHANNELS), help="long, short or both (default)")
    parser.add_argument("--only", nargs="*", default=[], help="instances to split, for example xla1 xcomp")
    parser.add_argument("--folder", default=str(decks.ROOT / "build" / "offset_split"))
    args = parser.parse_args(argv)
    try:
        for channel in args.channels:
            if channel not in CHANNELS:
                raise SplitError(f"channel must be among {', '.join(CHANNELS)}, not {channel}")
            table, gain = split(channel, args.folder, tuple(args.only))
            report(channel, table, gain)
    except (decks.DeckError, ValueError) as problem:
        print(f"offset split failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
