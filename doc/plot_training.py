import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_trace(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or len(data) < 10:
        raise ValueError(f"{path}: expected time, code and correction on each of many lines")
    time, code, correction = data.T
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time * 1e-6, code, correction * 1e3


def main(target, *traces):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.6, 4.0), dpi=100)
    for trace in traces:
        label = trace.rsplit("_", 1)[-1].removesuffix(".txt")
        time, code, correction = read_trace(trace)
        upper.step(time, code, where="post", linewidth=0.9, label=f"{label} channel")
        lower.plot(time, correction, linewidth=0.9, label=f"{label} channel")
    upper.set_ylabel("code")
    upper.set_ylim(-2, 65)
    upper.legend(loc="upper right", fontsize=8)
    lower.set_ylabel("correction, input (mV)")
    lower.set_xlabel("time after reset (us)")
    upper.set_title("Cold training on the model at +100 ppm, design values, seed 1", fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], *sys.argv[2:])
