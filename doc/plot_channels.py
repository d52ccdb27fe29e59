import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lucor import channel  # noqa: E402

OUTPUT = ROOT / "doc" / "channel_loss.png"
COLOURS = {"short": "tab:blue", "long": "tab:red", "dfe": "tab:green"}


def main():
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    with tempfile.TemporaryDirectory() as folder:
        for name, line in channel.LINES.items():
            f, s21, _, at_loss, _ = channel.ladder_ac(line, folder, f_start=10e6, f_stop=3e9, per_decade=50)
            reference = channel.telegrapher_s21(line, f)
            loss = channel.loss_db(at_loss)
            colour = COLOURS[name]
            axes.semilogx(f, 20 * np.log10(np.abs(s21)), color=colour, lw=2.2, alpha=0.55,
                          label=f"channel_{name}, ladder (ngspice AC)")
            axes.semilogx(f, 20 * np.log10(np.abs(reference)), color=colour, lw=1, ls="--",
                          label=f"channel_{name}, telegrapher reference")
            axes.plot([channel.F_LOSS], [-loss], "o", color=colour, ms=5)
            axes.annotate(f"{loss:.2f} dB", (channel.F_LOSS, -loss), textcoords="offset points",
                          xytext=(6, 4), color=colour, fontsize=9)

    axes.axvline(channel.F_LOSS, color="grey", lw=0.8, ls=":")
    axes.set_xlim(10e6, 3e9)
    axes.set_ylim(-70, 1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("S21 (dB), 50 ohm terminations, pads excluded")
    axes.set_title("Bench channels: ladder and telegrapher reference (schematic of bench parts)", fontsize=10)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=100)
    print(OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
