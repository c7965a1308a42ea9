# Livaro model testbench
"""Extracts the model parameters at the sign-off corner, then prints the peak SNDR at
-3 dBFS and the STF peaking of the real-number model. With --two-tone PARAMS_JSON
FOLDER it prints instead the two-tone figures of the transistor run stf_tran for the
parameters of an earlier model run."""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from measure.spectrum import MeasurementError, sndr_db
from measure.stf_post import stf_ratio_db
from model import params as extraction
from model import run

SNDR_CYCLES = 8192
SNDR_SEED = 20261220
AMPLITUDE = 10 ** (-3 / 20)
STF_CYCLES = 1024
STF_SETTLE = 256
STF_AMPLITUDE = 0.02
BAND_BINS = SNDR_CYCLES // 32
TWO_TONE_CYCLES = 768
TWO_TONE_LEVEL = 10 ** (-14 / 20)
TWO_TONE_IN = 7
TWO_TONE_OUT = (85, 91, 97)
TWO_TONE_SEEDS = (1, 2, 3, 4)


def log(text):
    print(f"model bench: {text}", flush=True)


def stf_bins(cycles=STF_CYCLES):
    """Tone bins of the STF record: every sixth bin in band, then every 20th to near fs/2."""
    band = cycles // 32
    inside = list(range(3, band, 6))
    outside = list(range(band + 9, cycles // 2 - 5, 20))
    return np.array(inside + outside), band


def stf_peaking_db(y, bins, band, amplitude, v_q):
    """STF peak above its in-band mean, from a linear-mode record of the quantizer
    input y (y_cmp of the model) and its tones.

    y holds a whole number of periods of every tone, so a plain FFT reads each tone
    exactly; the STF of a tone is |Y| / V_Q over the input amplitude.
    """
    y = np.asarray(y, dtype=float)
    bins = np.asarray(bins)
    if y.ndim != 1 or len(y) < 64 or not np.all(np.isfinite(y)):
        raise MeasurementError("STF record too short or not finite")
    if np.any(bins >= len(y) // 2) or np.any(bins < 1) or not np.any(bins <= band):
        raise MeasurementError("STF tones outside the record or none in band")
    spectrum = np.abs(np.fft.rfft(y)) * 2 / len(y)
    gain_db = 20 * np.log10(spectrum[bins] / v_q / amplitude)
    return float(np.max(gain_db) - np.mean(gain_db[bins <= band])), gain_db


def two_tone_db(values, bin_out, folder, seeds=TWO_TONE_SEEDS):
    """The out-of-band tone over the in-band tone, as the transistor run stf_tran reads
    it, on the model with its integrator noise: mean over the seeds in dB, and each."""
    period = values["period"]
    tones = [run.sine(TWO_TONE_LEVEL, k / (TWO_TONE_CYCLES * period)) for k in (TWO_TONE_IN, bin_out)]
    each = []
    for seed in seeds:
        record = run.simulate(values, tones, TWO_TONE_CYCLES, seed, folder=folder)
        each.append(stf_ratio_db(record["code"], TWO_TONE_IN, bin_out))
    return float(np.mean(each)), each


def two_tone(params_json, folder):
    """Prints the model's two-tone figures for the parameters of a model run."""
    values = json.loads(Path(params_json).read_text())
    for bin_out in TWO_TONE_OUT:
        mean, each = two_tone_db(values, bin_out, Path(folder) / f"two_tone_{bin_out}")
        log(f"two tones at bins {TWO_TONE_IN} and {bin_out}: " + " ".join(f"{x:.2f}" for x in each) + " dB")
        print(f"stf_model_{bin_out}_db = {mean:.2f}")
    return 0


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--two-tone":
        return two_tone(sys.argv[2], sys.argv[3])
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model/bench"))
    start = os.times()
    values = extraction.extract(folder=folder, dac_errors="3sigma", comparators="calibrated")
    figures = values["figures"]
    for key in ("rc_code", "gain1_db", "gbw1_mhz", "gain2_db", "pole2_mhz", "sh_gain_error_pct",
                "sh_tau_ns", "sh_delay_ns", "cmp_delay_ns", "sigma_dac1_pct", "noise_nv",
                "k1", "k2", "k0", "g", "b1", "a"):
        log(f"{key} {figures[key]:.4g}")
    log("trip points after calibration (mV): "
        + " ".join(f"{1e3 * values[f'trip{k}']:.2f}" for k in range(3)))

    # -3 dBFS tone near a third of the band, with .noise integrator noise and 3-sigma DAC units
    bin_tone, freq = run.coherent(run.BAND_HZ / 3, SNDR_CYCLES)
    log(f"SNDR record: {SNDR_CYCLES} cycles, tone at bin {bin_tone} ({freq / 1e3:.1f} kHz)")
    wall = time.time()
    record = run.simulate(values, run.sine(AMPLITUDE, freq), SNDR_CYCLES, SNDR_SEED,
                          folder=folder / "sndr")
    log(f"model run took {time.time() - wall:.1f} s; {int(record['watch'].sum())} watch resets")
    # a watch reset on a valid tone is a fault of the loop, judged by its own row, and
    # the SNDR is read with it
    resets = int(record["watch"].sum())
    sndr = sndr_db(record["code"], bin_tone, BAND_BINS)

    # STF with the comparators replaced by their linear gain, many tones at once, read
    # on what the comparators decide on
    bins, band = stf_bins()
    tones = [run.sine(STF_AMPLITUDE, k / (STF_CYCLES * run.PERIOD)) for k in bins]
    linear = run.simulate({**values, "noise_rms": 0.0}, tones, STF_CYCLES + STF_SETTLE, SNDR_SEED,
                          folder=folder / "stf", linear=True)
    peak, gain_db = stf_peaking_db(linear["y_cmp"][STF_SETTLE:], bins, band, STF_AMPLITUDE,
                                   figures["v_q"])
    worst = bins[int(np.argmax(gain_db))]
    log(f"STF at {worst / STF_CYCLES:.3f} fs is {np.max(gain_db):.2f} dB, in band "
        f"{np.mean(gain_db[bins <= band]):.2f} dB")

    end = os.times()
    cpu = (end.user - start.user) + (end.system - start.system) + \
          (end.children_user - start.children_user) + (end.children_system - start.children_system)
    log(f"{cpu:.1f} CPU seconds in all")
    print(f"sndr_db = {sndr:.2f}")
    print(f"watch_resets_on_tone = {resets}")
    print(f"stf_peak_db = {peak:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"model bench: error: {err}", file=sys.stderr)
        sys.exit(1)
