#!/usr/bin/env python3
# Model against transistors plot
"""Plots y at the sampling instants of the transistors and of the model from the
y_compare.txt that the mod_dc testbench writes, as doc/model_agreement_tt.png.
Usage: plot_model_agreement.py Y_COMPARE LABEL."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.fits import rms_agreement_pct  # noqa: E402


def main(path, label, out="doc/model_agreement_tt.png"):
    data = np.loadtxt(path)
    transistors, model = data[:, 0], data[:, 1]
    agreement = rms_agreement_pct(model, transistors)
    cycles = np.arange(len(transistors))

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.step(cycles, 1e3 * transistors, where="post", lw=0.8, label="transistors")
    ax.step(cycles, 1e3 * model, where="post", lw=0.8, label="model")
    ax.set_xlabel("clock cycle after the calibration release")
    ax.set_ylabel("y at the sampling edge (mV)")
    ax.set_title(f"DC input at 1/8 of full scale: RMS y {1e3 * np.sqrt(np.mean(transistors ** 2)):.1f} mV "
                 f"(transistors) and {1e3 * np.sqrt(np.mean(model ** 2)):.1f} mV (model), "
                 f"{agreement:.1f} % apart\n{label}", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot model agreement: {path} -> {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model_agreement.py Y_COMPARE LABEL")
    main(sys.argv[1], sys.argv[2])
