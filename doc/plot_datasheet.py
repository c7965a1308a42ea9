#!/usr/bin/env python3
# Datasheet curves
"""Draws the datasheet's curves as small PNG files in doc/ from the design, the
model and the testbench runs. Usage: plot_datasheet.py CURVE [options], where CURVE
is ntf, offsets, recovery, sndr or spectrum."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from datasheet_tables import revision  # noqa: E402
sys.path.insert(0, str(ROOT / "design"))
from loop import NSTATE, Loop  # noqa: E402
from measure.recovery import THRESHOLD, burst_end, inband_error, recovery, tone_fit  # noqa: E402
from measure.spectrum import MeasurementError, sndr_db  # noqa: E402

FS = 64e6
BAND = 2e6
FIGSIZE = (6, 3.2)
DPI = 100
SEED = 20261220
TONE_LEVEL = 0.5
SKIP = 64


def save(fig, ax, title, out):
    ax.set_title(title, fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"plot_datasheet: wrote {out} ({Path(out).stat().st_size // 1024} kB)", flush=True)


def design_loop():
    coefficients = tomllib.loads((ROOT / "design/coefficients.toml").read_text())
    return Loop(**coefficients["loop"]), coefficients


def ntf_response(loop, freqs, length=400):
    """NTF of the loop as built: v for a single quantization error e[0] = 1."""
    state = np.zeros(NSTATE)
    v = np.zeros(length)
    for n in range(length):
        v[n] = loop.decided(state) + (1.0 if n == 0 else 0.0)
        state = loop.period(state, v[n - 2] if n >= 2 else 0.0, v[n - 1] if n >= 1 else 0.0)
    if abs(v[-1]) > 1e-9:
        raise MeasurementError("the NTF impulse response has not decayed")
    z = np.exp(-2j * np.pi * np.outer(freqs, np.arange(length)))
    return z @ v


def plot_ntf(args):
    import livaro_design

    loop, coefficients = design_loop()
    freqs = np.linspace(0.0005, 0.5, 400)
    print("plot_datasheet: NTF and STF of the loop from design/coefficients.toml", flush=True)
    ntf_db = 20 * np.log10(np.abs(ntf_response(loop, freqs)))
    stf_db = livaro_design.stf_db(loop, freqs)

    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.semilogx(freqs * FS / 1e6, ntf_db, lw=1.0, label="NTF")
    ax.semilogx(freqs * FS / 1e6, stf_db, lw=1.0, label="STF")
    ax.axvline(BAND / 1e6, color="grey", ls="--", lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("magnitude (dB)")
    ax.set_ylim(-60, 15)
    ax.legend(fontsize=7)
    figures = coefficients["figures"]
    save(fig, ax, f"Loop as built, sampled-loop model (design, {revision()}): "
         f"OBG {figures['obg']}, STF peaking {np.max(stf_db) - np.mean(stf_db[freqs * FS <= BAND]):.2f} dB",
         args.out or "doc/ntf_stf.png")


def run_offsets(folder):
    """Offsets of each comparator before and after calibration from every cal post log."""
    pattern = re.compile(r"cal_post: (before|after): comparator offsets ([-+\d., ]+) mV")
    runs = sorted((Path(folder) / "spec" / "cal").glob("*/post.log"),
                  key=lambda path: [int(x) if x.isdigit() else x for x in re.split(r"(\d+)", path.parent.name)])
    if not runs:
        raise MeasurementError(f"no cal post logs under {folder}/spec/cal")
    table = {}
    for log in runs:
        found = dict((m.group(1), [float(x) for x in m.group(2).split(",")])
                     for m in pattern.finditer(log.read_text()))
        if set(found) != {"before", "after"} or any(len(v) != 3 for v in found.values()):
            raise MeasurementError(f"{log} holds no offsets before and after calibration")
        table[log.parent.name] = found
    return table


def plot_offsets(args):
    table = run_offsets(args.run)
    print(f"plot_datasheet: comparator offsets of {len(table)} cal runs in {args.run}", flush=True)
    names = list(table)
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    for k, color in enumerate(("C0", "C1", "C2")):
        x = np.arange(len(names)) + (k - 1) * 0.2
        ax.plot(x, [table[n]["before"][k] for n in names], "o", mfc="none", color=color, ms=4,
                label=f"comparator {k}, before")
        ax.plot(x, [table[n]["after"][k] for n in names], "s", color=color, ms=4,
                label=f"comparator {k}, after")
    for level in (-3, 3):
        ax.axhline(level, color="grey", ls="--", lw=0.8)
    # Label each corner once, at its first sample, because forty run names overlap
    corners = [n.split("_sample_")[0] for n in names]
    firsts = [k for k, corner in enumerate(corners) if k == 0 or corners[k - 1] != corner]
    ax.set_xticks(firsts, [corners[k] for k in firsts], fontsize=7)
    ax.set_xticks(range(len(names)), minor=True)
    ax.set_xlabel("corner, mismatch samples in order")
    ax.set_ylabel("offset at the preamp input (mV)")
    ax.legend(fontsize=5, ncol=3)
    worst = max(abs(v) for n in names for v in table[n]["after"])
    save(fig, ax, f"Comparator offsets before and after calibration, worst after {worst:.2f} mV\n"
         f"extracted quantizer, {args.label or args.run}, plotted at {revision()}",
         args.out or "doc/offsets_cal.png")


def plot_recovery(args):
    data = np.loadtxt(Path(args.run) / "overload_codes.txt")
    codes, u = data[:, 0], data[:, 1]
    end = burst_end(u)
    _, _, tone = tone_fit(codes, args.tone_freq, end + (len(codes) - end) // 2)
    error = inband_error(codes - tone, end)
    cycles = np.arange(len(codes)) - end
    print(f"plot_datasheet: overload record of {len(codes)} cycles in {args.run}", flush=True)

    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.step(cycles, codes, where="post", lw=0.6, color="0.6", label="output code")
    ax.plot(cycles, u, lw=0.8, color="C0", label="input (full scale)")
    ax.plot(cycles, 10 * error, lw=1.0, color="C3", label="in-band error x 10")
    ax.axhspan(-10 * THRESHOLD, 10 * THRESHOLD, color="C3", alpha=0.1)
    back = recovery(codes, u, args.tone_freq, TONE_LEVEL)["recovery_cycles"]
    ax.axvline(back, color="C3", ls="--", lw=0.8)
    ax.set_xlabel("cycles after the end of the +6 dBFS burst")
    ax.set_ylabel("full scale")
    ax.set_ylim(-2.2, 2.2)
    ax.legend(fontsize=6, loc="lower right")
    save(fig, ax, f"+6 dBFS for 50 cycles, then -6 dBFS: back after {back} cycles\n"
         f"transistors with the extracted quantizer, {args.label or args.run}, plotted at {revision()}",
         args.out or "doc/overload_tt.png")


def model_params(path):
    """Model parameters that a model run saved, without its figures."""
    import json

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no model parameters at {path}")
    params = json.loads(path.read_text())
    params.pop("figures", None)
    return params


def model_record(params, amplitude, cycles, folder):
    """Codes of the model for a coherent tone near a third of the band."""
    from model import run

    # pass the run folder absolute, because the driver runs vvp inside it
    k, freq = run.coherent(BAND / 3, cycles)
    record = run.simulate(params, run.sine(amplitude, freq), cycles + SKIP, SEED,
                          folder=Path(folder).resolve())
    return record["code"][SKIP:], k


def plot_sndr(args):
    params = model_params(args.params)
    levels = np.concatenate([np.arange(-60.0, -2.9, 3.0), [-2.0, -1.0, 0.0]])
    band = args.cycles // 32
    sndr = []
    for level in levels:
        codes, k = model_record(params, 10 ** (level / 20), args.cycles, args.work)
        sndr.append(sndr_db(codes, k, band))
        print(f"plot_datasheet: {level:+.0f} dBFS: SNDR {sndr[-1]:.1f} dB", flush=True)
    sndr = np.array(sndr)
    best = int(np.argmax(sndr))

    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.plot(levels, sndr, "o-", ms=3, lw=1.0)
    ax.plot(levels, levels - levels[0] + sndr[0], ls=":", color="grey", lw=0.8)
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR in 2 MHz (dB)")
    save(fig, ax, f"SNDR against input level, {args.cycles} points, peak {sndr[best]:.1f} dB at "
         f"{levels[best]:+.0f} dBFS\nmodel, parameters of {args.label or args.params}, {revision()}",
         args.out or "doc/sndr_level.png")


def plot_model_spectrum(args):
    params = model_params(args.params)
    codes, k = model_record(params, 10 ** (-3 / 20), args.cycles, args.work)
    window = np.hanning(len(codes) + 1)[:-1]
    power = np.abs(np.fft.rfft(codes * window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    freq = np.arange(len(power)) * FS / len(codes)
    sndr = sndr_db(codes, k, args.cycles // 32)
    print(f"plot_datasheet: model record of {len(codes)} points, SNDR {sndr:.2f} dB", flush=True)

    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.semilogx(freq[1:] / 1e6, power_db[1:], lw=0.5)
    ax.axvline(BAND / 1e6, color="grey", ls="--", lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB relative to the tone")
    ax.set_ylim(-130, 5)
    save(fig, ax, f"-3 dBFS, {len(codes)} points, Hann: SNDR {sndr:.1f} dB in 2 MHz\n"
         f"model, parameters of {args.label or args.params}, {revision()}",
         args.out or "doc/spectrum_model.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=["ntf", "offsets", "recovery", "sndr", "spectrum"])
    parser.add_argument("--run", help="signoff run folder the curve is read from")
    parser.add_argument("--label", help="the run's name for the title")
    parser.add_argument("--out", help="PNG file")
    parser.add_argument("--tone-freq", type=float, default=5 / 512)
    parser.add_argument("--params", help="params.json of a model run")
    parser.add_argument("--cycles", type=int, default=4096)
    parser.add_argument("--work", default="build/plots", help="folder for the model runs")
    args = parser.parse_args(argv)
    if args.curve in ("offsets", "recovery") and not args.run:
        parser.error(f"{args.curve} needs --run")
    if args.curve in ("sndr", "spectrum") and not args.params:
        parser.error(f"{args.curve} needs --params")
    curves = {"ntf": plot_ntf, "offsets": plot_offsets, "recovery": plot_recovery,
              "sndr": plot_sndr, "spectrum": plot_model_spectrum}
    curves[args.curve](args)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as err:
        sys.exit(f"plot_datasheet: error: {err}")
