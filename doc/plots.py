"""Datasheet plots from the run folders of a signoff run: python3 doc/plots.py SPEC_FOLDER OUT_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from skamix_meas.ngspice import read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STYLE = {"figsize": (6.4, 3.6), "dpi": 90}


def response(spec, out):
    figure, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        for mode, dash in ((1, "-"), (0, "--")):
            table = read_table(spec / "response" / corner / f"response_{mode}.txt")
            gain = np.abs(table["h"]) / 8
            axis.semilogx(table["frequency"], 20 * np.log10(gain), dash, label=f"{corner}, {'1 MHz' if mode else '250 kHz'}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("channel gain (dB)")
    axis.set_ylim(-40, 10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "response.png")


def beam(spec, out):
    table = read_table(spec / "beam" / "tt" / "beam.txt")
    figure, axis = plt.subplots(**STYLE)
    time = table["time"] * 1e6
    axis.plot(time, table["v(outp)"] - table["v(outn)"], linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (V)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "beam.png")


def noise(spec, out):
    figure, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        table = read_table(spec / "noise" / corner / "noise_1.txt")
        axis.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise.png")


if __name__ == "__main__":
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    for plot in (response, beam, noise):
        plot(spec, out)
