from pathlib import Path

import numpy as np

from lucor import spice, waveform

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 1.25e-9  # slicer clock
SETTLE = 5e-9  # interpolator start-up before the first measured edge
SLOPE = 0.2e9  # V/s at the slicer pins, 0.2 mV/ps
SOURCE_OHMS = 640  # la_stage output, 780 Ohm against 3.6 kOhm
INPUT_CM = 0.74  # of vdd, the la_stage output level at the slicer pins
COARSE = np.arange(-50e-12, 41e-12, 10e-12)  # placed at the source, the pins lag by R C
FINE_STEP = 1e-12
MATCH = 30e-12  # planned against found ckd edge
MAX_STEP = 10e-12  # a 20 ps cap scattered the measured delays by 2 ps

# The undisturbed ramp is fitted before the edge, because the slicer's kickback
# moves its own pins from shortly before the 50 % point onwards.
FIT_FROM = 300e-12
FIT_TO = 60e-12
DECIDED = 0.4 * PERIOD  # latch nodes read here, before the clock falls
HELD = 0.9 * PERIOD  # output read here, before the next decision

VECTORS = ["v(ckd)", "v(sp)", "v(sn)", "v(xd0.lp)", "v(xd0.ln)", "v(q0)"]


class ApertureError(spice.SpiceError):
    pass


def ramp(crossings, slope, stop):
    """Differential PWL points crossing zero at each time given, rising first, then alternately falling."""
    times = np.asarray(crossings, dtype=float)
    if times.size == 0 or np.any(np.diff(times) <= 0):
        raise ApertureError("ramp crossings must be given in increasing order")
    sign = 1.0
    apex = slope * PERIOD / 2
    points = [(0.0, -apex), (times[0] - PERIOD / 2, -apex)]
    if points[1][0] <= 0:
        raise ApertureError("first ramp crossing comes too early")
    for index, time in enumerate(times):
        points.append((time, 0.0))
        after = times[index + 1] if index + 1 < times.size else time + PERIOD
        points.append(((time + after) / 2, sign * slope * (after - time) / 2))
        sign = -sign
    points.append((stop, points[-1][1]))
    return points


def pwl(points, common, scale):
    return "PWL(" + " ".join(f"{time:.6e} {common + scale * value:.6f}" for time, value in points) + ")"


def deck(env, crossings, stop, name):
    vdd = float(env["SIGNOFF_VDD"])
    common = INPUT_CM * vdd
    points = ramp(crossings, SLOPE, stop)
    codes = "".join(f"Vcode{bit} code{bit}_src 0 0\nRcode{bit} code{bit}_src code{bit} 1k\n" for bit in range(6))
    return f"""* LUCOR slicer sampling instant, ramp at the slicer inputs
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/benches/clock_quad.spice
Vdd vdd 0 {vdd}

* DATA CLOCK AT CODE 0
Ibias vdd ib 20u
{codes}Xclock ip in qp qn 0 clock_quad
Xpid ip in qp qn code5 code4 code3 code2 code1 code0 ckd ckd_b ib vdd 0 phase_interp
Cw_ckd ckd 0 50f
Cw_ckdb ckd_b 0 50f

* RAMP THROUGH THE LA_STAGE OUTPUT RESISTANCE
Vrp rp 0 {pwl(points, common, 0.5)}
Vrn rn 0 {pwl(points, common, -0.5)}
Rsp rp sp {SOURCE_OHMS}
Rsn rn sn {SOURCE_OHMS}
Cw_sp sp 0 25f
Cw_sn sn 0 25f

* FOUR SLICERS, THE EDGE PAIR IDLE
Vidle idle_src 0 0
Ridle idle_src idle 1k
Xd0 sp sn ckd q0 qb0 vdd 0 slicer
Xd1 sp sn ckd_b q1 qb1 vdd 0 slicer
Xe0 sp sn idle q2 qb2 vdd 0 slicer
Xe1 sp sn idle q3 qb3 vdd 0 slicer
Cl_q0 q0 0 10f
Cl_qb0 qb0 0 10f
Cl_q1 q1 0 10f
Cl_qb1 qb1 0 10f
""" + spice.transient(stop, f"{name}.txt", VECTORS, print_step="1p", max_step=f"{MAX_STEP:.3g}")


def clock_edges(env, folder):
    """Rising 50 % edges of ckd after start-up."""
    stop = SETTLE + 2.5 * PERIOD
    spice.run(deck(env, [stop - PERIOD / 4], stop, "aperture_clock"), folder, "aperture_clock", ApertureError)
    time, vectors = waveform.read_wrdata(Path(folder) / "aperture_clock.txt", VECTORS)
    vdd = float(env["SIGNOFF_VDD"])
    edges = [edge for edge in waveform.crossings(time, vectors["v(ckd)"], vdd / 2) if edge >= SETTLE - PERIOD]
    if len(edges) < 2:
        raise ApertureError("ckd shows fewer than two rising edges after start-up")
    return np.array(edges)


def predict(edges, count):
    """Edges known from an earlier run, extended by whole periods where that run stopped."""
    known = list(edges[:count])
    while len(known) < count:
        known.append(known[-1] + PERIOD)
    return np.array(known)


def fitted_crossing(time, diff, edge):
    """Zero crossing of a straight line fitted to the pins before the edge."""
    window = (time >= edge - FIT_FROM) & (time <= edge - FIT_TO)
    if np.count_nonzero(window) < 5:
        raise ApertureError(f"too few points to fit the ramp before the edge at {edge:.4g} s")
    slope, offset = np.polyfit(time[window], diff[window], 1)
    if abs(slope) < SLOPE / 2:
        raise ApertureError(f"ramp slope {slope:.3g} V/s at the pins, {SLOPE:.3g} placed")
    return -offset / slope, slope > 0


def decisions(time, vectors, edges, vdd):
    """For each edge, whether the slicer sampled after the ramp's zero crossing, with the delay of that crossing."""
    diff = vectors["v(sp)"] - vectors["v(sn)"]
    found = []
    for edge in edges:
        crossing, rising = fitted_crossing(time, diff, edge)
        lp, ln = (np.interp(edge + DECIDED, time, vectors[name]) for name in ("v(xd0.lp)", "v(xd0.ln)"))
        if abs(lp - ln) < vdd / 2:
            raise ApertureError(f"slicer unresolved {DECIDED * 1e12:.0f} ps after the edge at {edge:.4g} s")
        high = lp < ln
        if (np.interp(edge + HELD, time, vectors["v(q0)"]) > vdd / 2) != high:
            raise ApertureError(f"slicer output disagrees with its latch after the edge at {edge:.4g} s")
        found.append((crossing - edge, rising, high == rising))
    return found


def flip(samples):
    """Delay at which decisions of one ramp direction flip, from (delay, after) pairs."""
    samples = sorted(samples)
    after = [value for _, value in samples]
    count = sum(after)
    if count == 0 or count == len(after):
        raise ApertureError("the decision does not flip inside the swept delays")
    if after != [True] * count + [False] * (len(after) - count):
        raise ApertureError("decisions do not flip once: " + "".join("1" if value else "0" for value in after))
    return samples[count - 1][0], samples[count][0]


def sweep(env, folder, name, planned, delays):
    """Run the ramp with one zero crossing at each delay after the planned ckd edges.

    Crossings alternate between rising and falling. Returns the flip bracket of each
    direction at the pins, the edges found and the lag of the pins behind the source.
    """
    vdd = float(env["SIGNOFF_VDD"])
    placed = planned + np.asarray(delays, dtype=float)
    spice.run(deck(env, placed, planned[-1] + PERIOD, name), folder, name, ApertureError)
    time, vectors = waveform.read_wrdata(Path(folder) / f"{name}.txt", VECTORS)
    edges = np.array(waveform.crossings(time, vectors["v(ckd)"], vdd / 2))
    matched = []
    for target in planned:
        nearest = edges[np.argmin(np.abs(edges - target))] if edges.size else np.inf
        if abs(nearest - target) > MATCH:
            raise ApertureError(f"no ckd edge within {MATCH * 1e12:.0f} ps of {target:.4g} s in {name}")
        matched.append(nearest)
    found = decisions(time, vectors, matched, vdd)
    lag = float(np.mean([edge + delay for edge, (delay, _, _) in zip(matched, found)] - placed))
    rising = flip([(delay, after) for delay, up, after in found if up])
    falling = flip([(delay, after) for delay, up, after in found if not up])
    return rising, falling, np.array(matched), lag


def sampling_instant(env):
    """Seconds from the 50 % rise of the slicer clock to the instant at which the slicer samples its inputs."""
    folder = Path(env["SIGNOFF_DIR"])

    # At 6 ns the interpolator's period still runs 4 ps long, so each sweep is planned
    # on the edges found in the run before it.
    edges = clock_edges(env, folder)[1:]

    # COARSE SWEEP
    rising, falling, edges, lag = sweep(env, folder, "aperture_coarse", predict(edges, COARSE.size), COARSE)

    # FINE SWEEP
    # The two directions flip within a picosecond of each other, so the fine sweep covers
    # where their coarse brackets overlap. Each direction takes every other delay.
    low = max(rising[0], falling[0]) - 3 * FINE_STEP
    high = min(rising[1], falling[1]) + 3 * FINE_STEP
    if high <= low:
        low = min(rising[0], falling[0]) - FINE_STEP
        high = max(rising[1], falling[1]) + FINE_STEP
    delays = np.arange(low, high + FINE_STEP / 2, FINE_STEP) - lag
    rising, falling, _, _ = sweep(env, folder, "aperture_fine", predict(edges, delays.size), delays)
    if max(rising[1] - rising[0], falling[1] - falling[0]) > 3 * FINE_STEP:
        raise ApertureError("fine sweep leaves a bracket wider than three steps")

    # A static slicer offset moves the two directions apart by equal amounts, so their mean is kept.
    return (sum(rising) + sum(falling)) / 4
