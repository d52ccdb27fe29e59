import io
import sys

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402

SOURCE = "model on design values (model/default.params), seed 1"


def read_trace(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 7 or len(data) < 10:
        raise ValueError(f"{path}: expected the DFE lane's seven columns on each of many lines")
    time, level_a, level_b, h1_sign, h1_code = data[:, 0], data[:, 3], data[:, 4], data[:, 5], data[:, 6]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time * 1e-6, level_a, level_b, np.where(h1_sign > 0, -h1_code, h1_code)


def read_eyes(path):
    header = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("#"):
                break
            words = line[1:].split()
            if words and words[0] == "params":
                header["run"] = dict(zip(words[0::2], words[1::2]))
            elif words and words[0] in ("raw", "dfe"):
                header[words[0]] = dict(zip(words[1::2], words[2::2]))
    data = np.loadtxt(path, ndmin=2)
    if set(header) != {"run", "raw", "dfe"} or data.shape[1] != 5 or len(data) < 100:
        raise ValueError(f"{path}: not an eye sample file of lucor.dfe")
    return header, data


def adaptation(trace, target):
    time, level_a, level_b, h1 = read_trace(trace)
    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.step(time, level_a, where="post", linewidth=0.9, label="tA (ones after a one)")
    axes.step(time, level_b, where="post", linewidth=0.9, label="tB (ones after a zero)")
    axes.step(time, h1, where="post", linewidth=0.9, label="h1 = (tA - tB) / 2, signed")
    axes.set_xlabel("time after reset (us)")
    axes.set_ylabel("code")
    axes.set_xlim(0.0, time[-1])
    axes.set_ylim(-4, 50)
    axes.legend(loc="upper right", fontsize=8, ncol=2)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Cold training in DFE mode on the 26 dB line at +100 ppm, case cold_dfe\n{SOURCE}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def eye_panel(axes, data, column, eye, title):
    colours = {0: "tab:orange", 1: "tab:blue"}
    bits = np.split(data, np.where(np.diff(data[:, 0]) != 0)[0] + 1)
    for value, colour in colours.items():
        traces = [np.column_stack([bit[:, 1], bit[:, column]]) for bit in bits if bit[0, 2] == value]
        axes.add_collection(LineCollection(traces, colors=colour, linewidths=0.4, alpha=0.3))
    left, right = float(eye["left_ui"]), float(eye["right_ui"])
    axes.axvspan(left, right, color="tab:green", alpha=0.12, linewidth=0)
    axes.axhline(0.0, color="black", linewidth=0.5)
    axes.set_xlim(0.0, 1.0)
    axes.set_xlabel("phase in the bit (UI)")
    axes.set_title(f"{title}\n{float(eye['width_ui']):.2f} UI, {float(eye['height_mv']):.1f} mV", fontsize=9)
    axes.grid(alpha=0.3)


def eyes(source, target):
    header, data = read_eyes(source)
    code, h1 = header["run"]["h1_code"], float(header["run"]["h1_mv"])
    figure, (raw, tapped) = plt.subplots(1, 2, sharey=True, figsize=(6.4, 3.6), dpi=100)
    eye_panel(raw, data, 3, header["raw"], "Raw")
    eye_panel(tapped, data, 4, header["dfe"], f"With the tap, h1 code {code} ({h1:.1f} mV)")
    raw.set_ylabel("slicer input (mV, differential)")
    raw.autoscale_view(scalex=False)
    figure.suptitle(f"26 dB line at tt, harness lucor.dfe --channel dfe --h1 {code} --t {header['run']['t_code']},\n"
                    f"{SOURCE}",
                    fontsize=8)
    figure.tight_layout()

    # A 128-colour palette keeps the many translucent traces under 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=128).save(target, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_dfe.py TRACE EYE_SAMPLES ADAPTATION_PNG EYES_PNG")
    adaptation(sys.argv[1], sys.argv[3])
    eyes(sys.argv[2], sys.argv[4])
