import re
from pathlib import Path

import numpy as np

from lucor import measure, spice, waveform, wake
from lucor.channel import LINES
from lucor.prbs import nrz_pwl, prbs7
from lucor.tx import PAD_FARADS, RAMP_PER_20_80, SOURCE_OHMS, pwl

ROOT = Path(__file__).resolve().parent.parent

UI = 625e-12
STEP = UI / 32  # model step
PERIOD = 2 * UI  # bench clocks
CODES = 64
COMMON_MODE = 1.2  # line, set by the transmitter
TX_EDGE = 30e-12  # 20-80 %

PULSE_START = 1e-9
# The record doubles until the response has stayed under the floor for a round trip at its end. The
# project's short line settles in the first record and its long line in the third. The dfe line's flight
# time (21.9 ns) is longer than the first record, which is skipped, and at tt it settles in the fourth. At
# ss_hot and ff_cold its echo off the transmitter is over the floor, and the taps run past PULSE_TAPS.
PULSE_RECORD = 21e-9
PULSE_DOUBLINGS = 3  # to 168 ns
PULSE_FLOOR = 2e-3  # of the peak; the skin-effect tail below it is cut
PULSE_TAPS = 2048  # the model's limit

BLOCK_SWING = 0.6  # V ppd into the ctle_stage ahead of la_first, about 400 mV at la_first
BLOCK_EDGE = 60e-12  # 20-80 %
BLOCK_START = 2e-9
BLOCK_BITS = 340
RUN_FALL = 1e-9  # loop held from here until the reset wait after the first bit
DETECTOR_TAUS = np.geomspace(0.2e-9, 20e-9, 41)

# Coarse pass: every eighth code, codes between interpolated. After a jump of eight codes the output
# edge settles over about four periods, so each code is held five and its last edge is read. The
# first code's dwell also covers the interpolators' 5 ns start-up.
PI_CODES = list(range(0, 64, 8))
PI_DWELL = 5 * PERIOD + PERIOD / 64
PI_START = 5e-9


class CharacteriseError(spice.SpiceError):
    pass


class TailError(CharacteriseError):
    pass


def run(env, deck, name):
    return spice.run(deck, env["SIGNOFF_DIR"], name, CharacteriseError)


def preamble(env, title):
    return (f"* {title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f"Vdd vdd 0 {env['SIGNOFF_VDD']}\n")


def printed(log, names):
    """Figures printed by ngspice as 'name = value'; a missing one raises."""
    found = {}
    for name in names:
        match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise CharacteriseError(f"ngspice printed no {name}")
        value = float(match[-1])
        if not np.isfinite(value):
            raise CharacteriseError(f"{name} is not finite")
        found[name] = value
    return found


def wrdata(stop, name, vectors, step="5p"):
    return spice.transient(stop, f"{name}.txt", vectors, print_step=step, max_step=step, klu=False)

def simulate(env, deck, name, vectors):
    run(env, deck, name)
    return waveform.read_wrdata(Path(env["SIGNOFF_DIR"]) / f"{name}.txt", vectors)


# CHANNEL WITH RX_TERM

def pulse_deck(env, channel, record):
    ramp = TX_EDGE * RAMP_PER_20_80
    level = [(0.0, 0.0), (PULSE_START - ramp / 2, 0.0), (PULSE_START + ramp / 2, 1.0),
             (PULSE_START + UI - ramp / 2, 1.0), (PULSE_START + UI + ramp / 2, 0.0)]
    legs = {sign: [(t, COMMON_MODE + sign * 0.4 * value) for t, value in level] for sign in (1, -1)}
    long = env["SIGNOFF_VDD"] if channel in ("long", "dfe") else "0"  # DFE mode runs the long setting
    return preamble(env, f"LUCOR pulse response, transmitter to pads, {channel} channel") + f"""
.include {ROOT}/benches/channel_{channel}.spice
Vp emfp 0 {pwl(legs[1])}
Vn emfn 0 {pwl(legs[-1])}
Rp emfp txp {SOURCE_OHMS:g}
Rn emfn txn {SOURCE_OHMS:g}
Cp txp 0 {PAD_FARADS * 1e15:g}f
Cn txn 0 {PAD_FARADS * 1e15:g}f
Xchannel txp txn padp padn 0 channel_{channel}
Xterm padp padn vdd 0 rx_term
Vlong long 0 {long}
Ib vdd ib 20u
Xctle padp padn c1p c1n long ib vdd 0 ctle_stage
Cw_c1p c1p 0 10f
Cw_c1n c1n 0 10f
""" + wrdata(PULSE_START + record, f"pulse_{channel}", ["v(padp)", "v(padn)"])


def pulse_taps(t, response):
    """Pulse response at the model step from the bit's leading boundary: (start, taps)."""
    t, response = waveform.as_series(t, response)
    peak = np.max(response)
    if peak <= 0:
        raise CharacteriseError("the pulse response has no positive peak")
    grid = np.arange(0.0, t[-1] - PULSE_START, STEP)
    sampled = np.interp(PULSE_START + grid, t, response)
    above = np.flatnonzero(np.abs(sampled) > PULSE_FLOOR * peak)
    first = max(above[0] - 2, 0)
    last = above[-1] + 2
    if last >= grid.size - 1:
        raise TailError("the pulse response is still above the floor at the end of the record")
    if last - first + 1 > PULSE_TAPS:
        raise CharacteriseError(f"the pulse response needs {last - first + 1} taps, over {PULSE_TAPS}")
    return float(grid[first]), sampled[first:last + 1]


def require_round_trip(start, taps, end):
    """Refuse taps that end less than a round trip before the end of their record (from the bit, s)."""
    # An echo off the transmitter returns a round trip after the part of the response that made it,
    # so the response must stay under the floor for a round trip before the record ends. Twice the
    # time from the bit to the peak stands for the round trip, a little long because it counts the
    # rise. An echo over the floor then lies inside the record and the taps run to its end.
    round_trip = 2 * (start + STEP * int(np.argmax(taps)))
    if start + STEP * (len(taps) - 1) + round_trip >= end:
        raise TailError(f"the pulse response is above the floor within a round trip ({1e9 * round_trip:.3g} ns) "
                        "of the end of the record")


def sized_pulse(run, arrival=0.0):
    """Start and taps from the first record of the doubling series that holds the response and its echo.

    run(record) simulates record seconds after PULSE_START and returns the time and the response. Records
    that end before arrival (s after the bit, the line's flight time) cannot hold the response and are
    not run.
    """
    record = PULSE_RECORD
    for doubling in range(PULSE_DOUBLINGS + 1):
        if record <= arrival and doubling < PULSE_DOUBLINGS:
            record *= 2
            continue
        try:
            t, response = run(record)
            start, taps = pulse_taps(t, response)
            require_round_trip(start, taps, float(np.max(t)) - PULSE_START)
            return start, taps
        except TailError:
            if doubling == PULSE_DOUBLINGS:
                raise
        record *= 2


def pulse_peak(values, name):
    """Time from the bit's leading boundary to the peak of the channel's pulse response at the pads."""
    try:
        start = float(values[f"channel_{name}_start"][0])
        step = float(values[f"channel_{name}_step"][0])
        taps = np.asarray(values[f"channel_{name}_pulse"], dtype=float)
    except (KeyError, IndexError, TypeError, ValueError):
        raise CharacteriseError(f"no usable pulse response of the {name} channel") from None
    if taps.size == 0 or not (np.all(np.isfinite(taps)) and np.isfinite(start) and step > 0):
        raise CharacteriseError(f"the pulse response of the {name} channel is empty or not finite")
    return start + step * int(np.argmax(taps))


def channel(env, name):
    def run(record):
        t, v = simulate(env, pulse_deck(env, name, record), f"pulse_{name}", ["v(padp)", "v(padn)"])
        return t, v["v(padp)"] - v["v(padn)"]

    line = LINES[name]
    start, taps = sized_pulse(run, line.length * np.sqrt(line.l * line.c))
    return {f"channel_{name}_step": [STEP], f"channel_{name}_start": [start],
            f"channel_{name}_taps": [taps.size], f"channel_{name}_pulse": list(taps)}


# CTLE

def ctle_deck(env):
    return preamble(env, "LUCOR CTLE AC response, both settings, loaded by la_first") + f"""
Vlong long 0 {env['SIGNOFF_VDD']}
Ib1 vdd ib1 20u
Ib2 vdd ib2 20u
Ib3 vdd ib3 20u
Vctl ctl 0 {float(env['SIGNOFF_VDD']) / 2}
Vcm cm 0 {COMMON_MODE}
Vtp tp cm dc 0 ac 0.5
Vtn tn cm dc 0 ac 0.5 180
Rtp tp padp {SOURCE_OHMS:g}
Rtn tn padn {SOURCE_OHMS:g}
Xterm padp padn vdd 0 rx_term
Xc1 padp padn c1p c1n long ib1 vdd 0 ctle_stage
Xc2 c1p c1n c2p c2n long ib2 vdd 0 ctle_stage
Xla c2p c2n lap lan ctl ctl pkp pkn ib3 vdd 0 la_first
Cw_c1p c1p 0 10f
Cw_c1n c1n 0 10f
Cw_c2p c2p 0 10f
Cw_c2n c2n 0 10f
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 10 1meg 10g
let gain = mag((v(c2p) - v(c2n)) / (v(padp) - v(padn)))
wrdata ctle_long.txt gain
alter vlong dc=0
ac dec 10 1meg 10g
let gain = mag((v(c2p) - v(c2n)) / (v(padp) - v(padn)))
wrdata ctle_short.txt gain
.endc
.end
"""


def stage_response(f, gain, zero, pole1, pole2):
    s = 2j * np.pi * np.asarray(f)
    return gain * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def nelder_mead(cost, start, scale, iterations=600):
    points = [np.asarray(start, float)]
    for k in range(len(start)):
        point = np.array(start, float)
        point[k] += scale
        points.append(point)
    points = np.array(points)
    values = np.array([cost(p) for p in points])
    for _ in range(iterations):
        order = np.argsort(values)
        points, values = points[order], values[order]
        centre = points[:-1].mean(axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points[1:] = points[0] + 0.5 * (points[1:] - points[0])
                values[1:] = [cost(p) for p in points[1:]]
    best = np.argmin(values)
    return points[best], values[best]


def fit_stage(f, cascade):
    """Gain, zero and two poles of one stage whose square matches the magnitude of the cascade."""
    f, cascade = waveform.as_series(f, cascade)
    if np.any(cascade <= 0):
        raise CharacteriseError("CTLE response has a zero or negative magnitude")
    used = (f >= 1e6) & (f <= 4e9)
    if np.count_nonzero(used) < 10:
        raise CharacteriseError("CTLE sweep does not cover 1 MHz to 4 GHz")
    target = 10 * np.log10(cascade[used])  # one stage in dB
    gain = np.sqrt(cascade[0])

    def cost(logs):
        zero, pole1, pole2 = 10 ** logs
        if not (1e6 < zero < 2e10 and 1e7 < pole1 <= pole2 < 1e11):
            return 1e9
        model = 20 * np.log10(np.abs(stage_response(f[used], gain, zero, pole1, pole2)))
        return float(np.mean((model - target) ** 2))

    best, error = None, np.inf
    for start in ([8.5, 9.2, 9.6], [9.0, 9.3, 9.8], [8.0, 9.0, 10.0]):
        logs, value = nelder_mead(cost, start, 0.3)
        if value < error:
            best, error = logs, value
    if np.sqrt(error) > 0.5:
        raise CharacteriseError(f"CTLE fit misses the sweep by {np.sqrt(error):.2f} dB rms")
    zero, pole1, pole2 = sorted(10 ** best[:1]) + sorted(10 ** best[1:])
    return gain, zero, pole1, pole2, float(np.sqrt(error))


def ctle(env):
    run(env, ctle_deck(env), "ctle")
    values, fits = {}, {}
    for setting in ("long", "short"):
        table = waveform.read_wrdata(Path(env["SIGNOFF_DIR"]) / f"ctle_{setting}.txt", ["gain"])
        gain, zero, pole1, pole2, error = fit_stage(table[0], table[1]["gain"])
        values.update({f"ctle_{setting}_gain": [gain], f"ctle_{setting}_zero_hz": [zero],
                       f"ctle_{setting}_pole1_hz": [pole1], f"ctle_{setting}_pole2_hz": [pole2]})
        fits[setting] = error
    return values, fits


# LA_FIRST

def la_first_deck(env):
    """la_dc's circuit and figures on coarser sweeps, to keep the model bench short.

    The correction is read as the shift of the transfer's crossing along the input axis, because
    la_first injects it at its input pair's sources and the model adds it ahead of its tanh.
    """
    return preamble(env, "LUCOR la_first gain, full swing, pole and signed correction range, la_stage loads") + """
Ibias vdd ibias 20u
Vcm cm 0 1.3
Vdif dif 0 dc 0 ac 1
Einp inpx cm dif 0 0.5
Einn innx cm dif 0 -0.5
Rinp inpx inp 100
Rinn innx inn 100
Vctln ctln 0 1.05
Vctl ctlp ctln 0
X1 inp inn outp outn ctlp ctln pkp pkn ibias vdd 0 la_first
Ibl2 vdd ibl2 20u
Ibl3 vdd ibl3 20u
X2 outp outn l2p l2n ibl2 vdd 0 la_stage
X3 l2p l2n sp sn ibl3 vdd 0 la_stage
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_l2p l2p 0 10f
Cw_l2n l2n 0 10f
Cw_sp sp 0 25f
Cw_sn sn 0 25f
.control
dc Vdif -0.004 0.004 0.004
let gain_vv = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0]) / 0.008
print gain_vv
dc Vdif -1 1 2
let full_swing = v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0]
print full_swing
alter Vctl dc=0.3
dc Vdif -0.15 0.15 0.005
let vo = v(outp) - v(outn)
meas dc crossing_high find v(dif) when vo=0 cross=1
let correction_high = crossing_high
print correction_high
alter Vctl dc=-0.3
dc Vdif -0.15 0.15 0.005
let vo = v(outp) - v(outn)
meas dc crossing_low find v(dif) when vo=0 cross=1
let correction_low = -crossing_low
print correction_low
alter Vctl dc=0
dc Vctl -0.004 0.004 0.004
let vo = v(outp) - v(outn)
let correction_slope = -(vo[2] - vo[0]) / 0.008 / dc1.gain_vv
print correction_slope
ac dec 20 1meg 20g
let mag_out = mag(v(outp) - v(outn))
let level = mag_out[0] / sqrt(2)
meas ac first_pole when mag_out=level fall=1
print first_pole
.endc
.end
"""


def signed_range(high, low):
    """The smaller of the two corrections, negative when either opposes the loop (as la_dc reads it)."""
    return (high + low - abs(high - low)) / 2


def la_first(env):
    got = printed(run(env, la_first_deck(env), "la_first"),
                  ["gain_vv", "full_swing", "correction_high", "correction_low", "correction_slope", "first_pole"])
    if got["gain_vv"] <= 0 or got["full_swing"] <= 0:
        raise CharacteriseError(f"la_first gain {got['gain_vv']:.3g}, full swing {got['full_swing']:.3g} V")
    return {"la_first_gain": [got["gain_vv"]], "la_first_full_swing": [got["full_swing"]],
            "la_first_offset": [0.0], "correction_range": [signed_range(got["correction_high"], got["correction_low"])],
            "correction_slope": [got["correction_slope"]], "la_first_pole_hz": [got["first_pole"]]}


# OFFSET_COMP

def comp_deck(env):
    return preamble(env, "LUCOR offset_comp gain, output impedance and swing") + f"""
Ib vdd ib 20u
Vrun run 0 {env['SIGNOFF_VDD']}
Vcm cm 0 0.75
Vd vd 0 dc 0 ac 1
Ep pkp cm vd 0 0.5
En pkn cm vd 0 -0.5
Ix 0 ctlp dc 0 ac 0
Xcomp pkp pkn ctlp ctln run sat ib vdd 0 offset_comp
Cw_ctlp ctlp 0 10f
.control
dc Vd -0.1 0.1 0.001
let ctl = v(ctlp) - v(ctln)
let ota_swing = vecmax(ctl)
if -vecmin(ctl) < ota_swing
  let ota_swing = -vecmin(ctl)
end
print ota_swing
ac lin 1 1k 1k
let transfer_low = real(v(ctlp) - v(ctln))
print transfer_low
alter Vd ac=0
alter Ix ac=1
ac lin 1 1k 1k
let z_low = real(v(ctlp) - v(ctln))
print z_low
alter Vrun dc=0
ac dec 1 10meg 100meg
let y_real = real(1 / v(ctlp))
let y_imag = imag(1 / v(ctlp))
print y_real[0] y_imag[0] y_real[1] y_imag[1]
.endc
.end
"""


def lag_lead_branch(admittance, frequencies, shunts=np.linspace(0, 4e-12, 40001)):
    """R and C of a series branch and the shunt capacitance beside it, from the admittance at two frequencies."""
    best, spread = None, np.inf
    for shunt in shunts:
        found = []
        for y, f in zip(admittance, frequencies):
            z = 1 / (y - 2j * np.pi * f * shunt)
            if z.imag >= 0:
                break
            found.append((z.real, -1 / (2 * np.pi * f * z.imag)))
        if len(found) < 2:
            continue
        (r1, c1), (r2, c2) = found
        value = abs(r1 - r2) / abs(r1) + abs(c1 - c2) / abs(c1)
        if value < spread:
            best, spread = ((r1 + r2) / 2, (c1 + c2) / 2, shunt), value
    if best is None or spread > 0.02:
        raise CharacteriseError("the lag-lead branch does not fit R + 1/sC beside a capacitance")
    return best


def compensator(env):
    """OTA gm and output resistance, the lag-lead R and C, the shunt at ctlp and the clipped swing.

    A test current at ctlp sees rout at 1 kHz with run high. With the OTA switched off it sees the
    branch R + 1/sC beside the ripple capacitor and the node's own capacitance, which are solved
    from 10 MHz and 100 MHz.
    """
    names = ["ota_swing", "transfer_low", "z_low", "y_real[0]", "y_imag[0]", "y_real[1]", "y_imag[1]"]
    got = printed(run(env, comp_deck(env), "comp"), names)
    rout = got["z_low"]
    admittance = [complex(got["y_real[0]"], got["y_imag[0]"]), complex(got["y_real[1]"], got["y_imag[1]"])]
    r, capacitance, shunt = lag_lead_branch(admittance, [10e6, 100e6])
    if not (rout > 10 * r > 0):
        raise CharacteriseError(f"offset_comp output resistance {rout:.4g} Ohm against R {r:.4g} Ohm")
    gm = got["transfer_low"] / rout
    if not (gm > 0 and capacitance > 0):
        raise CharacteriseError(f"offset_comp gm {gm:.4g} S, C {capacitance:.4g} F")
    return {"ota_gm": [gm], "ota_rout": [rout], "ota_swing": [got["ota_swing"]],
            "compensator_r": [r], "compensator_c": [capacitance], "compensator_shunt_c": [shunt]}


# LA_STAGE

def stage_deck(env):
    cm = 0.75 * float(env["SIGNOFF_VDD"])
    return preamble(env, "LUCOR la_stage gain, swing and pole, loaded by the next stage") + f"""
Ib1 vdd ib1 20u
Ib2 vdd ib2 20u
Vcm cm 0 {cm:.4g}
Vd vd 0 dc 0 ac 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Rp inp xp 100
Rn inn xn 100
X1 xp xn op on ib1 vdd 0 la_stage
X2 op on lp ln ib2 vdd 0 la_stage
Cw_op op 0 10f
Cw_on on 0 10f
Cw_lp lp 0 25f
Cw_ln ln 0 25f
.control
dc Vd -0.01 0.01 0.0005
let vo = v(op) - v(on)
let g = deriv(vo)
meas dc stage_gain find g at=0
print stage_gain
dc Vd -0.6 0.6 0.01
let vo = v(op) - v(on)
let stage_swing = vecmax(vo) - vecmin(vo)
print stage_swing
ac dec 20 1meg 20g
let mag_out = mag(v(op) - v(on))
let level = mag_out[0] / sqrt(2)
meas ac stage_pole when mag_out=level fall=1
print stage_pole
.endc
.end
"""


def la_stage(env):
    got = printed(run(env, stage_deck(env), "stage"), ["stage_gain", "stage_swing", "stage_pole"])
    return {"la_stage_gain": [got["stage_gain"]], "la_stage_full_swing": [got["stage_swing"]],
            "la_stage_pole_hz": [got["stage_pole"]]}


# PEAK DETECTORS UNDER PRBS7

BLOCK_VECTORS = ["v(l1p)", "v(l1n)", "v(pkp)", "v(pkn)", "v(ctlp)", "v(ctln)"]


def block_bits():
    return prbs7(BLOCK_BITS)


def block_circuit(env, legs, run):
    """The block from the ctle_stage ahead of la_first to la_stage, driven by the leg waveforms."""
    return f"""
Vlong long 0 0
Vrun run 0 {run}
Iref vdd iref 20u
Xbias iref ib_c1 ib_c2 ib_la1 ib_comp ib_la2 ib_la3 ib_pid ib_pie vdd 0 bias_gen
Rc1 ib_c1 0 30k
Rla3 ib_la3 0 30k
Rpid ib_pid 0 30k
Rpie ib_pie 0 30k
Vp sp 0 {pwl(legs[1])}
Vn sn 0 {pwl(legs[-1])}
Rp sp inp {SOURCE_OHMS:g}
Rn sn inn {SOURCE_OHMS:g}
Xctle inp inn c2p c2n long ib_c2 vdd 0 ctle_stage
Xla1 c2p c2n l1p l1n ctlp ctln pkp pkn ib_la1 vdd 0 la_first
Xcomp pkp pkn ctlp ctln run sat ib_comp vdd 0 offset_comp
Xla2 l1p l1n l2p l2n ib_la2 vdd 0 la_stage
Cw_c2p c2p 0 10f
Cw_c2n c2n 0 10f
Cw_l1p l1p 0 10f
Cw_l1n l1n 0 10f
Cw_l2p l2p 0 10f
Cw_l2n l2n 0 10f
"""


def block_legs(level):
    return {sign: [(t, COMMON_MODE + sign * BLOCK_SWING / 2 * value) for t, value in level] for sign in (1, -1)}


def block_run(vdd, hold=None):
    """run for the block runs: held while the detectors charge, as after a wake, and again from hold.

    Run from the first bit, the loop is driven past its range by the detector that charges first.
    la_first's correction hardly moves the held peaks under data, so the loop then takes longer than
    the record to come back, and the detector fits would read a loop still on its way.
    """
    start = BLOCK_START + wake.run_rise("short")
    edges = [(0, vdd), (RUN_FALL, vdd), (RUN_FALL + 100e-12, 0), (start, 0), (start + 100e-12, vdd)]
    if hold is not None:
        edges += [(hold, vdd), (hold + 100e-12, 0)]
    return "PWL(" + " ".join(f"{time:.6g} {level:g}" for time, level in edges) + ")"


def block_deck(env):
    ramp = BLOCK_EDGE * RAMP_PER_20_80
    legs = block_legs(nrz_pwl(block_bits(), UI, BLOCK_START, ramp))
    stop = BLOCK_START + BLOCK_BITS * UI
    return preamble(env, "LUCOR la_first detectors and offset loop under PRBS7, short setting") + \
        block_circuit(env, legs, block_run(float(env["SIGNOFF_VDD"]))) + wrdata(stop, "block", BLOCK_VECTORS, step="10p")


def transition_steps(t, out, held, side, window=(0.25 * UI, 0.1 * UI, 0.5 * UI)):
    """Mean change of a held node across the rising and the falling transitions of its own output.

    side is +1 for the detector on outp and -1 for the one on outn; out is outp - outn. The node is
    read a quarter UI before the crossing, and after it 0.1 UI for a rising output, before the node
    can track the new peak, or half a UI for a falling one.
    """
    t, out, held = waveform.as_series(t, out, held)
    own = side * out
    steps = {}
    for name, rising in (("rise", True), ("fall", False)):
        times = waveform.crossings(t, own, 0.0, rising=rising)
        times = times[(times - window[0] > t[0]) & (times + window[2] < t[-1])]
        if times.size < 8:
            raise CharacteriseError(f"only {times.size} {name} transitions in the detector record")
        after = times + (window[1] if rising else window[2])
        steps[name] = float(np.mean(np.interp(after, t, held) - np.interp(times - window[0], t, held)))
    return steps["rise"], steps["fall"]


def detector_model(out, tau, rise, fall, start):
    """Held node of the model detector on one side, driven by that side's output sampled at the model step."""
    attack = 1 - np.exp(-STEP / tau)
    held = np.empty_like(out)
    level, last = start, out[0]
    for k, value in enumerate(out):
        if value > 0 >= last:
            level += rise
        elif value < 0 <= last:
            level += fall
        if value / 2 > level:
            level += attack * (value / 2 - level)
        held[k] = level
        last = value
    return held


def attack_errors(t, out, held, side, rise, fall, warm_up=measure.PRBS7_PERIOD):
    """Rms error of the model detector against the held node under data at every attack of the search.

    The model detector starts at the output's peak and is compared only after warm_up, its level
    offset left free.
    """
    grid = np.arange(t[0], t[-1], STEP)
    own = side * np.interp(grid, t, out)
    target = np.interp(grid, t, held)
    compared = grid >= grid[0] + warm_up
    if np.count_nonzero(compared) < 32:
        raise CharacteriseError("detector record is shorter than its warm-up")
    return np.array([float(np.std((target - detector_model(own, tau, rise, fall, np.max(own) / 2))[compared]))
                     for tau in DETECTOR_TAUS])


def fit_attack(*records):
    """Attack time constant that best reproduces the held nodes of all records together.

    Each record is (t, out, held, side, rise, fall). The model has one attack for both detectors,
    and on the extracted block one side's error alone can be flat over the search.
    """
    total = sum(attack_errors(*record) ** 2 for record in records)
    best = int(np.argmin(total))
    if best in (0, len(DETECTOR_TAUS) - 1):
        raise CharacteriseError(f"detector attack {DETECTOR_TAUS[best]:.3g} s lies at the edge of the search")
    return float(DETECTOR_TAUS[best]), float(np.sqrt(total[best] / len(records)))


def model_level(t, out, side, tau, rise, fall, warm_up=measure.PRBS7_PERIOD):
    """Mean level of the model detector on one side after warm_up, started as fit_attack starts it."""
    grid = np.arange(t[0], t[-1], STEP)
    own = side * np.interp(grid, t, out)
    held = detector_model(own, tau, rise, fall, np.max(own) / 2)
    return float(np.mean(held[grid >= grid[0] + warm_up]))


def detectors(env, slope):
    """Detector figures, the block run's ripple input-referred through la_dc's slope, and idle figures."""
    t, v = simulate(env, block_deck(env), "block", BLOCK_VECTORS)
    out = v["v(l1p)"] - v["v(l1n)"]
    last = t >= t[-1] - 2 * measure.PRBS7_PERIOD
    values, records = {}, []
    for side, name in ((1, "p"), (-1, "n")):
        held = v[f"v(pk{name})"]
        rise, fall = transition_steps(t[last], out[last], held[last], side)
        values[f"detector_{name}_rise_step"] = [rise]
        values[f"detector_{name}_fall_step"] = [fall]
        records.append((t[last], out[last], held[last], side, rise, fall))
    tau, _ = fit_attack(*records)
    values["detector_attack_tau"] = [tau]
    levels = [model_level(times, own, side, tau, rise, fall) for times, own, _, side, rise, fall in records]
    ctl = v["v(ctlp)"] - v["v(ctln)"]
    ripple = measure.ripple_pp(t, ctl, measure.PRBS7_PERIOD, 1e3 * slope)
    idle, figures = idle_detectors(env, float(np.mean(levels)))
    values.update(idle)
    figures["block_ripple_mv"] = ripple
    return values, figures


# DETECTORS ON AN IDLE LINE

IDLE_DATA_BITS = 254  # two PRBS7 periods, so the held nodes reach their level under data
IDLE_TIME = 1e-6
IDLE_VECTORS = ["v(pkp)", "v(pkn)"]


def idle_deck(env):
    """The block under PRBS7, then a line at zero differential with the loop held, as at a burst's end."""
    vdd = float(env["SIGNOFF_VDD"])
    ramp = BLOCK_EDGE * RAMP_PER_20_80
    data_end = BLOCK_START + IDLE_DATA_BITS * UI
    level = nrz_pwl(prbs7(IDLE_DATA_BITS), UI, BLOCK_START, ramp) + [(data_end + ramp / 2, 0.0)]
    run = block_run(vdd, hold=data_end)
    # At tt a 50 ps step gave the depth and time constant of a 20 ps step within 0.1 %, for 23 CPU s against 55.
    return preamble(env, "LUCOR la_first detectors under PRBS7, then an idle line with the loop held") + \
        block_circuit(env, block_legs(level), run) + wrdata(data_end + IDLE_TIME, "idle", IDLE_VECTORS, step="50p")


def idle_droop(t, held, t_idle, idle_level, window=measure.PRBS7_PERIOD):
    """Depth below the level under data and time constant of a held node falling on an idle line.

    The level under data is the mean over the last PRBS7 period before t_idle. The node is taken to
    relax exponentially to idle_level, its operating point on the idle line, and the time constant is
    the least-squares slope of the logarithm of its distance from that level, over the part of the
    idle record where the distance is still above a tenth of the depth.
    """
    t, held = waveform.as_series(t, held)
    if not t[0] <= t_idle - window < t_idle < t[-1]:
        raise CharacteriseError("the idle record lacks a PRBS7 period of data before the idle line")
    data_level = waveform.mean_between(t, held, t_idle - window, t_idle)
    depth = data_level - idle_level
    if not depth > 1e-3:
        raise CharacteriseError(f"the held node under data lies {1e3 * depth:.3g} mV above its idle level")
    after = t >= t_idle + 2 * UI
    distance = (held[after] - idle_level) / depth
    used = distance > 0.1
    if np.count_nonzero(used) < 16 or not np.all(used[:np.count_nonzero(used)]):
        raise CharacteriseError("the held node does not fall steadily towards its idle level")
    if not distance[-1] < 0.95:
        raise CharacteriseError("the held node does not fall on the idle line")
    slope, _ = np.polyfit(t[after][used] - t_idle, np.log(distance[used]), 1)
    return float(depth), float(-1 / slope)


def idle_detectors(env, model_level):
    """Idle level in the model's frame (V above half the output) and the droop's time constant.

    model_level is the model detector's mean level under the block's PRBS7, so the idle level is
    that less the depth that the transistors fall on the idle line. Also returns the mean droop of
    the two held nodes over the idle line, mV.
    """
    t, v = simulate(env, idle_deck(env), "idle", IDLE_VECTORS)
    t_idle = BLOCK_START + IDLE_DATA_BITS * UI
    depths, taus, droops = [], [], []
    for name in ("p", "n"):
        held = v[f"v(pk{name})"]
        depth, tau = idle_droop(t, held, t_idle, float(held[0]))
        depths.append(depth)
        taus.append(tau)
        droops.append(float(np.interp(t_idle, t, held) - held[-1]))
    values = {"detector_idle_level": [model_level - float(np.mean(depths))],
              "detector_idle_tau": [float(np.mean(taus))]}
    return values, {"idle_droop_mv": 1e3 * float(np.mean(droops))}


# PHASE INTERPOLATORS

def gray(code):
    return code ^ (code >> 1)


def pi_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    stop = PI_START + len(PI_CODES) * PI_DWELL
    bus = []
    for bit in range(6):
        points = [(0.0, 0.0)]
        for index, code in enumerate(PI_CODES):
            level = vdd * ((gray(code) >> bit) & 1)
            if level != points[-1][1]:
                change = PI_START + index * PI_DWELL
                points += [(change, points[-1][1]), (change + 50e-12, level)]
        bus.append(f"Vg{bit} sg{bit} 0 PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")")
        bus.append(f"Rg{bit} sg{bit} code{bit} 100")
    bus = "\n".join(bus)
    return preamble(env, "LUCOR interpolator delay from bench clock I over all 64 codes, slicer loads") + f"""
.include {ROOT}/benches/clock_quad.spice
Ibd vdd ibd 20u
Ibe vdd ibe 20u
Xclock ip in qp qn 0 clock_quad
{bus}
Xdata ip in qp qn code5 code4 code3 code2 code1 code0 ckd ckd_b ibd vdd 0 phase_interp
Xedge qp qn in ip code5 code4 code3 code2 code1 code0 cke cke_b ibe vdd 0 phase_interp
Vsp sp 0 {0.74 * vdd + 0.025:.4g}
Vsn sn 0 {0.74 * vdd - 0.025:.4g}
Xs1 sp sn ckd q1 qb1 vdd 0 slicer
Xs2 sp sn ckd_b q2 qb2 vdd 0 slicer
Xs3 sp sn cke q3 qb3 vdd 0 slicer
Xs4 sp sn cke_b q4 qb4 vdd 0 slicer
Cw_ckd ckd 0 50f
Cw_ckdb ckd_b 0 50f
Cw_cke cke 0 50f
Cw_ckeb cke_b 0 50f
.option klu
""" + wrdata(stop, "pi", ["v(ip)", "v(in)", "v(ckd)", "v(cke)"], step="20p")


def code_delays(t, clock_i, output, vdd, codes=PI_CODES):
    """Delay from bench clock I rising to the output's 50 % rise at each of the 64 codes.

    The codes measured are unwrapped upwards and the others interpolated, with code 64 one period
    after code 0.
    """
    reference = waveform.crossings(t, clock_i, 0.0, rising=True)
    edges = waveform.crossings(t, output, vdd / 2, rising=True)
    if reference.size < 4 or edges.size < 4:
        raise CharacteriseError("interpolator record has too few clock edges")
    delays = []
    for index, code in enumerate(codes):
        end = PI_START + (index + 1) * PI_DWELL
        edge = edges[edges < end]
        if edge.size == 0:
            raise CharacteriseError(f"no interpolator edge for code {code}")
        before = reference[reference < edge[-1]]
        if before.size == 0:
            raise CharacteriseError(f"no bench clock edge before code {code}'s edge")
        delays.append(edge[-1] - before[-1])
    delays = np.array(delays)
    for index in range(1, delays.size):
        while delays[index] < delays[index - 1]:
            delays[index] += PERIOD
    if delays[-1] - delays[0] >= PERIOD * (codes[-1] - codes[0]) / CODES + PERIOD / 4:
        raise CharacteriseError("interpolator delays turn through more than a period")
    known = np.append(codes, CODES)
    return np.interp(np.arange(CODES), known, np.append(delays, delays[0] + PERIOD))


def interpolators(env):
    vdd = float(env["SIGNOFF_VDD"])
    t, v = simulate(env, pi_deck(env), "pi", ["v(ip)", "v(in)", "v(ckd)", "v(cke)"])
    clock_i = v["v(ip)"] - v["v(in)"]
    data = code_delays(t, clock_i, v["v(ckd)"], vdd)
    edge = code_delays(t, clock_i, v["v(cke)"], vdd)
    return {"pi_data_delay": list(data), "pi_edge_delay": list(edge)}


# PARAMETER FILE

def format_params(values, notes):
    lines = []
    for name, entries in values.items():
        if name in notes:
            lines.append(f"# {notes[name]}")
        lines.append(f"{name} {len(entries)} " + " ".join(f"{float(x):.9g}" for x in entries))
    return "\n".join(lines) + "\n"


def read_params(path):
    """Entries of a parameter file as lists, checked as the model checks them."""
    values = {}
    tokens = []
    for line in Path(path).read_text().splitlines():
        tokens += line.split("#", 1)[0].split()
    position = 0
    while position < len(tokens):
        name = tokens[position]
        if name in values:
            raise ValueError(f"{name} given twice")
        if position + 1 >= len(tokens) or not re.fullmatch(r"[0-9]+", tokens[position + 1]):
            raise ValueError(f"{name} has no valid count")
        count = int(tokens[position + 1])
        if count < 1 or position + 2 + count > len(tokens):
            raise ValueError(f"{name} has fewer values than its count")
        entries = tokens[position + 2:position + 2 + count]
        for entry in entries:
            if not re.fullmatch(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?", entry):
                raise ValueError(f"value {entry!r} of {name} is not a number")
        values[name] = [float(entry) for entry in entries]
        position += 2 + count
    return values
