# Livaro model parameters from block simulations
"""Runs the short block testbenches of model/decks at one corner through the sign-off's
header and netlist and turns their records into the parameters of model/livaro.sv."""

import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from measure import fits
from measure.spectrum import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
sys.path.insert(0, str(ROOT / "design"))
from rcbank import Bank  # noqa: E402

PERIOD = 1.0 / 64e6
BAND = 2e6
DAC_SETS = 8
DC_PATH = 1e6
# every testbench drives INP and INN through 100 ohm a side
SOURCE_OHMS = 100.0
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")


def log(text):
    print(f"params: {text}", flush=True)


def design():
    """Design values and the tuning bank of design/coefficients.toml."""
    coeffs = tomllib.loads((ROOT / "design" / "coefficients.toml").read_text())
    values = coeffs["values"]
    bank = Bank(step=1.105, c_min=values["bank_min"], threshold=coeffs["figures"]["rc_threshold"])
    weights = (values["bank_w0"], values["bank_w1"], values["bank_w2"])
    if not np.allclose(bank.weights, weights, rtol=1e-3):
        raise MeasurementError("the bank weights of the design differ from the bank's own")
    return coeffs, bank


class Runner:
    """Writes and runs the decks of one extraction in one folder."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        text = self.netlist.read_text()
        if "xc0_dp" in text:
            self.nodes = {f"{{D{s}{k}}}": f"xq.xc{k}_d{s.lower()}" for s in "PN" for k in range(3)}
        else:
            self.nodes = {f"{{D{s}{k}}}": f"xq.xc{k}.d{s.lower()}" for s in "PN" for k in range(3)}
        self.seconds = 0.0

    def deck(self, name, body, mismatch=False, nominal=False):
        includes = [f".include {self.header}"]
        if mismatch:
            includes.append(".param mc_mm_switch=1")
        if nominal:
            includes.append(".param mc_mm_switch=0")
        includes.append(f".include {self.netlist}")
        for cell in ("cells/values.spice", "cells/int1.spice", "cells/int2.spice", "cells/sh.spice"):
            includes.append(f".include {ROOT / cell}")
        lines = body.splitlines()
        text = "\n".join([lines[0], *includes, *lines[1:]]) + "\n"
        text = text.replace("{VDD}", f"{self.vdd:g}").replace("{RDC}", f"{DC_PATH:g}")
        for key, node in self.nodes.items():
            text = text.replace(key, node)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, name, body, mismatch=False, nominal=False):
        """Run one deck; returns its log text, or raises when ngspice fails. nominal
        switches the mismatch off even where the header of a sample switches it on."""
        deck = self.deck(name, body, mismatch, nominal)
        log_path = self.folder / f"{name}.log"
        start = os.times()
        proc = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck.name], cwd=self.folder,
                              capture_output=True, text=True, check=False)
        end = os.times()
        seconds = (end.children_user - start.children_user) + (end.children_system - start.children_system)
        self.seconds += seconds
        log(f"{name} took {seconds:.1f} CPU seconds")
        text = log_path.read_text() if log_path.is_file() else ""
        if proc.returncode != 0 or f"{name}_done = 1" not in text:
            tail = "\n".join((text + proc.stdout + proc.stderr).splitlines()[-30:])
            raise MeasurementError(f"ngspice failed on {name} (exit {proc.returncode}):\n{tail}")
        return text

    def record(self, name):
        """Columns of a wrdata record by name; the first is the sweep axis."""
        path = self.folder / name
        if not path.is_file():
            raise MeasurementError(f"no record {name}")
        lines = path.read_text().split("\n")
        header = lines[0].split()
        try:
            data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
        except ValueError as err:
            raise MeasurementError(f"record {name} has an unreadable line") from err
        if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 3:
            raise MeasurementError(f"record {name} is empty or ragged")
        columns = {}
        for k, key in enumerate(header):
            if key not in columns:
                columns[key] = data[:, k]
        return data[:, 0], columns


def printed(text, name):
    """A value that ngspice printed as 'name = number'."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"the log prints no {name}")
    return float(match.group(1))


def amplifiers(runner, coeffs):
    """Resistors, capacitors at bank code 4, op-amp gain and GBW, INT2's pole."""
    text = runner.run("amps", (DECKS / "amps.sp").read_text())
    out = {name: printed(text, name) for name in ("r_in", "r_g", "r_12", "r_b1", "r_0")}
    x1_cm, y_cm, vcm, x1_dm, y_dm = (printed(text, n) for n in ("x1_cm", "y_cm", "vcm_v", "x1_dm", "y_dm"))
    if abs(x1_cm - vcm) > 0.1 or abs(y_cm - vcm) > 0.1 or abs(x1_dm) > 0.25 or abs(y_dm) > 0.25:
        raise MeasurementError(f"integrator outputs off their operating point: x1 {x1_cm:.3f} V "
                               f"({x1_dm:+.3f} V differential), y {y_cm:.3f} V ({y_dm:+.3f} V), "
                               f"vcm {vcm:.3f} V")

    # INT1's input offset from x1 across the DC path, with its inputs at VCM
    out["vos1"] = x1_dm / (1.0 + DC_PATH * (1.0 / out["r_in"] + 1.0 / out["r_g"]))

    # capacitors straight from their banks, because a reading through the integrators
    # carries the op-amps' finite loop gain, which the model applies on its own
    text = runner.run("caps", (DECKS / "caps.sp").read_text())
    out["c1_code4"], out["c2_code4"], out["c_a_code4"], out["c_0_code4"] = (
        printed(text, name) for name in ("cap1", "cap2", "cap_a", "cap_0"))

    # INT1's integrating gain against the bank's reading
    freq, cols = runner.record("ac_int1.txt")
    out["c1_in_loop"] = fits.leaky_integrator_capacitance(freq, cols["hm"], out["r_in"], DC_PATH, 1e6)

    # INT2's closed-loop pole from the C_a path, the DC path's high-pass taken out
    corner = 1.0 / (2 * np.pi * DC_PATH * out["c2_code4"])
    freq, cols = runner.record("ac_sh.txt")
    _, out["pole2"] = fits.pole_frequency(freq, fits.unleak(freq, cols["hm"], corner), 1e6)
    freq, cols = runner.record("ac_ota1.txt")
    out["gain1"], out["gbw1"] = fits.gain_and_gbw(freq, cols["hm"])
    freq, cols = runner.record("ac_ota2.txt")
    out["gain2"], out["gbw2"] = fits.gain_and_gbw(freq, cols["hm"])
    return out


def noise(runner, r_in):
    """INT1's input-referred noise density over the band, and a check that the
    res_high_po resistors make their thermal noise."""
    runner.run("noise", (DECKS / "noise.sp").read_text())
    freq, cols = runner.record("noise.txt")
    density = fits.band_density(freq, cols["inoise_spectrum"], 10e3, BAND)
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    floor = math.sqrt(4 * 1.380649e-23 * kelvin * 2 * r_in)
    if density < 0.9 * floor:
        raise MeasurementError(f"INT1 input noise {density * 1e9:.1f} nV/rtHz is below the "
                               f"{floor * 1e9:.1f} nV/rtHz of R_in alone: the resistors make no noise")
    return density, floor


def sample_hold(runner):
    """Held value against the input, slave closing delay and slave settling constant."""
    runner.run("sh", (DECKS / "sh.sp").read_text())
    time_axis, cols = runner.record("sh.txt")
    out = cols["v(outp)"] - cols["v(outn)"]
    inp = cols["v(inp)"] - cols["v(inn)"]
    half = runner.vdd / 2
    gains, delays, taus = [], [], []
    for n in (1, 2, 3):
        edge = fits.edge_time(time_axis, cols["v(clk)"], half, (n - 0.2) * PERIOD)
        slave = fits.edge_time(time_axis, cols["v(xsh.s)"], half, edge)
        sampled = np.interp(edge, time_axis, inp)
        end = edge + PERIOD / 2 - 0.1e-9
        tracked = np.interp(end, time_axis, out)
        # the held value includes the charge the slave switch leaves as it opens
        gains.append(np.interp(edge + PERIOD - 0.2e-9, time_axis, out) / sampled)
        delays.append(slave - edge)
        taus.append(fits.approach_time(time_axis, out, slave, end, tracked))
    return {"sh_gain": float(np.mean(gains)), "sh_delay": float(np.mean(delays)),
            "sh_tau": float(np.median(taus))}


STEP_V = 4e-3


def retime(runner):
    """Delay of each DAC's output current, from a falling clock edge to the middle of
    the current step that the retimed code makes, mean of both edges."""
    runner.run("retime", (DECKS / "retime.sp").read_text())
    time_axis, cols = runner.record("retime.txt")
    level = runner.vdd / 2
    delays = {}
    for dac in "120":
        wave = cols[f"dac{dac}"]
        settled = [float(np.interp(t * PERIOD, time_axis, wave)) for t in (2.4, 5.4, 7.9)]
        if not (settled[1] - settled[0]) * (settled[2] - settled[1]) < 0:
            raise MeasurementError(f"DAC{dac} current does not step back and forth with the code")
        times = []
        for after, before, final in ((2.4, settled[0], settled[1]), (5.4, settled[1], settled[2])):
            sign = np.sign(final - before)
            step = fits.edge_time(time_axis, sign * wave, sign * (before + final) / 2, after * PERIOD)
            edge = fits.edge_time(time_axis, cols["v(clk)"], level, step - PERIOD / 2, rising=False)
            times.append(step - edge)
        delays[dac] = float(np.mean(times))
        if delays[dac] > PERIOD / 2:
            raise MeasurementError(f"DAC{dac} current steps {delays[dac] * 1e9:.2f} ns after the edge")
    return delays


def quantizer_ops(v_thr):
    """Control lines of the comparator operating points: each comparator near its own
    threshold with the thresholds in place, then all three at their taps in calibration
    at code 16, code 17 and code 16 with the half step."""
    lines = []
    probe = ["let p0 = v({DP0}) - v({DN0})", "let p1 = v({DP1}) - v({DN1})",
             "let p2 = v({DP2}) - v({DN2})"]

    def point(level, name):
        lines.extend([f"alter @vyd[dc] = {level:.6g}", "op", *probe, f"print p0 p1 p2 > {name}"])

    for k, level in enumerate((-v_thr, 0.0, v_thr)):
        point(level, f"q_run{k}a.txt")
        point(level + STEP_V, f"q_run{k}b.txt")
    lines.append("alter @vcal[dc] = {VDD}")
    point(0.0, "q_cal_a.txt")
    point(STEP_V, "q_cal_b.txt")
    lines += ["alter @vt00[dc] = {VDD}", "alter @vt10[dc] = {VDD}", "alter @vt20[dc] = {VDD}"]
    point(0.0, "q_code17.txt")
    lines += ["alter @vt00[dc] = 0", "alter @vt10[dc] = 0", "alter @vt20[dc] = 0",
              "alter @vhalf[dc] = {VDD}"]
    point(0.0, "q_half.txt")
    return "\n".join(lines)


def trim_search(offset, step, half):
    """Code that the logic's search leaves in one comparator's trim, and the offset
    that remains with the half step off.

    The trip point moves by step a code from offset at code 16, and by half while
    the half step is on. The search keeps a bit while the comparator reads its own
    tap (0 V) as above its trip point.
    """
    def trip(code, with_half):
        return offset + (code - 16) * step + with_half * half
    code = 16
    for bit in (4, 3, 2, 1, 0):
        code |= 1 << bit
        if not 0.0 > trip(code, 1):
            code &= ~(1 << bit)
    return code, trip(code, 0)


def preamp_outputs(path):
    """p0, p1 and p2 (preamp output differences) from one print file."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    out = []
    for k in range(3):
        match = re.search(rf"^p{k}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise MeasurementError(f"{Path(path).name} lacks p{k}")
        out.append(float(match.group(1)))
    return np.array(out)


def quantizer(runner, mismatch, v_thr):
    """Trip points with the thresholds in place, offsets and trim steps in calibration,
    the calibrated trip points after the logic's search, and the delay at 1 mV.

    Each trip point is the zero of the preamp output, found from two operating points
    4 mV apart; the degenerated preamp is linear well beyond that.
    """
    body = (DECKS / "quant.sp").read_text().replace("{OPS}", quantizer_ops(v_thr))
    runner.run("quant", body, mismatch=mismatch)
    folder = runner.folder
    trips = []
    for k, level in enumerate((-v_thr, 0.0, v_thr)):
        low = preamp_outputs(folder / f"q_run{k}a.txt")[k]
        high = preamp_outputs(folder / f"q_run{k}b.txt")[k]
        trips.append(fits.linear_zero(level, low, level + STEP_V, high))
    cal_a = preamp_outputs(folder / "q_cal_a.txt")
    cal_b = preamp_outputs(folder / "q_cal_b.txt")
    code17 = preamp_outputs(folder / "q_code17.txt")
    half = preamp_outputs(folder / "q_half.txt")
    offsets, steps, halves = [], [], []
    for k in range(3):
        offsets.append(fits.linear_zero(0.0, cal_a[k], STEP_V, cal_b[k]))
        gain = (cal_b[k] - cal_a[k]) / STEP_V
        steps.append(-(code17[k] - cal_a[k]) / gain)
        halves.append(-(half[k] - cal_a[k]) / gain)

    calibrated, residual = [], []
    for k in range(3):
        code, left = trim_search(offsets[k], steps[k], halves[k])
        residual.append(left)
        calibrated.append(trips[k] + (code - 16) * steps[k])

    freq, cols = runner.record("q_ac.txt")
    _, preamp_pole = fits.pole_frequency(freq, cols["pm"], 1e6)

    # The delay deck is a netlist of its own, so under mismatch it draws devices of its
    # own, on which the sample's trip point can lie more than 1 mV away and the
    # comparator then never decides. The delay is taken on the nominal comparator.
    runner.run("quant", body, nominal=True)
    low = preamp_outputs(folder / "q_run1a.txt")[1]
    high = preamp_outputs(folder / "q_run1b.txt")[1]
    delay_trip = fits.linear_zero(0.0, low, STEP_V, high)
    body = (DECKS / "qdelay.sp").read_text().replace("{TRIP}", f"{delay_trip + 1e-3:.6g}")
    runner.run("qdelay", body, nominal=True)
    time_axis, cols = runner.record("q_delay.txt")
    level = runner.vdd / 2
    edge = fits.edge_time(time_axis, cols["v(clk)"], level, 12.5e-9)
    delay = fits.edge_time(time_axis, cols["v(q1)"], level, edge) - edge

    # The comparators see y late by the preamp's pole less the latch's own aperture,
    # and each decision starts from the preamp reset of the one before. The lag is
    # therefore taken from clocked decisions on a ramp, not from the preamp's .ac.
    body = (DECKS / "qlag.sp").read_text().replace("{TRIP}", f"{delay_trip:.6g}")
    text = runner.run("qlag", body, nominal=True)
    lag, span = printed(text, "lag"), printed(text, "lag_span")
    if not printed(text, "lag_low") + span < lag < printed(text, "lag_high") - span or span > 50e-12:
        raise MeasurementError(f"comparator lag {lag * 1e9:.3f} ns is outside the bisection's bracket")
    return {"trips": trips, "offsets": offsets, "trim_steps": steps, "half_steps": halves,
            "calibrated": calibrated, "residual": residual, "cmp_delay": delay,
            "cmp_pole": 1.0 / (2 * np.pi * lag), "cmp_lag": lag, "preamp_pole": preamp_pole}


def dac_deck(sets):
    """Deck text of sets copies of the bias cell, each feeding DAC1, DAC2 and DAC0."""
    lines = ["* Livaro model parameters: DAC unit currents over mismatch draws", "",
             "* supplies and the code lines, every unit steered to outp",
             "vdd vdd 0 {vdd}", "vcmr cmr 0 {vdd/2}",
             "vd2 d2 0 {vdd}", "vd1 d1 0 {vdd}", "vd0 d0 0 {vdd}",
             "vdb2 db2 0 0", "vdb1 db1 0 0", "vdb0 db0 0 0", "vdump dump 0 0", "",
             "* each set has its own reference resistor, bias cell and three DACs"]
    for s in range(sets):
        lines += [f"vref{s} vref{s} 0 0.5", f"vrm{s} vref{s} vrr{s} 0",
                  f"xrref{s} vrr{s} 0 0 sky130_fd_pr__res_high_po w=1 l=76",
                  f"firef{s} iref{s} 0 vrm{s} 1",
                  f"xbias{s} iref{s} ii1{s} ii2{s} ish{s} iq{s} ib1{s} ib2{s} ib0{s} irc{s} vcm{s} vdd 0 bias"]
        for dac, iu in (("1", "i_dac1"), ("2", "i_dac2"), ("0", "i_dac0")):
            lines += [f"vp{dac}_{s} cmr p{dac}_{s} 0", f"vn{dac}_{s} cmr n{dac}_{s} 0",
                      f"xdac{dac}_{s} d2 d1 d0 db2 db1 db0 dump p{dac}_{s} n{dac}_{s} ib{dac}{s} vdd 0 dac iu={{{iu}}}"]
    currents = " ".join(f"i(vp{d}_{s}) i(vn{d}_{s})" for s in range(sets) for d in "120")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "* code 111, then each unit turned over in turn"]
    for label, bit in (("all", None), ("u0", "0"), ("u1", "1"), ("u2", "2")):
        if bit is not None:
            lines += [f"alter @vd{bit}[dc] = 0", f"alter @vdb{bit}[dc] = {{VDD}}"]
        lines += ["op", f"print {currents} > dac_{label}.txt"]
        if bit is not None:
            lines += [f"alter @vd{bit}[dc] = {{VDD}}", f"alter @vdb{bit}[dc] = 0"]
    lines += ["echo dac_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(path, sets):
    """Differential currents (outp - outn) of each DAC from a print file, [dac][set]."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    values = {}
    for match in re.finditer(r"i\((v[pn][120]_\d+)\)\s*=\s*([-+0-9.eE]+)", text):
        values[match.group(1)] = float(match.group(2))
    out = np.zeros((3, sets))
    for j, dac in enumerate("120"):
        for s in range(sets):
            try:
                out[j, s] = values[f"vp{dac}_{s}"] - values[f"vn{dac}_{s}"]
            except KeyError as err:
                raise MeasurementError(f"{path} lacks the current of {err}") from err
    return out


def dacs(runner, sets=DAC_SETS):
    """Mean unit current and unit sigma of DAC1, DAC2 and DAC0 over mismatch draws,
    and the relative errors of the three units of the first set."""
    runner.run("dac", dac_deck(sets), mismatch=True)
    full = read_currents(runner.folder / "dac_all.txt", sets)
    turned = np.array([read_currents(runner.folder / f"dac_u{j}.txt", sets) for j in range(3)])
    units = fits.unit_currents(full, turned)          # [unit][dac][set]
    out = {}
    for j, dac in enumerate("120"):
        per = units[:, j, :]
        relative = per / per.mean(axis=0) - 1.0
        sigma = float(np.sqrt(np.sum(relative ** 2) / (per.size - per.shape[1])))
        out[f"i_dac{dac}"] = float(per.mean())
        out[f"sigma_dac{dac}"] = sigma
        out[f"units_dac{dac}"] = [float(x) for x in relative[:, 0]]
    return out


def output_swing(vdd):
    """Differential output swing of the integrator op-amps.

    This one is estimated, not simulated: each output stage reaches within about 50 mV
    of either rail, as the transistor overload record at tt shows (y at 1.7 V
    differential on a 1.8 V supply).
    """
    return vdd - 0.1


def extract(folder=None, header=None, netlist=None, sample_mismatch=None, dac_errors="3sigma",
            comparators="calibrated"):
    """Every parameter of the model at the corner of the sign-off run.

    folder, header, netlist: the run folder and the sign-off's header and cells files
        (default $SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST); the netlist must
        hold ota, bias, dac, capbank, retime and quantizer.
    sample_mismatch: True when the header draws a mismatch sample (mod_dc); the
        comparator deck then keeps the header's draw. None reads $SIGNOFF_SEED.
    dac_errors: "3sigma" gives the units of each DAC +3, 0 and -3 unit sigma (the sndr
        row); "sample" gives them the errors of the first drawn set; "none" zero.
    comparators: "calibrated" places each trip point after the logic's trim search,
        "raw" leaves the trims at code 16 (before calibration).

    Returns a dict with every model parameter (model.run.NAMES) and "figures", a dict
    of the extracted block figures for the log and the datasheet.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "build/model/params"))
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("no sign-off header or netlist: run under signoff")
    if sample_mismatch is None:
        sample_mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    if dac_errors not in ("3sigma", "sample", "none") or comparators not in ("calibrated", "raw"):
        raise MeasurementError("unknown dac_errors or comparators choice")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    coeffs, bank = design()
    values = coeffs["values"]
    runner = Runner(folder, header, netlist, vdd)
    wall = time.time()

    amps = amplifiers(runner, coeffs)
    density, floor = noise(runner, amps["r_in"])
    sh = sample_hold(runner)
    # the comparators always carry a drawn mismatch; in a sample it is the header's own
    quant = quantizer(runner, not sample_mismatch, values["v_thr"])
    dac = dacs(runner)
    dac_delay = retime(runner)

    # tune the bank on the corner's raw R*C as the logic does
    ratio4 = bank.ratio(4)
    rc_raw = amps["r_in"] * amps["c1_code4"] / ratio4 / (values["r_in"] * values["c1"])
    code = bank.search(rc_raw)
    scale = bank.ratio(code) / ratio4

    trips = quant["calibrated"] if comparators == "calibrated" else quant["trips"]
    params = {
        "period": PERIOD,
        "r_in": amps["r_in"], "r_g": amps["r_g"], "r_12": amps["r_12"], "r_b1": amps["r_b1"],
        "r_0": amps["r_0"],
        "c1": amps["c1_code4"] * scale, "c2": amps["c2_code4"] * scale,
        "c_a": amps["c_a_code4"] * scale, "c_0": amps["c_0_code4"] * scale,
        "i_dac1": dac["i_dac1"], "i_dac2": dac["i_dac2"], "i_dac0": dac["i_dac0"],
        "gain1": amps["gain1"], "gbw1": amps["gbw1"], "vos1": amps["vos1"], "gain2": amps["gain2"],
        "pole2": amps["pole2"],
        "sh_gain": sh["sh_gain"], "sh_tau": sh["sh_tau"], "sh_delay": sh["sh_delay"],
        "trip0": trips[0], "trip1": trips[1], "trip2": trips[2],
        "cmp_delay": quant["cmp_delay"], "cmp_pole": quant["cmp_pole"],
        "dac1_delay": dac_delay["1"], "dac2_delay": dac_delay["2"], "dac0_delay": dac_delay["0"],
        "noise_rms": density * math.sqrt(0.5 / PERIOD),
        "swing": output_swing(vdd), "r_src": SOURCE_OHMS,
        "watch_count": int(coeffs["figures"]["watch_count"]),
    }
    for dac_name in "120":
        sigma = dac[f"sigma_dac{dac_name}"]
        if dac_errors == "3sigma":
            errors = (3 * sigma, 0.0, -3 * sigma)
        elif dac_errors == "sample":
            errors = dac[f"units_dac{dac_name}"]
        else:
            errors = (0.0, 0.0, 0.0)
        for j in range(3):
            params[f"e_dac{dac_name}_{j}"] = float(errors[j])

    v_q = 0.75 * (trips[2] - trips[0])
    c2 = params["c2"]
    v_x1 = coeffs["figures"]["v_x1"]
    figures = {
        "r_in": amps["r_in"], "r_g": amps["r_g"], "r_12": amps["r_12"], "r_b1": amps["r_b1"],
        "r_0": amps["r_0"], "c1_code4": amps["c1_code4"], "c2_code4": amps["c2_code4"],
        "c_a_code4": amps["c_a_code4"], "c_0_code4": amps["c_0_code4"],
        "c1_in_loop": amps["c1_in_loop"], "rc_raw": rc_raw, "rc_code": code, "rc_tuned": rc_raw * bank.ratio(code),
        "gain1_db": 20 * math.log10(amps["gain1"]), "gbw1_mhz": amps["gbw1"] / 1e6,
        "gain2_db": 20 * math.log10(amps["gain2"]), "gbw2_mhz": amps["gbw2"] / 1e6,
        "int1_offset_mv": 1e3 * amps["vos1"], "pole2_mhz": amps["pole2"] / 1e6, "tau_int2_ns": 1e9 / (2 * math.pi * amps["pole2"]),
        "sh_gain_error_pct": 100 * (sh["sh_gain"] - 1), "sh_tau_ns": sh["sh_tau"] * 1e9,
        "sh_delay_ns": sh["sh_delay"] * 1e9,
        "trips_mv": [1e3 * x for x in quant["trips"]],
        "offsets_before_mv": [1e3 * x for x in quant["offsets"]],
        "offsets_after_mv": [1e3 * x for x in quant["residual"]],
        "trim_steps_mv": [1e3 * x for x in quant["trim_steps"]],
        "cmp_delay_ns": quant["cmp_delay"] * 1e9, "cmp_pole_mhz": quant["cmp_pole"] / 1e6,
        "cmp_lag_ns": quant["cmp_lag"] * 1e9, "preamp_pole_mhz": quant["preamp_pole"] / 1e6,
        "dac1_delay_ns": dac_delay["1"] * 1e9, "dac2_delay_ns": dac_delay["2"] * 1e9,
        "dac0_delay_ns": dac_delay["0"] * 1e9,
        "sigma_dac1_pct": 100 * dac["sigma_dac1"], "sigma_dac2_pct": 100 * dac["sigma_dac2"],
        "sigma_dac0_pct": 100 * dac["sigma_dac0"],
        "i_dac1_ua": dac["i_dac1"] * 1e6, "i_dac2_ua": dac["i_dac2"] * 1e6,
        "i_dac0_ua": dac["i_dac0"] * 1e6,
        "noise_nv": density * 1e9, "noise_floor_nv": floor * 1e9,
        "k1": 6 * PERIOD * dac["i_dac1"] / (v_x1 * params["c1"]),
        "g": v_q * PERIOD / (params["r_g"] * v_x1 * params["c1"]),
        "k1_plus_g": PERIOD / (params["r_in"] * v_x1 * params["c1"]),
        "c": v_x1 * PERIOD / (params["r_12"] * v_q * c2),
        "k2": 6 * PERIOD * dac["i_dac2"] / (v_q * c2),
        "k0": 6 * dac["i_dac0"] * params["r_0"] * params["c_0"] / (v_q * c2),
        "b1": PERIOD / (params["r_b1"] * v_q * c2),
        "a": params["c_a"] / c2,
        "v_q": v_q,
        "cpu_s": runner.seconds,
        "wall_s": time.time() - wall,
    }
    params["figures"] = figures
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    log(f"{runner.seconds:.1f} CPU seconds of ngspice; parameters in {folder / 'params.json'}")
    return params


def main():
    params = extract()
    for key, value in params["figures"].items():
        if isinstance(value, list):
            print(f"{key}: " + " ".join(f"{x:.4g}" for x in value))
        else:
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"params: error: {err}", file=sys.stderr)
        sys.exit(1)
