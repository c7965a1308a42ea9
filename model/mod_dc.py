# Livaro DC testbench on transistors and model
"""Runs benches/mod_dc.sp at the sign-off corner and sample, prints its DC error and
start-up time, then extracts the model parameters at the same corner and sample, runs
the model from the calibration release with the same DC input and prints how far its
RMS quantizer input lies from the transistors'."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import agreement as agreement_figures
from measure import dc_post, fits
from measure.mod_post import codes_after_release, read_record, release_time
from measure.spectrum import MeasurementError
from model import params as extraction
from model import run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mod_dc.sp"
DC_INPUT = 0.125
LENGTH = 200
CLOCK_DELAY = 1e-9
MODEL_SEED = 20261220
MODEL_RUNS = 8


def log(text):
    print(f"mod_dc: {text}", flush=True)


def inline(path, seen=()):
    """Deck text with every relative .include replaced by the file it names and $ROOT
    by the project's root, as the sign-off does for its own decks."""
    out = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            name = ROOT / match.group(1)
            if name in seen or not name.is_file():
                raise MeasurementError(f"cannot include {match.group(1)}")
            out.extend(inline(name, seen + (name,)).splitlines())
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def transistor_deck(folder, header, netlist):
    body = inline(DECK).splitlines()
    text = "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n"
    path = Path(folder) / "mod_dc.sp"
    path.write_text(text)
    return path


def y_at_edges(folder, vdd, length=LENGTH, period=run.PERIOD, clock_delay=CLOCK_DELAY):
    """INT2 output at the first length rising clock edges after the calibration release."""
    header, data = read_record(Path(folder) / "mod_dc_y.txt")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    if "y_diff" not in columns or "v(rst1)" not in columns:
        raise MeasurementError("the y record lacks y_diff or v(rst1)")
    time = data[:, 0]
    release = release_time(time, columns["v(rst1)"], vdd)
    first = int(np.ceil((release - clock_delay) / period))
    edges = clock_delay + (first + np.arange(length)) * period
    if edges[-1] > time[-1]:
        raise MeasurementError("the y record ends before the last edge")
    return np.interp(edges, time, columns["y_diff"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("no sign-off header or netlist: run under signoff")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    (folder / ".spiceinit").write_text(extraction.SPICEINIT)

    # transistors with the logic, the same deck as before
    deck = transistor_deck(folder, header, netlist)
    log(f"running {deck.name} at {os.environ.get('SIGNOFF_CORNER', '?')}, "
        f"seed {os.environ.get('SIGNOFF_SEED') or 'nominal'}")
    start = os.times()
    proc = subprocess.run(["ngspice", "-b", "-o", "mod_dc.log", deck.name], cwd=folder,
                          capture_output=True, text=True, check=False)
    end = os.times()
    cpu = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    log(f"transistor run took {cpu:.0f} CPU seconds")
    if proc.returncode != 0:
        text = (folder / "mod_dc.log").read_text() if (folder / "mod_dc.log").is_file() else ""
        raise MeasurementError(f"ngspice failed (exit {proc.returncode}):\n"
                               + "\n".join((text + proc.stderr).splitlines()[-20:]))
    log_text = (folder / "mod_dc.log").read_text()
    release = {}
    for name in ("x1_release_mv", "y_release_mv", "int1_offset_mv"):
        release[name] = extraction.printed(log_text, name)
        print(f"{name} = {release[name]:.4f}")
    for name in ("power_mw", "clk_cap_ff"):
        print(f"{name} = {extraction.printed(log_text, name):.4f}")
    dc_post.main(["--record", "mod_dc.txt", "--input", str(DC_INPUT)])
    y_transistors = y_at_edges(folder, vdd)
    record_header, record = read_record(folder / "mod_dc.txt")
    codes_transistors, _ = codes_after_release(record_header, record, run.PERIOD, CLOCK_DELAY,
                                               LENGTH, vdd)

    # model with the parameters of this corner and sample
    values = extraction.extract(folder=folder / "params", sample_mismatch=True,
                                dac_errors="sample", comparators="calibrated")
    # The reset switches can leave the integrator outputs off zero at the release, so
    # the model starts where the transistors were at that instant. The block decks of a
    # sample draw their own devices, so INT1's offset is the one that this run reads
    # across the summing nodes in reset.
    start = {"x1": 1e-3 * release["x1_release_mv"], "y": 1e-3 * release["y_release_mv"]}
    values["vos1"] = 1e-3 * release["int1_offset_mv"]

    # The RMS of y over 200 cycles of this limit cycle moves by about 5 % from one run
    # to the next with the smallest change, so the model's figure pools MODEL_RUNS runs,
    # each with its integrator noise from .noise under its own fixed seed.
    records = [run.simulate(values, run.dc(DC_INPUT), LENGTH, MODEL_SEED + k,
                            folder=folder / "model", start=start) for k in range(MODEL_RUNS)]
    y_model = np.concatenate([record["y"] for record in records])
    np.savetxt(folder / "y_compare.txt",
               np.column_stack([y_transistors, codes_transistors, records[0]["y"], records[0]["code"]]),
               header="y_transistors code_transistors y_model code_model", fmt="%.6e")
    rms_t = np.sqrt(np.mean(y_transistors ** 2))
    rms_m = np.sqrt(np.mean(y_model ** 2))
    log(f"RMS y over {LENGTH} cycles: transistors {1e3 * rms_t:.2f} mV, model {1e3 * rms_m:.2f} mV "
        f"over {MODEL_RUNS} runs")
    log(f"mean y: transistors {1e3 * np.mean(y_transistors):+.2f} mV, model {1e3 * np.mean(y_model):+.2f} mV; "
        f"weighted mean code: transistors {dc_post.weighted_mean(codes_transistors):+.5f}, model "
        f"{np.mean([dc_post.weighted_mean(r['code']) for r in records]):+.5f}")
    agreement = fits.rms_agreement_pct(y_model, np.tile(y_transistors, MODEL_RUNS))
    print(f"rms_agreement_pct = {agreement:.2f}")

    # mean code, mean of y and the distribution of y, model runs pooled
    for name, value in agreement_figures.figures(records, codes_transistors, y_transistors).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, SystemExit) as err:
        if isinstance(err, SystemExit) and not err.code:
            raise
        print(f"mod_dc: error: {err}", file=sys.stderr)
        sys.exit(1)
