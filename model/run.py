# Livaro model driver
"""Compiles model/livaro.sv with Icarus, writes its parameters and stimulus, runs vvp
and reads back one record a clock cycle from the calibration release."""

import math
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.spectrum import LEVELS, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "livaro.sv"
PERIOD = 1.0 / 64e6
FULL_SCALE = 1.0    # volts differential peak at INP/INN
STEPS = 32
BAND_HZ = 2e6

# every parameter the model reads, in SI units
NAMES = (
    "period", "r_in", "r_g", "r_12", "r_b1", "r_0", "c1", "c2", "c_a", "c_0",
    "i_dac1", "i_dac2", "i_dac0",
    "e_dac1_0", "e_dac1_1", "e_dac1_2", "e_dac2_0", "e_dac2_1", "e_dac2_2",
    "e_dac0_0", "e_dac0_1", "e_dac0_2",
    "gain1", "gbw1", "vos1", "gain2", "pole2", "sh_gain", "sh_tau", "sh_delay",
    "trip0", "trip1", "trip2", "cmp_delay", "cmp_pole", "dac1_delay", "dac2_delay", "dac0_delay",
    "noise_rms", "swing", "r_src", "watch_count",
)


@dataclass(frozen=True)
class Part:
    """One stimulus component in full scale; components that overlap add.

    kind is "dc" or "sine"; start and stop are in clock cycles after the release
    (stop None runs to the end); frequency is in Hz and phase in radians.
    """
    kind: str
    level: float
    start: float = 0.0
    stop: float = None
    frequency: float = 0.0
    phase: float = 0.0


def dc(level, start=0.0, stop=None):
    """DC input of level full scale from cycle start to cycle stop."""
    return Part("dc", float(level), float(start), stop)


def sine(amplitude, frequency, phase=0.0, start=0.0, stop=None):
    """Sine of amplitude full scale (peak) and frequency Hz from cycle start to stop."""
    return Part("sine", float(amplitude), float(start), stop, float(frequency), float(phase))


def coherent(target_hz, cycles, period=PERIOD):
    """Odd FFT bin nearest target_hz in a record of cycles, and its frequency in Hz."""
    k = int(round(target_hz * cycles * period))
    if k % 2 == 0:
        k += 1
    return k, k / (cycles * period)


def stimulus_lines(stimulus, cycles, period=PERIOD):
    """Text lines of the stimulus file: kind start stop level freq phase (cycles, volts)."""
    parts = [stimulus] if isinstance(stimulus, Part) else list(stimulus)
    if not parts or len(parts) > 64:
        raise MeasurementError("a stimulus needs 1 to 64 parts")
    lines = []
    for part in parts:
        if not isinstance(part, Part) or part.kind not in ("dc", "sine"):
            raise MeasurementError(f"not a stimulus part: {part!r}")
        stop = cycles + 1.0 if part.stop is None else float(part.stop)
        values = (part.level, part.start, stop, part.frequency, part.phase)
        if not all(math.isfinite(v) for v in values) or stop < part.start:
            raise MeasurementError(f"stimulus part out of range: {part!r}")
        kind = 0 if part.kind == "dc" else 1
        lines.append(f"{kind} {part.start:.9g} {stop:.9g} {part.level * FULL_SCALE:.12g} "
                     f"{part.frequency * period:.12g} {part.phase:.12g}")
    return lines


def design_params():
    """Model parameters from the design values alone (ideal blocks, tt, no mismatch)."""
    values = tomllib.loads((ROOT / "design" / "coefficients.toml").read_text())
    val = values["values"]
    loop = values["loop"]
    ratio = _bank_ratio(val, 4)
    return {
        "period": PERIOD, "r_in": val["r_in"], "r_g": val["r_g"], "r_12": val["r_12"],
        "r_b1": val["r_b1"], "r_0": val["r_0"],
        "c1": val["c1"] * ratio, "c2": val["c2"] * ratio, "c_a": val["c_a"] * ratio,
        "c_0": val["c_0"] * ratio,
        "i_dac1": val["i_dac1"], "i_dac2": val["i_dac2"], "i_dac0": val["i_dac0"],
        **{f"e_dac{d}_{j}": 0.0 for d in (1, 2, 0) for j in range(3)},
        "gain1": 1e4, "gbw1": 1e9, "vos1": 0.0, "gain2": 1e4,
        "pole2": 1.0 / (2 * math.pi * loop["tau_int2"] * PERIOD),
        "sh_gain": 1.0, "sh_tau": loop["tau_sh"] * PERIOD, "sh_delay": 0.0,
        "trip0": -val["v_thr"], "trip1": 0.0, "trip2": val["v_thr"],
        "cmp_delay": 3e-9, "cmp_pole": 1.0 / (2 * math.pi * loop["tau_cmp"] * PERIOD),
        "dac1_delay": 0.0, "dac2_delay": 0.0, "dac0_delay": 0.0,
        "noise_rms": 0.0, "swing": 1.7, "r_src": 0.0,
        "watch_count": values["figures"]["watch_count"],
    }


def _bank_ratio(values, code):
    parts = (values["bank_w0"], values["bank_w1"], values["bank_w2"])
    return values["bank_min"] * (1 + sum(w * (1 - ((code >> k) & 1)) for k, w in enumerate(parts)))


def compile_model(folder):
    """Compile the model into folder once; returns the vvp image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "livaro_model.vvp"
    if not image.is_file() or image.stat().st_mtime < SOURCE.stat().st_mtime:
        run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(SOURCE)],
                             capture_output=True, text=True, check=False)
        if run.returncode != 0:
            raise MeasurementError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return image


def read_records(path, cycles):
    """Per-cycle records: n, code (0..3), y, x1, watch, y_cmp; raises on a short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no model record at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 6:
            raise MeasurementError(f"model record line {number} is garbled: {line!r}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as err:
            raise MeasurementError(f"model record line {number} is garbled: {line!r}") from err
    data = np.array(rows)
    if len(data) != cycles:
        raise MeasurementError(f"model record holds {len(data)} cycles, not {cycles}")
    if not np.all(np.isfinite(data)) or not np.array_equal(data[:, 0], np.arange(cycles)):
        raise MeasurementError("model record is not one finite line a cycle")
    return data


def simulate(params, stimulus, cycles, seed, folder="build/model", linear=False, steps=STEPS,
             start=None):
    """Run the model from the calibration release for cycles clock cycles.

    params: dict of model parameters (model.params.extract(...) or design_params()),
        with every name of NAMES in SI units.
    stimulus: a Part or a list of Parts (dc, sine), in full scale (1.0 V differential
        peak at INP/INN); parts that overlap add.
    cycles: number of sampling instants recorded, from the first after the release.
    seed: integer seed of the integrator noise sequence.
    folder: run folder for the compiled model, stimulus and record.
    linear: True replaces the comparators by a linear gain of 1/V_Q on the voltage
        they decide on (y through their input pole) into the DACs, for the STF; the
        recorded codes are still the comparators' decisions.
    steps: integration sub-steps a clock period (even).
    start: optional dict with x1 and y, the integrator outputs at the release in V
        differential (both zero when not given).

    Returns a dict of numpy arrays, one value a cycle: code (quantizer level in full
    scale, -1 to 1), y (INT2 output at the sampling instant, V differential), y_cmp
    (y through the comparators' input pole, what they decide on), x1 (INT1 output,
    V differential) and watch (1 where a watch reset was active).
    """
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    if cycles < 1 or steps < 2 or steps % 2:
        raise MeasurementError("cycles must be positive and steps even")
    folder = Path(folder).resolve()
    image = compile_model(folder)
    stim = folder / "stimulus.txt"
    record = folder / "record.txt"
    stim.write_text("\n".join(stimulus_lines(stimulus, cycles, params["period"])) + "\n")
    if record.exists():
        record.unlink()
    args = [f"+{name}={float(params[name]):.12g}" for name in NAMES if name != "watch_count"]
    args += [f"+watch_count={int(params['watch_count'])}", f"+cycles={int(cycles)}",
             f"+seed={int(seed)}", f"+linear={1 if linear else 0}", f"+steps={int(steps)}",
             f"+stimulus={stim.resolve()}", f"+record={record.resolve()}"]
    if start:
        args += [f"+x1_init={float(start['x1']):.9g}", f"+y_init={float(start['y']):.9g}"]
    run = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True,
                         check=False, cwd=folder)
    if run.returncode != 0 or "livaro_model:" in run.stdout:
        raise MeasurementError(f"vvp failed:\n{run.stdout}{run.stderr}")
    data = read_records(record, cycles)
    return {
        "code": LEVELS[data[:, 1].astype(int)],
        "y": data[:, 2],
        "y_cmp": data[:, 5],
        "x1": data[:, 3],
        "watch": data[:, 4].astype(int),
    }
