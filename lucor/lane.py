import argparse
import sys
from pathlib import Path

import numpy as np

from lucor import cdr, characterise, cpu, measure, model, model_eye, spice, wake, waveform
from lucor.decks import ROOT, UI, echoed, environment, preamble, run_ngspice, simulate, static, transient
from lucor.decks import DeckError as LaneError  # callers still catch lane.LaneError
from lucor.front import first_stage_deck
from lucor.prbs import prbs7
from lucor.tx import tx_netlist

CODES = 64

RUN_IN = 60  # UI at the slicer inputs before the eye window
PREAMBLE = 32
COUNTED = 136
TAIL = 24  # UI for the demux pipeline at the end of the record

# Truncation error sets most lane steps below this cap. A 10 ps cap doubled the
# time points and moved the data clock edges by 3 ps.
MAX_STEP = 25e-12

T_START = 2e-9  # transmitter leaves zero differential
T_RESET = 3e-9  # demux divider released

# The loop settles closed on the idle line at the operating point and holds from RUN_FALL, standing in
# for a correction held from the previous burst. wake is taken to rise at T_START with the transmitter.
RUN_FALL = 1e-9

# The bit search runs to the channel's pulse peak at the pads plus the margin, which covers the
# front end. It is rounded up to a whole ns so that the stop time, and the words decoded before it,
# do not move with a few ps of peak between corners.
DELAY_MARGIN = 2 * UI
HARNESS_FLIGHT = {"short": 4e-9, "long": 16e-9}  # the model eye harness's record after the last bit

REFERENCE = 20e-6  # bench reference into bias_gen, drawn from vdd beside the lane

# SUPPLY BY BLOCK
# Currents of the zero-volt sources in rx_front and rx_lane, grouped for the power table
SUPPLY = {
    "ctle": ["i(v.xlane.xfront.vs_ctle1)", "i(v.xlane.xfront.vs_ctle2)"],
    "la_first": ["i(v.xlane.xfront.vs_la1)"],
    "offset_comp": ["i(v.xlane.xfront.vs_comp)"],
    "la_stage": ["i(v.xlane.xfront.vs_la2)", "i(v.xlane.xfront.vs_la3)"],
    "slicer": ["i(v.xlane.vs_d0)", "i(v.xlane.vs_e0)", "i(v.xlane.vs_d1)", "i(v.xlane.vs_e1)"],
    "pi": ["i(v.xlane.vs_pid)", "i(v.xlane.vs_pie)"],
    "demux": ["i(v.xlane.vs_dmx)"],
    "bias": ["i(v.xlane.vs_bias)"],
}

LANE = ["v(xlane.sp)", "v(xlane.sn)", "v(xlane.xfront.l1p)", "v(xlane.xfront.l1n)",
        "v(xlane.xfront.ctlp)", "v(xlane.xfront.ctln)", "v(xlane.ckd)", "v(xlane.ckd_b)",
        "v(clk200)", "i(vdd)"] + [f"v(data{i})" for i in range(8)] + [f"v(edge{i})" for i in range(8)] + \
    [name for names in SUPPLY.values() for name in names]


def gray(code):
    return code ^ (code >> 1)


def lane_deck(env, channel, code, bits, stop):
    vdd = float(env["SIGNOFF_VDD"])
    t_run = T_START + wake.run_rise(channel)
    run = [(0, vdd), (RUN_FALL, vdd), (RUN_FALL + 100e-12, 0), (t_run, 0), (t_run + 100e-12, vdd)]
    word = gray(code)
    codes = "".join(static(f"code{bit}", word >> bit & 1, vdd) for bit in range(6))
    loads = "\n".join(f"Cl_{name} {name} 0 10f" for name in
                      [f"data{i}" for i in range(8)] + [f"edge{i}" for i in range(8)] + ["clk200"])
    data_ports = " ".join(f"data{i}" for i in range(8))
    edge_ports = " ".join(f"edge{i}" for i in range(8))
    return preamble(env, f"LUCOR lane, {channel} channel, code {code}") + f"""
.include {ROOT}/circuits/rx_front.spice
.include {ROOT}/circuits/rx_lane.spice
.include {ROOT}/benches/channel_{channel}.spice
.include {ROOT}/benches/clock_quad.spice
{tx_netlist(bits, ui=UI, t_start=T_START)}
Iref vdd iref {REFERENCE:g}
{codes}{static("long", channel == "long", vdd)}Vrun run_src 0 PWL({" ".join(f"{t:.6g} {v:.6g}" for t, v in run)})
Rrun run_src run 1k
Vrstb rstb_src 0 PWL(0 0 {T_RESET} 0 {T_RESET + 100e-12} {vdd})
Rrstb rstb_src rstb 1k
Xtx txp txn 0 tx_prbs
Xchannel txp txn padp padn 0 channel_{channel}
Xclock ip in qp qn 0 clock_quad
Xlane padp padn ip in qp qn code5 code4 code3 code2 code1 code0 long run rstb iref
+ {data_ports} {edge_ports} clk200 sat vdd 0 rx_lane
{loads}
""" + transient(stop, "lane.txt", LANE, MAX_STEP)


def delay_limit(peak):
    """Longest delay that the bit search tries, from the pulse peak at the pads."""
    if not (np.isfinite(peak) and peak > 0):
        raise LaneError(f"pulse peak at {peak} s is no delay")
    return float(np.ceil((peak + DELAY_MARGIN) * 1e9)) / 1e9


def slicer_eye(time, diff, bits, channel, t_start=T_START, limit=None):
    """Eye over the window after the run-in. Without a limit the search covers the harness's record."""
    limit = HARNESS_FLIGHT[channel] if limit is None else limit
    delay = measure.align_delay(time, diff, bits, UI, t_start, limit)
    t_ref = t_start + delay
    t_from = t_ref + RUN_IN * UI
    t_to = t_ref + (len(bits) - TAIL) * UI
    return measure.eye(time, diff, UI, t_ref, bits, t_from, t_to), t_ref, t_from, t_to


def clock_phases(time, vectors, names, vdd, t_from, t_to, instant):
    rises = []
    for name in names:
        rises += [edge for edge in waveform.crossings(time, vectors[name], vdd / 2, rising=True)
                  if t_from <= edge <= t_to]
    if not rises:
        raise LaneError("no data clock edge in the window")
    return np.array(rises) + instant


def unwrap_about(phases, centre):
    return (phases - centre + 0.5) % 1.0 - 0.5 + centre


def trained_code(env, channel):
    """Code, mean code, sampling instant and parameter file from cold training of the logic on the model.

    The model's parameters come from this corner's block runs. The code is the circular mean of the
    CDR's last 64 updates at 0 ppm, rounded to the nearest step.
    """
    if not model.TB_BINARY.is_file():
        raise LaneError(f"no logic testbench {model.TB_BINARY.name}; run make logic-bin")
    values, _ = model.measured(env)
    params = model.write_params(env, values)
    case = f"lane_code_{channel}"
    text = model.run_binary([str(model.TB_BINARY), f"+case={case}", f"+params={params}", f"+seed={model.SEED}"],
                            env["SIGNOFF_DIR"], f"tb_{case}")
    try:
        model.case_result(text, case)
    except model.CaseFailed as problem:
        raise LaneError(f"training on the model failed: {problem}")
    mean = cdr.circular_mean(cdr.parse_codes(text))
    return int(round(mean)) % CODES, mean, values["slicer_aperture"][0], params


def lane(channel, counted=COUNTED):
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    sent = prbs7(RUN_IN + PREAMBLE + counted + TAIL)

    # CODE FROM THE LOGIC TRAINED ON THE MODEL
    code, mean_code, instant, params = trained_code(env, channel)
    limit = delay_limit(characterise.pulse_peak(characterise.read_params(params), channel))
    stop = T_START + limit + len(sent) * UI

    # MODEL EYE ON THE SAME BITS AND WINDOW
    model_time, model_diff, model_sent, model_start = model_eye.slicer_waveform(env, params, channel, len(sent),
                                                                                wake.run_rise(channel))
    if model_sent != sent:
        raise LaneError("the model transmitter sent other bits than the lane's")
    modelled, _, _, _ = slicer_eye(model_time, model_diff, sent, channel, model_start, limit)

    # LANE AT THAT CODE
    time, vectors = simulate(env, lane_deck(env, channel, code, sent, stop), "lane", LANE)
    eye, t_ref, t_from, t_to = slicer_eye(time, vectors["v(xlane.sp)"] - vectors["v(xlane.sn)"], sent, channel,
                                          limit=limit)
    instants = clock_phases(time, vectors, ["v(xlane.ckd)", "v(xlane.ckd_b)"], vdd, t_from, t_to, instant)
    sample = unwrap_about(((instants - t_ref) / UI) % 1.0, eye["centre_ui"])
    left = min(measure.margins(eye, value)["margin_left_ui"] for value in sample)
    right = min(measure.margins(eye, value)["margin_right_ui"] for value in sample)

    # BITS
    keep = time >= t_from
    data_bits, edge_bits = measure.decode_words(
        time[keep], vectors["v(clk200)"][keep],
        [vectors[f"v(data{i})"][keep] for i in range(8)], [vectors[f"v(edge{i})"][keep] for i in range(8)], vdd)
    errors, counted, shift = measure.align_and_count(sent, data_bits, PREAMBLE, 126)
    edge_errors = measure.edge_errors(data_bits, edge_bits)

    # LOOP, FIRST STAGE AND ENERGY
    ctl_cm = float(vectors["v(xlane.xfront.ctlp)"][0] + vectors["v(xlane.xfront.ctln)"][0]) / 2
    referral = run_ngspice(first_stage_deck(env, ctl_cm), env["SIGNOFF_DIR"], "first_stage")
    gain = echoed(referral, "gain0")
    slope = echoed(referral, "ctl0")
    full = echoed(referral, "full")
    if gain <= 0 or full <= 0:
        raise LaneError(f"la_first referral is not usable: gain {gain}, full swing {full}")
    correction = vectors["v(xlane.xfront.ctlp)"] - vectors["v(xlane.xfront.ctln)"]
    record = time <= t_to
    words = measure.word_instants(time[keep], vectors["v(clk200)"][keep], vdd)
    start_read = measure.first_counted_instant(shift, PREAMBLE, t_ref, UI, np.sort(instants), words)
    start_offset = measure.start_error(time[record], correction[record], start_read, 127 * UI,
                                       1e3 * abs(slope) / gain)
    first = vectors["v(xlane.xfront.l1p)"] - vectors["v(xlane.xfront.l1n)"]
    window = (time >= t_from) & (time <= t_to)
    swing = measure.swing_pct(first[window], full)
    energy = measure.energy_pj_per_bit(time, -vectors["i(vdd)"], vdd, UI, t_from, t_to)
    drawn = {name: vectors[name] for names in SUPPLY.values() for name in names}
    split, whole = measure.supply_split(time, drawn, SUPPLY, -vectors["i(vdd)"], t_from, t_to, REFERENCE)

    figures = {
        "errors": errors,
        "bits": counted,
        "edge_errors": edge_errors,
        "eye_width_ui": eye["width_ui"],
        "eye_height_mv": eye["height_mv"],
        "eye_width_error_pct": model_eye.width_error_pct(modelled["width_ui"], eye["width_ui"]),
        "model_eye_width_ui": modelled["width_ui"],
        "model_eye_height_mv": modelled["height_mv"],
        "margin_left_ui": left,
        "margin_right_ui": right,
        "start_offset_mv": abs(start_offset),
        "start_read_ns": 1e9 * (start_read - T_START),
        "window_start_ns": 1e9 * (t_from + PREAMBLE * UI - T_START),
        "first_stage_swing_pct": swing,
        "energy_pj_per_bit": energy,
        "supply_total_ma": 1e3 * whole,
        **{f"supply_{group}_ma": 1e3 * current for group, current in split.items()},
        "sampling_instant_ps": instant * 1e12,
        "code": code,
        "mean_code": mean_code,
        "alignment_shift": shift,
    }
    cpu.print_figures(figures)
    sample_ui = float(np.mean(sample)) % 1.0
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "eye.txt",
               np.column_stack([time[window] - t_ref, (vectors["v(xlane.sp)"] - vectors["v(xlane.sn)"])[window]]),
               header=f"ui={UI} sample_ui={sample_ui}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS7 through the transistor lane")
    parser.add_argument("channel", choices=["long", "short"])
    parser.add_argument("--counted", type=int, default=COUNTED,
                        help="bits after the preamble; fewer than 127 only for quick runs by hand")
    args = parser.parse_args(argv)
    try:
        lane(args.channel, args.counted)
    except (spice.SpiceError, ValueError) as problem:
        print(f"lane failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
