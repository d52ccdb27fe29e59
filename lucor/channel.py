import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lucor import spice

ROOT = Path(__file__).resolve().parent.parent

DB = 20 / np.log(10)  # dB per neper
Z0 = 50.0
UI = 625e-12
F_LOSS = 800e6
LOSS_TOLERANCE_DB = 0.3
RAMP = 50e-12  # 0-100 % time of the transmitter's 30 ps 20-80 % edge
F_GIVEN = 1e9  # frequency at which r_skin, c and tan_d are stated
DIELECTRIC_BAND = (1e6, 100e9)  # Hz, relaxation band of the wideband Debye dielectric


class ChannelError(spice.SpiceError):
    pass


# LINES

@dataclass(frozen=True)
class Line:
    name: str
    r_dc: float  # ohm/m
    r_skin: float  # ohm/m at F_GIVEN
    l: float  # H/m, external
    c: float  # F/m at F_GIVEN
    tan_d: float  # at F_GIVEN
    length: float  # m
    loss_db: float  # target at F_LOSS
    sections: int


LINES = {
    # package substrate and line-card trace as one 75 um microstrip, 18 um copper, effective er 3.3
    "short": Line("short", r_dc=13.1, r_skin=132.0, l=303e-9, c=121e-12, tan_d=0.018,
                  length=0.3235, loss_db=4.0, sections=4),
    # line cards, connectors and backplane as one 100 um stripline, 18 um copper, FR-4 at er 4.2
    "long": Line("long", r_dc=9.8, r_skin=66.0, l=342e-9, c=136.7e-12, tan_d=0.020,
                 length=1.978, loss_db=16.0, sections=4),
    # DFE mode's line: the long line's stripline lengthened to 26 dB, where the CTLE alone gives out.
    # Seven sections, none longer than the long line's (0.46 m each): with the long line's four (0.80 m)
    # the ladder's phase strays 5.8 degrees from the line's at 2 GHz, 2 allowed, where the line is 50 dB
    # down and the fit, which weights phase by the magnitude of S21, hardly sees it.
    "dfe": Line("dfe", r_dc=9.8, r_skin=66.0, l=342e-9, c=136.7e-12, tan_d=0.020,
                length=3.214, loss_db=26.0, sections=7),
}


# TELEGRAPHER REFERENCE

def skin_corner(line):
    """Angular frequency w_s at which R_dc * Re sqrt(1 + j w/w_s) reaches r_skin at F_GIVEN."""
    ratio = line.r_skin / line.r_dc
    if ratio <= 1:
        raise ValueError(f"{line.name}: r_skin must exceed r_dc")
    x = np.sqrt((2 * ratio ** 2 - 1) ** 2 - 1)
    return 2 * np.pi * F_GIVEN / x


def series_impedance(line, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * w * line.l + line.r_dc * np.sqrt(1 + 1j * w / skin_corner(line))


def dielectric_spread(line):
    """C at infinite frequency and the spread of C over the dielectric band (wideband Debye)."""
    f1, f2 = DIELECTRIC_BAND
    span = np.log(f2 / f1)
    spread = line.tan_d * line.c * span / (np.arctan(F_GIVEN / f1) - np.arctan(F_GIVEN / f2))
    c_high = line.c - spread * np.log(abs((f2 + 1j * F_GIVEN) / (f1 + 1j * F_GIVEN))) / span
    return c_high, spread


def dielectric_capacitance(line, f):
    # The loss tangent is made causal (constant between the band edges, with the matching fall of C),
    # because a constant C with G = w C tan_d gives a pulse response that starts before the delay.
    f1, f2 = DIELECTRIC_BAND
    c_high, spread = dielectric_spread(line)
    f = np.asarray(f, dtype=float)
    return c_high + spread * np.log((f2 + 1j * f) / (f1 + 1j * f)) / np.log(f2 / f1)


def shunt_admittance(line, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * w * dielectric_capacitance(line, f)


def telegrapher_s21(line, f):
    """S21 of the distributed line between matched Z0 terminations; f may include 0."""
    z = series_impedance(line, f) * line.length
    y = shunt_admittance(line, f) * line.length
    g = np.sqrt(z * y)
    shape = np.ones_like(g)
    nonzero = g != 0
    shape[nonzero] = np.sinh(g[nonzero]) / g[nonzero]
    a = np.cosh(g)
    b = z * shape
    c = y * shape
    return 2 / (2 * a + b / Z0 + c * Z0)


def telegrapher_log_s21(line, f):
    """log S21 with its phase unwrapped, for f > 0."""
    z = series_impedance(line, f)
    y = shunt_admittance(line, f)
    g = np.sqrt(z * y) * line.length
    zc = np.sqrt(z / y)
    return matched_log_s21(g, zc)


def telegrapher_zin(line, f):
    z = series_impedance(line, f)
    y = shunt_admittance(line, f)
    g = np.sqrt(z * y) * line.length
    zc = np.sqrt(z / y)
    t = np.tanh(g)
    return zc * (Z0 + zc * t) / (zc + Z0 * t)


def matched_log_s21(g, zc):
    reflected = np.exp(-2 * g)
    mismatch = zc / Z0 + Z0 / zc
    return -g + np.log(2 / ((1 + reflected) + mismatch * (1 - reflected) / 2))


# LADDER

@dataclass(frozen=True)
class Ladder:
    sections: int
    r: float  # per section
    l: float
    c: float
    skin: tuple  # (R, L) pairs in parallel, each pair in series with r
    dielectric: tuple  # (R, C) pairs in series, each pair from the node to vss
    delay: float  # lossless line behind the ladder

    def series(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z = self.r + s * self.l
        for r, l in self.skin:
            z = z + r * s * l / (r + s * l)
        return z

    def shunt(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y = s * self.c
        for r, c in self.dielectric:
            y = y + s * c / (1 + s * r * c)
        return y

    def bloch(self, f):
        # symmetric T section: half series, shunt, half series
        z, y = self.series(f), self.shunt(f)
        theta = np.arccosh(1 + z * y / 2)
        theta = np.where(theta.real < 0, -theta, theta)
        return theta, np.sqrt(z * (1 + z * y / 4) / y)

    def log_s21(self, f):
        theta, zb = self.bloch(f)
        return matched_log_s21(self.sections * theta, zb) - 2j * np.pi * np.asarray(f) * self.delay

    def zin(self, f):
        theta, zb = self.bloch(f)
        t = np.tanh(self.sections * theta)
        return zb * (Z0 + zb * t) / (zb + Z0 * t)


def log_poles(f_low, f_high, count):
    edges = np.geomspace(f_low, f_high, count + 1)
    return 2 * np.pi * np.sqrt(edges[:-1] * edges[1:]), np.log(edges[1:] / edges[:-1])


SKIN_POLES = (3e6, 30e9, 7)  # Hz, Hz, count
DIELECTRIC_POLES = (3e6, 30e9, 7)
FIT_BAND = (10e6, 6e9)


def initial_values(line):
    """Element values of one section from the line's own equations, before the fit."""
    d = line.length / line.sections
    poles, steps = log_poles(*SKIN_POLES)
    w_s = skin_corner(line)
    # Stieltjes form: sqrt(1 + s/w_s) = 1 + s/(pi sqrt(w_s)) * integral of sqrt(p - w_s)/(p (s + p)) dp over p > w_s
    weights = np.sqrt(np.maximum(poles - w_s, 0.1 * w_s)) / (np.pi * np.sqrt(w_s)) * steps
    skin_r = np.maximum(line.r_dc * d * weights, 1e-3)
    f1, f2 = DIELECTRIC_BAND
    _, spread = dielectric_spread(line)
    poles_g, steps_g = log_poles(*DIELECTRIC_POLES)
    dielectric_c = spread * steps_g / np.log(f2 / f1) * d
    ladder_delay = 0.3e-9
    return np.log(np.concatenate(([ladder_delay / line.sections * Z0, ladder_delay / line.sections / Z0],
                                  skin_r, dielectric_c)))


def build_ladder(line, x, delay=0.0, keep_skin=None, keep_dielectric=None):
    values = np.exp(x)
    skin_poles, _ = log_poles(*SKIN_POLES)
    dielectric_poles, _ = log_poles(*DIELECTRIC_POLES)
    count = SKIN_POLES[2]
    skin_r = values[2:2 + count]
    dielectric_c = values[2 + count:]
    keep_skin = np.ones(count, bool) if keep_skin is None else keep_skin
    keep_dielectric = np.ones(dielectric_c.size, bool) if keep_dielectric is None else keep_dielectric
    skin = tuple((float(r), float(r / p)) for r, p, k in zip(skin_r, skin_poles, keep_skin) if k)
    dielectric = tuple((float(1 / (p * c)), float(c)) for c, p, k in zip(dielectric_c, dielectric_poles,
                                                                          keep_dielectric) if k)
    l = float(values[0]) if values[0] > 1e-15 else 0.0
    return Ladder(line.sections, line.r_dc * line.length / line.sections, l, float(values[1]),
                  skin, dielectric, delay)


def fit_ladder(line, iterations=200):
    """Fit the ladder's free elements to the telegrapher line: S21 magnitude and phase, and input impedance.

    The DC resistance is kept exact. Skin and dielectric poles stay on fixed log-spaced frequencies,
    and only their weights, the plain L and C and the delay of the lossless line are fitted.
    Elements taken straight from the line, with L and C scaled down to take the delay out, miss by
    more than 1 dB at 2 GHz even with 24 sections, because the skin branches' inductance and the
    dielectric branches' capacitance are then large against the ladder's own L and C.
    """
    f = np.concatenate((np.geomspace(*FIT_BAND, 90), [F_LOSS]))
    w = 2 * np.pi * f
    target = telegrapher_log_s21(line, f)
    target_zin = telegrapher_zin(line, f)
    level_db = DB * target.real
    weight_db = np.minimum(1, 10 ** ((level_db + 40) / 20)) / 0.02  # below -40 dB the shape hardly matters
    weight_db[-1] = 1 / 0.005  # the loss check point
    weight_phase = np.exp(target.real) / 0.01
    weight_zin = 0.5 / (0.02 * Z0)

    def residual(x, keep):
        ladder = build_ladder(line, x, 0.0, *keep)
        error = ladder.log_s21(f) - target
        delay = np.sum((weight_phase * w) * (weight_phase * error.imag)) / np.sum((weight_phase * w) ** 2)
        phase = error.imag - w * delay
        return np.concatenate((DB * error.real * weight_db, phase * weight_phase,
                               np.abs(ladder.zin(f) - target_zin) * weight_zin)), delay

    count = SKIN_POLES[2]
    keep = (np.ones(count, bool), np.ones(DIELECTRIC_POLES[2], bool))
    x = initial_values(line)
    for _ in range(3):
        x = levenberg_marquardt(lambda value: residual(value, keep)[0], x, iterations)
        # drop the branches that the fit has switched off, then settle the rest again
        skin_r = np.where(keep[0], np.exp(x[2:2 + count]), 0)
        dielectric_c = np.where(keep[1], np.exp(x[2 + count:]), 0)
        pruned = (skin_r > 1e-3 * skin_r.sum(), dielectric_c > 1e-3 * dielectric_c.sum())
        if all(np.array_equal(a, b) for a, b in zip(pruned, keep)):
            break
        keep = pruned
    _, delay = residual(x, keep)
    return build_ladder(line, x, delay, *keep)


def levenberg_marquardt(residual, x, iterations):
    damping = 1e-2
    r = residual(x)
    cost = r @ r
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for i in range(x.size):
            step = np.zeros_like(x)
            step[i] = 1e-6
            jacobian[:, i] = (residual(x + step) - r) / 1e-6
        gradient = jacobian.T @ r
        normal = jacobian.T @ jacobian
        while damping < 1e8:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + np.clip(step, -1, 1)
            r_trial = residual(trial)
            cost_trial = r_trial @ r_trial
            if cost_trial < cost:
                improvement = (cost - cost_trial) / cost
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-7)
                break
            damping *= 4
        else:
            break
        if improvement < 1e-9:
            break
    return x


# DECKS

def spice_value(value):
    return f"{value:.6g}"


def describe(line):
    return (f"* Line: {line.length:g} m, r_dc {line.r_dc:g} ohm/m, l {line.l * 1e9:g} nH/m, "
            f"and at {F_GIVEN / 1e9:g} GHz r_skin {line.r_skin:g} ohm/m, c {line.c * 1e12:g} pF/m, "
            f"tan_d {line.tan_d:g}.")


def deck_text(line, ladder):
    name = f"channel_{line.name}"
    lossy = f"{name}_lossy"
    lines = [
        "* Generated by lucor/channel.py (python3 -m lucor.channel). Change the line there and regenerate.",
        describe(line),
        f"* Ladder of {ladder.sections} sections fitted to the telegrapher S21, "
        f"then {ladder.delay * 1e9:.3f} ns of lossless line.",
        f".subckt {name} inp inn outp outn vss",
        f"Xp inp midp vss {lossy}",
        f"Xn inn midn vss {lossy}",
        f"Tp midp vss outp vss Z0={Z0:g} TD={spice_value(ladder.delay)} rel=10",
        f"Tn midn vss outn vss Z0={Z0:g} TD={spice_value(ladder.delay)} rel=10",
        "",
        f".subckt {lossy} in out vss",
    ]
    nodes = ["in"] + [f"n{k}" for k in range(1, ladder.sections + 1)] + ["out"]
    for k in range(ladder.sections + 1):
        half = k in (0, ladder.sections)
        lines.append(f"Xs{k} {nodes[k]} {nodes[k + 1]} {name}_{'half' if half else 'series'}")
        if k < ladder.sections:
            lines.append(f"Xg{k + 1} {nodes[k + 1]} vss {name}_shunt")
    lines.append(f".ends {lossy}")

    for kind, scale in (("series", 1.0), ("half", 0.5)):
        lines += ["", f".subckt {name}_{kind} a b"]
        stages = [("R0", ladder.r)] + ([("L0", ladder.l)] if ladder.l > 0 else [])
        stages += [(f"{k}", branch) for k, branch in enumerate(ladder.skin, 1)]
        chain = ["a"] + [f"x{k}" for k in range(1, len(stages))] + ["b"]
        for (label, value), start, end in zip(stages, chain[:-1], chain[1:]):
            if isinstance(value, tuple):
                lines.append(f"R{label} {start} {end} {spice_value(value[0] * scale)}")
                lines.append(f"L{label} {start} {end} {spice_value(value[1] * scale)}")
            else:
                lines.append(f"{label} {start} {end} {spice_value(value * scale)}")
        lines.append(f".ends {name}_{kind}")

    lines += ["", f".subckt {name}_shunt a vss", f"C0 a vss {spice_value(ladder.c)}"]
    for k, (r, c) in enumerate(ladder.dielectric, 1):
        lines.append(f"R{k} a y{k} {spice_value(r)}")
        lines.append(f"C{k} y{k} vss {spice_value(c)}")
    lines += [f".ends {name}_shunt", f".ends {name}", ""]
    return "\n".join(lines)


# NGSPICE RUNS

def run_ngspice(deck, folder, name):
    return spice.run(deck, folder, name, ChannelError)


def read_columns(path, count):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames, each of exactly count numbers."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no such file")
    rows = [text.split() for text in path.read_text(errors="replace").splitlines() if text.strip()]
    if len(rows) < 3:
        raise ChannelError(f"{path}: {max(len(rows) - 1, 0)} data rows, at least 2 needed")
    if len(rows[0]) != count:
        raise ChannelError(f"{path}: header has {len(rows[0])} columns, {count} expected")
    table = []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != count:
            raise ChannelError(f"{path}:{number}: {len(fields)} fields, {count} expected")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise ChannelError(f"{path}:{number}: unparsable number") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise ChannelError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ChannelError(f"{path}: the scale does not increase")
    return table


def clear(folder, *names):
    for name in names:
        (Path(folder) / name).unlink(missing_ok=True)


def deck_path(line):
    return ROOT / "benches" / f"channel_{line.name}.spice"


def termination_bench(line, deck, stimulus, analysis):
    return f"""* channel_{line.name} between {Z0:g} ohm terminations
.include {deck}
{stimulus}
Rsp sp inp {Z0:g}
Rsn sn inn {Z0:g}
Xchannel inp inn outp outn 0 channel_{line.name}
Rlp outp 0 {Z0:g}
Rln outn 0 {Z0:g}
.control
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def ladder_ac(line, folder, deck=None, f_start=10e6, f_stop=3e9, per_decade=40):
    """S21 of each side of the ladder deck from an ngspice AC run: f, S21 p, S21 n, and both at F_LOSS."""
    stimulus = "Vp sp 0 dc 0 ac 2\nVn sn 0 dc 0 ac -2"
    analysis = (f"ac dec {per_decade} {f_start:g} {f_stop:g}\nwrdata sweep.txt v(outp) v(outn)\n"
                f"ac lin 3 {F_LOSS - 10e6:g} {F_LOSS + 10e6:g}\nwrdata point.txt v(outp) v(outn)")
    folder = Path(folder)
    clear(folder, "sweep.txt", "point.txt")
    run_ngspice(termination_bench(line, deck or deck_path(line), stimulus, analysis), folder, f"{line.name}_ac")
    sweep = read_columns(folder / "sweep.txt", 5)
    point = read_columns(folder / "point.txt", 5)
    middle = np.flatnonzero(np.isclose(point[:, 0], F_LOSS, rtol=1e-6))
    if middle.size != 1:
        raise ChannelError(f"no AC point at {F_LOSS:g} Hz")
    row = point[middle[0]]
    return (sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2], -(sweep[:, 3] + 1j * sweep[:, 4]),
            complex(row[1], row[2]), -complex(row[3], row[4]))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def check_loss(line, loss, target=None):
    target = line.loss_db if target is None else target
    if not abs(loss - target) <= LOSS_TOLERANCE_DB:
        raise ChannelError(f"channel_{line.name}: {loss:.3f} dB at {F_LOSS:g} Hz, "
                           f"{target:g} +/- {LOSS_TOLERANCE_DB:g} dB required")
    return loss


# PULSE RESPONSES

PULSE_START = 100e-12
PULSE_STEP = 2.5e-12
PULSE_TAIL = 12e-9  # after the line's delay


def pulse_stop(line):
    return PULSE_START + line.length * np.sqrt(line.l * line.c) + PULSE_TAIL


def ladder_pulse(line, folder, deck=None):
    """Far-end voltage of the ladder deck for a one-UI pulse of 1 V into the matched load (2 V EMF)."""
    corners = [(0, 0), (PULSE_START, 0), (PULSE_START + RAMP, 2), (PULSE_START + UI, 2),
               (PULSE_START + UI + RAMP, 0)]
    points = " ".join(f"{spice_value(t)} {v:g}" for t, v in corners)
    stimulus = f"Vp sp 0 PWL({points})\nVn sn 0 0"
    analysis = f"tran {PULSE_STEP:g} {pulse_stop(line):g} 0 {PULSE_STEP:g}\nwrdata pulse.txt v(outp)"
    folder = Path(folder)
    clear(folder, "pulse.txt")
    run_ngspice(termination_bench(line, deck or deck_path(line), stimulus, analysis), folder,
                f"{line.name}_pulse")
    table = read_columns(folder / "pulse.txt", 2)
    t = np.arange(0, pulse_stop(line), PULSE_STEP)
    return t, np.interp(t, table[:, 0], table[:, 1])


def pulse_spectrum(f):
    """Spectrum of the 1 V trapezoid pulse (one UI between half-amplitude points) as driven by ladder_pulse."""
    centre = PULSE_START + (UI + RAMP) / 2
    return UI * np.sinc(f * UI) * np.sinc(f * RAMP) * np.exp(-2j * np.pi * f * centre)


def reference_pulse(line, t):
    """Inverse FFT of the telegrapher S21 times the pulse spectrum, sampled on the uniform grid t from 0."""
    step = t[1] - t[0]
    size = 1 << int(np.ceil(np.log2(4 * t.size)))
    f = np.fft.rfftfreq(size, step)
    v = np.fft.irfft(telegrapher_s21(line, f) * pulse_spectrum(f), size) / step
    return v[:t.size]


def peak(t, v):
    k = int(np.argmax(v))
    if not 0 < k < v.size - 1:
        raise ChannelError("pulse peak at the edge of the record")
    a, b, c = v[k - 1:k + 2]
    shift = 0.5 * (a - c) / (a - 2 * b + c)
    return t[k] + shift * (t[1] - t[0]), b - 0.25 * (a - c) * shift


def pulse_agreement(t, ladder, reference):
    t_ladder, v_ladder = peak(t, ladder)
    t_reference, v_reference = peak(t, reference)
    return {
        "peak_error": v_ladder / v_reference - 1,
        "time_error": t_ladder - t_reference,
        "residual": float(np.sum((ladder - reference) ** 2) / np.sum(reference ** 2)),
        "peak": v_reference,
        "peak_time": t_reference,
    }


def write_decks(folder=ROOT / "benches"):
    paths = []
    for line in LINES.values():
        path = Path(folder) / f"channel_{line.name}.spice"
        path.write_text(deck_text(line, fit_ladder(line)))
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the channel ladders from the line parameters")
    parser.add_argument("--folder", default=str(ROOT / "benches"))
    args = parser.parse_args(argv)
    for path in write_decks(args.folder):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
