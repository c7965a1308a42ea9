# RC tuning record post-processing
"""Reads the record of the rctune testbench, takes the tuned code at the step, reads
R_in from its current into a held node and the C1 bank from the charge that a step on
its bottom plate draws from its held top plate, and prints the code and the residual
of R_in*C1 against the design r_in*c1."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.mod_post import read_record
from measure.spectrum import MeasurementError


def design_values(path, names):
    """Read .param values from a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no design values at {path}")
    found = {}
    for match in re.finditer(r"(\w+)=([-+0-9.eE]+)", path.read_text()):
        found[match.group(1)] = float(match.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return [found[n] for n in names]


def code_at(time, bits, when, vdd):
    """Unsigned code of logic waves (MSB first) at time when."""
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"time {when:.4e} s is outside the record")
    code = 0
    for wave in bits:
        level = np.interp(when, time, wave)
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise MeasurementError(f"code bit at {level:.3f} V is not a logic level")
        code = 2 * code + int(level > vdd / 2)
    return code


def window_mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start:.4e} and {stop:.4e} s")
    return float(np.mean(wave[inside]))


def resistance(time, drive, held, current, start, stop):
    """Resistor from the mean voltage across it and the mean current into the held end."""
    volts = window_mean(time, drive - held, start, stop)
    amps = window_mean(time, current, start, stop)
    if volts <= 0 or amps <= 0:
        raise MeasurementError(f"resistor reads {volts:.4e} V and {amps:.4e} A; both must be positive")
    return volts / amps


def step_capacitance(time, bottom, current, step, settle):
    """Capacitor from the charge into its held top plate over a step of its bottom plate."""
    before = float(np.interp(step - 1e-9, time, bottom))
    after = float(np.interp(step + settle, time, bottom))
    swing = after - before
    if swing < 0.05:
        raise MeasurementError(f"bottom-plate step of {swing:.4f} V is too small or reversed")
    inside = (time >= step - 1e-9) & (time <= step + settle)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few samples across the step")
    charge = float(np.trapezoid(current[inside], time[inside]))
    if charge <= 0:
        raise MeasurementError(f"step drew {charge:.4e} C; the top plate must give charge")
    return charge / swing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="rctune.txt")
    parser.add_argument("--values", default="cells/values.spice")
    parser.add_argument("--step", type=float, required=True, help="step time in s")
    parser.add_argument("--settle", type=float, default=50e-9, help="charge window after the step starts, in s")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    r_in, c1 = design_values(args.values, ["r_in", "c1"])
    print(f"rc_post: reading {folder / args.record}, design r_in*c1 {r_in * c1 * 1e9:.3f} ns", flush=True)
    header, data = read_record(folder / args.record)
    cols = {name: data[:, k] for k, name in enumerate(header)}
    names = ["v(rc2)", "v(rc1)", "v(rc0)", "v(rdrive)", "v(rsum)", "i(vrsum)", "v(bot)", "i(vtop)"]
    missing = [n for n in names if n not in cols]
    if missing:
        raise MeasurementError(f"record lacks {', '.join(missing)}")
    time = data[:, 0]

    code = code_at(time, [cols["v(rc2)"], cols["v(rc1)"], cols["v(rc0)"]], args.step, vdd)
    res = resistance(time, cols["v(rdrive)"], cols["v(rsum)"], cols["i(vrsum)"],
                     args.step - 10e-9, args.step - 1e-9)
    cap = step_capacitance(time, cols["v(bot)"], cols["i(vtop)"], args.step, args.settle)
    tau = res * cap
    residual = 100.0 * abs(tau / (r_in * c1) - 1.0)
    print(f"rc_post: code {code}, R_in {res / 1e3:.3f} kohm, C1 bank {cap * 1e12:.4f} pF", flush=True)
    print(f"rc_code = {code}")
    print(f"rc_r_kohm = {res / 1e3:.4f}")
    print(f"rc_c_pf = {cap * 1e12:.5f}")
    print(f"rc_tau_ns = {tau * 1e9:.4f}")
    print(f"rc_residual_pct = {residual:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"rc_post: error: {err}", file=sys.stderr)
        sys.exit(1)
