#!/usr/bin/env python3
# Livaro loop design
"""Pick NTF(z), take a = l[1], refit k0, k1, k2 and g under impulse invariance with
the NRZ pulses delayed 1.5 T, pick b1, scale the states and write the component
values. Usage: livaro_design.py OUTDIR (writes OUTDIR/coefficients.toml and
OUTDIR/values.spice)."""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize, signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import NSTATE, Loop, simulate, quantize  # noqa: E402
from rcbank import Bank, sweep_residual  # noqa: E402

T = 1.0 / 64e6
OSR = 16
BAND = 0.5 / OSR
RECORD = 4096
SEED = 20261219

# Electrical scaling
V_Q = 0.375         # y volts per quantizer unit (levels +-0.375 V, +-0.125 V)
V_FS = 1.0          # input volts (differential peak) per full-scale unit
X1_PEAK = 0.5       # INT1 differential swing at the largest stable input
# INT1 scale, V of x1 per unit of the loop. It is fixed rather than taken from the
# peak of one run, because that peak follows the last bits of a chaotic simulation.
# The check below holds the 99.9th percentile of |x1| at -1 dBFS, over tones and
# phases, at least X1_MARGIN under X1_PEAK. A smaller scale lets INT1 clip later in an
# overload: 0.27 took the model's recovery from about 43 to 47 cycles, and to 356 at
# ff_cold.
V_X1 = 0.33
X1_PERCENTILE = 99.9
X1_MARGIN = 0.10
C2 = 0.5e-12
C1_TARGET_R_IN = 40e3
R_0 = 2.0e3
C_0 = 0.5e-12
C_H = 0.25e-12
RC_SWEEP = (0.70, 1.36)
RC_RESIDUAL = 0.05
# Three bits cannot hold 5 % over the whole sweep with any margin for a wrong
# decision, because the steps themselves must be near 10 %. The fixed part and the
# threshold are placed so that every kit corner sits at least 2 % of R*C away from a
# decision. The ideal sweep then peaks at 5.8 % in narrow bands near RC 0.70 and 1.27.
RC_STEP = 1.105
RC_BANK_MIN = 0.752
RC_THRESHOLD = 0.9575
RC_CHARGE = 8       # clocks the replica charges; the comparator fires half a clock early
I_RC = 4e-6         # replica charge and tap current, a DAC unit
C_REP = 1e-12       # replica bank at design capacitance
# Ramp over tap at the deciding clock edge, relative to I*t/C against I*R_tap, from
# the rctune testbench at tt. The comparator gates and the junctions of the switches
# and the current source add about 50 fF to the ramp node.
RAMP_GAIN = 0.949
POLE_LIMIT = 0.9
STF_PEAK_BUDGET = 2.0
STRESS_DC = 0.8     # DC step from rest that the loop must survive, in full scale
# End codes in a row that fire the overload watch; the longest run of the stress
# inputs must stay WATCH_MARGIN under it
WATCH_COUNT = 9
WATCH_MARGIN = 3
# The loop must stay stable 2 dB above the -3 dBFS at which its SNDR is judged.
MIN_STABLE_DBFS = -1.0

HERE = Path(__file__).resolve().parent

# A relative change of every input sample, at the level of rounding, for the test
# that the generated files do not follow the last bits of the chaotic runs; and a
# grid of the committed NTF alone, which keeps that test short
PERTURB = float(os.environ.get("LIVARO_DESIGN_PERTURB", "0"))
REDUCED = os.environ.get("LIVARO_DESIGN_GRID", "full") == "reduced"
# Every stability run is repeated with its input scaled by 1 +- ENSEMBLE, so a loop
# is kept only if a change far above the rounding level leaves it stable as well
ENSEMBLE = 1e-9
TAU_SPREAD = 0.05


def log(text):
    print(f"design: {text}", flush=True)


def ntf_order2(obg, zero_freq):
    """NTF with a zero pair at zero_freq and Butterworth poles scaled to reach obg."""
    theta = 2 * np.pi * zero_freq
    num = np.array([1.0, -2 * np.cos(theta), 1.0])

    def gain_error(cutoff):
        _, den = signal.butter(2, cutoff, "high")
        _, resp = signal.freqz(num, den, worN=2048)
        return np.max(np.abs(resp)) - obg

    cutoff = optimize.brentq(gain_error, 0.1, 0.9)
    _, den = signal.butter(2, cutoff, "high")
    return num, den / den[0]


def error_feedback_sqnr(num, den, amplitude, freq, length=RECORD):
    """SQNR of an NTF with a 4-level quantizer (error-feedback form, STF = 1)."""
    b = num - den
    u = amplitude * np.sin(2 * np.pi * freq * np.arange(length))
    err = np.zeros(length)
    filt = np.zeros(length)
    v = np.zeros(length)
    for n in range(length):
        acc = 0.0
        for i in range(1, len(den)):
            if n - i >= 0:
                acc += b[i] * err[n - i] - den[i] * filt[n - i]
        filt[n] = acc
        q_in = u[n] + acc
        if abs(q_in) > 4:
            return -np.inf
        v[n] = quantize(q_in)
        err[n] = v[n] - q_in
    return sndr_of(v, freq)


def sndr_of(v, freq):
    length = len(v)
    window = np.hanning(length + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(v * window)) ** 2
    bin_sig = int(round(freq * length))
    band = int(length * BAND)
    signal_power = spectrum[bin_sig - 2:bin_sig + 3].sum()
    noise = spectrum[1:band + 1].sum() - signal_power
    return 10 * np.log10(signal_power / noise)


def coherent_freq(target, length=RECORD):
    k = int(round(target * length))
    if k % 2 == 0:
        k += 1
    return k / length


def ntf_candidates():
    """Every NTF of the grid with its ideal SQNR at -3 dBFS, best first."""
    freqs = [coherent_freq(BAND / 3), coherent_freq(BAND / 5)]
    out = []
    grid = [(obg, zero) for obg in (1.7, 1.8, 1.9, 2.0, 2.1) for zero in (0.0, 0.012, 0.016, 0.020, 0.024)]
    if REDUCED:
        committed = tomllib.loads((HERE / "coefficients.toml").read_text())["figures"]
        grid = [(committed["obg"], committed["zero_freq"])]
    for obg, zero in grid:
        num, den = ntf_order2(obg, zero)
        a = den[1] - num[1]
        num_new, den_new = ntf_new(num, den, a)
        sqnr = np.mean([error_feedback_sqnr(num_new, den_new, 10 ** (-3 / 20), f) for f in freqs])
        out.append((sqnr, obg, zero, num, den, a))
    return sorted(out, key=lambda c: -c[0])


def stress_runs(loop):
    """Longest end-code run and finiteness for the inputs that stress the loop most:
    DC steps from rest up to the margin level and slow -3 dBFS tones at both phases,
    each also with its samples scaled by 1 +- ENSEMBLE."""
    longest = 0
    cases = [np.full(2 * 4000, level) for level in (STRESS_DC, -STRESS_DC, 10 ** (-3 / 20))]
    half = np.arange(2 * 8192) / 2 + 0.25
    for f_target in (BAND / 200, BAND / 40, BAND / 3, BAND * 0.9):
        f_tone = coherent_freq(f_target, 8192)
        for phase in (0.0, np.pi / 2):
            cases.append(10 ** (-3 / 20) * np.sin(2 * np.pi * f_tone * half + phase))
    for u in cases:
        for scale in (1.0, 1.0 + ENSEMBLE, 1.0 - ENSEMBLE):
            # an unstable candidate overflows; that is its verdict, not an error
            with np.errstate(over="ignore", invalid="ignore"):
                _, y, _, run = run_loop(loop, scale * u)
            if not np.all(np.isfinite(y)) or np.max(np.abs(y)) > 4.0:
                return False, longest
            if np.max(np.abs(u)) <= 10 ** (-3 / 20) + 1e-9:
                longest = max(longest, run)
    return True, longest


def loop_response(num, den, length):
    """Impulse response l[n] of L = 1/NTF - 1."""
    imp = np.zeros(length)
    imp[0] = 1.0
    return signal.lfilter(den - num, num, imp)


def fit_loop(num, den, a, taus, length=24, hold_a=False):
    """Fit a, k0, k1, k2 and g with the fast loop closed to NTF_new = NTF (1 + a z^-1).

    R_g takes y from inside the fast loop, so the resonator is fitted with the fast
    loop closed; a fit with it open puts the NTF zeros sqrt(1 + a) lower. a starts
    at l[1] and is refitted, because the S/H settling, INT2's pole and the
    comparators' lag spread the fast path over more than one sample; hold_a keeps it.
    """
    num_new, den_new = ntf_new(num, den, a)
    target = loop_response(num_new, den_new, length)

    def residual(p):
        loop = Loop(a=a if hold_a else p[4], k0=p[0], k1=p[1], k2=p[2], g=p[3], **taus)
        return -loop.impulse(length) - target

    start = [1.0, 0.3, 1.0, 0.0] + ([] if hold_a else [a])
    sol = optimize.least_squares(residual, x0=start, xtol=1e-12, ftol=1e-12)
    k0, k1, k2, g = (float(x) for x in sol.x[:4])
    a_fit = a if hold_a else float(sol.x[4])
    return Loop(a=a_fit, k0=k0, k1=k1, k2=k2, g=g, **taus), float(np.max(np.abs(sol.fun)))


def rounded(loop):
    """The loop with its fitted coefficients at six digits, as the files hold them."""
    fitted = {name: settled(getattr(loop, name), 6, name) for name in ("a", "k0", "k1", "k2", "g")}
    return Loop(**{**loop.__dict__, **fitted, "halves": {}})


def near_rounded(loop):
    """The loop at six digits without the edge guard, to judge a candidate as the files
    would hold it."""
    fitted = {name: float(f"{getattr(loop, name):.6g}") for name in ("a", "k0", "k1", "k2", "g")}
    return Loop(**{**loop.__dict__, **fitted, "halves": {}})


def levels_hold(loop):
    """Whether the loop stays stable at MIN_STABLE_DBFS with R*C as designed and at both
    ends of the tuning residual, and with the block time constants 5 % either way,
    because the block figures move by that much between extractions."""
    variants = [loop.scaled(rc) for rc in (1.0, 1.0 - RC_RESIDUAL, 1.0 + RC_RESIDUAL)]
    for factor in (1.0 - TAU_SPREAD, 1.0 + TAU_SPREAD):
        times = {name: getattr(loop, name) * factor for name in ("tau_int2", "tau_sh", "tau_cmp")}
        variants.append(Loop(**{**loop.__dict__, **times, "halves": {}}))
    return all(level_runs(variant)[0] for variant in variants)


def ntf_new(num, den, a):
    """NTF_new = NTF (1 + a z^-1), the NTF with the fast loop's zero."""
    return np.convolve(num, [1.0, a]), np.concatenate([den, [0.0]])


def settled(value, digits, name, guard=1e-4):
    """value rounded to digits significant digits; fails when it lies within guard of
    a step from a rounding edge, where the last bits of the machine could turn it."""
    if value == 0:
        return 0.0
    step = 10.0 ** (np.floor(np.log10(abs(value))) - digits + 1)
    return on_grid(value, step, name, guard)


def on_grid(value, step, name, guard=0.1):
    """value rounded to a multiple of step, failing near a rounding edge."""
    steps = value / step
    if abs(abs(steps - np.floor(steps)) - 0.5) < guard:
        sys.exit(f"design: {name} = {value!r} lies within {guard} of a step of {step:g} from a "
                 f"rounding edge; the generated files would follow the machine")
    return float(np.round(steps) * step)


def stf_db(loop, freqs, periods=120):
    """|STF| in dB: the closed loop with a unity-gain quantizer (v = y) driven by
    u = exp(j 2 pi f t), read in steady state at the sampling instants."""
    out = []
    for f in freqs:
        state = np.zeros(NSTATE, dtype=complex)
        v_hist = [0.0, 0.0]
        for n in range(periods):
            v_now = loop.decided(state)
            u_first = np.exp(2j * np.pi * f * (n + 0.25))
            u_second = np.exp(2j * np.pi * f * (n + 0.75))
            state = loop.period(state, v_hist[-2], v_hist[-1], u_first, u_second)
            v_hist.append(v_now)
        out.append(abs(v_hist[-1] / np.exp(2j * np.pi * f * (periods - 1))))
    return 20 * np.log10(np.array(out))


def stf_peaking(loop, freqs):
    stf = stf_db(loop, freqs)
    return float(np.max(stf) - np.mean(stf[freqs <= BAND]))


def choose_b1(loop, freqs):
    """The largest feed-in b1, in steps of 0.05, that keeps the STF peaking within
    its budget; returns the loop with it, the peaking without b1 and (b1, peaking)."""
    bare = stf_peaking(loop, freqs)
    best = (0.0, bare)
    for step in range(1, int(loop.k2 / 0.05) + 1):
        b1 = round(0.05 * step, 2)
        peak = stf_peaking(Loop(**{**loop.__dict__, "b1": b1, "halves": {}}), freqs)
        # The STF comes from a linear run, whose machine spread is near 1e-12 dB
        if abs(peak - STF_PEAK_BUDGET) < 1e-6:
            sys.exit(f"design: the STF peaking at b1 {b1} sits on its budget")
        if peak > STF_PEAK_BUDGET:
            break
        best = (b1, peak)
    return Loop(**{**loop.__dict__, "b1": best[0], "halves": {}}), bare, best


def stable_range(loop, freq):
    """Largest tone amplitude, in 0.5 dB steps up to full scale, below which the loop
    keeps y within 3 units and its SQNR within 10 dB of the -3 dBFS figure."""
    sqnr_ref = sndr_of(ct_run(loop, 10 ** (-3 / 20), freq)[0], freq)
    max_stable = 0.0
    for amp_db in np.arange(-6.0, 0.01, 0.5):
        amp = 10 ** (amp_db / 20)
        with np.errstate(over="ignore", invalid="ignore"):
            v, y, _, _ = ct_run(loop, amp, freq)
        if np.max(np.abs(y)) < 3.0 and sndr_of(v, freq) > sqnr_ref - 10:
            max_stable = amp
        else:
            break
    return max_stable


def level_runs(loop):
    """Tones at MIN_STABLE_DBFS, four in band at two phases each, each also with its
    samples scaled by 1 +- ENSEMBLE. Returns whether every run keeps y within 3 units,
    the 99.9th percentile of |x1| over them, and the peaks of |x1| and |y|."""
    amp = 10 ** (MIN_STABLE_DBFS / 20)
    half = np.arange(2 * RECORD) / 2 + 0.25
    x1_all, x1_peak, y_peak = [], 0.0, 0.0
    for f_target in (BAND / 40, BAND / 5, BAND / 3, BAND * 0.9):
        f_tone = coherent_freq(f_target)
        for phase in (0.0, np.pi / 2):
            u = amp * np.sin(2 * np.pi * f_tone * half + phase)
            for scale in (1.0, 1.0 + ENSEMBLE, 1.0 - ENSEMBLE):
                with np.errstate(over="ignore", invalid="ignore"):
                    _, y, x1, _ = run_loop(loop, scale * u)
                if not np.all(np.isfinite(y)) or np.max(np.abs(y)) > 3.0:
                    return False, np.inf, np.inf, np.inf
                x1_all.append(np.abs(x1[64:]))
                x1_peak = max(x1_peak, float(np.max(np.abs(x1))))
                y_peak = max(y_peak, float(np.max(np.abs(y))))
    return True, float(np.percentile(np.concatenate(x1_all), X1_PERCENTILE)), x1_peak, y_peak


def ct_run(loop, amplitude, freq, length=RECORD, watch=0):
    half = np.arange(2 * length) / 2 + 0.25
    u = amplitude * np.sin(2 * np.pi * freq * half)
    return run_loop(loop, u, watch)


def run_loop(loop, u, watch=0):
    """The sampled loop on u, every input sample scaled by 1 + PERTURB."""
    return simulate(loop, np.asarray(u) * (1.0 + PERTURB), watch)


def main(outdir):
    outdir.mkdir(parents=True, exist_ok=True)
    measured = tomllib.loads((HERE / "measured_tt.toml").read_text())
    taus = {
        "tau_int2": measured["int2"]["tau_ns"] * 1e-9 / T,
        "tau_sh": measured["sh"]["tau_ns"] * 1e-9 / T,
        "tau_dac0": R_0 * C_0 / T,
        "tau_cmp": measured["comparator"]["lag_ns"] * 1e-9 / T,
    }
    log(f"block figures at tt: INT2 pole tau {measured['int2']['tau_ns']:.3f} ns, "
        f"S/H tau {measured['sh']['tau_ns']:.3f} ns, comparator lag {measured['comparator']['lag_ns']:.3f} ns")
    if PERTURB or REDUCED:
        log(f"input samples scaled by 1 + {PERTURB:g}; grid {'of the committed NTF alone' if REDUCED else 'full'}")

    # best NTF whose fitted loop meets the STF budget with some b1 and, with the b1 it
    # ends with, stays stable under stress and up to MIN_STABLE_DBFS
    freqs = np.linspace(0.002, 0.5, 100)
    freq = coherent_freq(BAND / 3)
    for sqnr_ideal, obg, zero, num, den, a_ideal in ntf_candidates():
        fitted, fit_error = fit_loop(num, den, a_ideal, taus)
        loop, peak_bare, best_b1 = choose_b1(fitted, freqs)
        verdict = f"STF peaking {peak_bare:.2f} dB without b1, over its budget"
        stable = peak_bare <= STF_PEAK_BUDGET
        if stable:
            stable, _ = stress_runs(loop)
            verdict = "unstable under stress"
        if stable:
            stable = levels_hold(near_rounded(loop))
            verdict = (f"stable under stress, runs away at {MIN_STABLE_DBFS:.0f} dBFS with R*C "
                       f"within {RC_RESIDUAL:.0%} or block time constants within {TAU_SPREAD:.0%}")
        if stable:
            verdict = (f"stable under stress and at {MIN_STABLE_DBFS:.0f} dBFS with R*C within "
                       f"{RC_RESIDUAL:.0%} and block time constants within {TAU_SPREAD:.0%}")
        log(f"candidate OBG {obg}, zeros at {zero:.3f} fs: ideal SQNR {sqnr_ideal:.2f} dB, "
            f"b1 {loop.b1:.2f}, {verdict}")
        if stable:
            break
    else:
        sys.exit("design: no NTF of the grid is stable under the stress inputs with its b1")
    num_new, den_new = ntf_new(num, den, a_ideal)
    loop = rounded(loop)
    best_b1 = (loop.b1, stf_peaking(loop, freqs))
    log(f"NTF order 2: OBG {obg}, zeros at {zero:.3f} fs, poles |z| {np.abs(np.roots(den)).round(3)}")
    log(f"l[1] = {a_ideal:.4f}; a refitted with the fast loop closed = {loop.a:.4f}")
    log(f"ideal SQNR of NTF_new at -3 dBFS: {sqnr_ideal:.3f} dB")
    log(f"fit k0 {loop.k0:.4f} k1 {loop.k1:.4f} k2 {loop.k2:.4f} g {loop.g:.5f} "
        f"(largest impulse error {fit_error:.2e})")
    poles = fitted.ntf_poles()
    log(f"loop poles at RC 1.0: {np.sort(np.abs(poles))[::-1].round(3)}")
    log(f"STF peaking without b1: {peak_bare:.2f} dB")
    log(f"b1 {loop.b1:.2f}: STF peaking {best_b1[1]:.4f} dB (budget {STF_PEAK_BUDGET} dB)")

    # modulator figures, printed only: they come from chaotic runs
    v, y, x1, _ = ct_run(loop, 10 ** (-3 / 20), freq)
    log(f"CT loop SQNR at -3 dBFS: {sndr_of(v, freq):.1f} dB; y peak {np.max(np.abs(y)):.2f} "
        f"quantizer units ({np.max(np.abs(y)) * V_Q:.2f} V differential)")
    max_stable = stable_range(loop, freq)
    log(f"maximum stable amplitude, tone at {freq:.4f} fs: {20 * np.log10(max_stable):.1f} dBFS")

    # INT1 scale against the x1 statistic at -1 dBFS
    stable, x1_stat, x1_peak, y_peak = level_runs(loop)
    if not stable:
        sys.exit(f"design: the loop with its rounded coefficients runs away at {MIN_STABLE_DBFS} dBFS")
    x1_volts = V_X1 * x1_stat
    log(f"x1 at {MIN_STABLE_DBFS:.0f} dBFS: {X1_PERCENTILE}th percentile {x1_stat:.3f} units, "
        f"{x1_volts:.3f} V at V_X1 {V_X1}; peaks x1 {x1_peak:.3f}, y {y_peak:.3f} units")
    if x1_volts > X1_PEAK * (1 - X1_MARGIN):
        sys.exit(f"design: x1 reaches {x1_volts:.3f} V at its {X1_PERCENTILE}th percentile, "
                 f"over {X1_PEAK * (1 - X1_MARGIN):.3f} V ({X1_MARGIN:.0%} under {X1_PEAK} V)")

    # overload watch: longest end-code run in band up to -3 dBFS against the fixed count
    stable, longest = stress_runs(loop)
    if not stable:
        sys.exit("design: the loop with its final b1 is unstable under the stress inputs")
    log(f"longest end-code run in band up to -3 dBFS: {longest}; overload watch count {WATCH_COUNT}")
    if longest > WATCH_COUNT - WATCH_MARGIN:
        sys.exit(f"design: an end-code run of {longest} leaves less than {WATCH_MARGIN} "
                 f"under the watch count {WATCH_COUNT}")

    # RC spread through the tuning bank
    bank = Bank(step=RC_STEP, c_min=RC_BANK_MIN, threshold=RC_THRESHOLD)
    tuned = sweep_residual(bank, *RC_SWEEP)
    over = np.mean([abs(bank.residual(rc)) > RC_RESIDUAL for rc in np.linspace(*RC_SWEEP, 661)])
    if bank.search(1.0) != 4:
        sys.exit("design: the bank does not pick code 4 at design R*C")
    sweep = np.linspace(*RC_SWEEP, 67)
    worst_pole = max(np.max(np.abs(loop.scaled(1 + bank.residual(rc)).ntf_poles())) for rc in sweep)
    raw_worst = max(np.max(np.abs(loop.scaled(rc).ntf_poles())) for rc in RC_SWEEP)
    log(f"RC bank: steps up to {RC_STEP - 1:.1%}, codes "
        + " ".join(f"{bank.ratio(k):.3f}" for k in range(8)))
    log(f"tuned RC residual over RC {RC_SWEEP[0]}-{RC_SWEEP[1]}: at most {tuned:.2%}, "
        f"above {RC_RESIDUAL:.0%} over {over:.0%} of the sweep")
    log(f"largest NTF pole after tuning: {worst_pole:.4f} "
        f"(untuned RC {RC_SWEEP[0]}-{RC_SWEEP[1]}: {raw_worst:.3f}); limit {POLE_LIMIT}")
    if worst_pole > POLE_LIMIT:
        sys.exit(f"design: an NTF pole reaches {worst_pole:.3f} after tuning")

    # replica: the ramp I*t/C_rep meets the tap I*R_tap at the threshold
    t_charge = (RC_CHARGE - 0.5) * T
    r_tap = RAMP_GAIN * t_charge / (bank.threshold * C_REP)
    log(f"RC replica: {C_REP * 1e12:.2f} pF charged by {I_RC * 1e6:.1f} uA for {t_charge * 1e9:.1f} ns, "
        f"tap {r_tap / 1e3:.1f} kohm at {I_RC * r_tap:.3f} V")

    # component values, from the rounded coefficients alone
    c1 = T / (loop.k1 * V_X1 * C1_TARGET_R_IN)
    c1 = on_grid(c1, 10e-15, "c1")
    r_in = T / ((loop.k1 + loop.g) * V_X1 * c1)
    r_g = V_Q * T / (loop.g * V_X1 * c1) if abs(loop.g) > 1e-9 else float("inf")
    r_12 = V_X1 * T / (loop.c * V_Q * C2)
    r_b1 = T / (loop.b1 * V_Q * C2 / V_FS) if loop.b1 > 1e-9 else float("inf")
    i_dac1 = loop.k1 * V_X1 * c1 / (6 * T)
    i_dac2 = V_Q * loop.k2 * C2 / (6 * T)
    c_a = loop.a * C2
    c_0 = C_0
    i_dac0 = V_Q * loop.k0 * C2 / (c_0 * 6 * R_0)
    values = {
        "r_in": r_in, "r_g": r_g, "c1": c1, "r_12": r_12, "r_b1": r_b1, "c2": C2,
        "c_a": c_a, "c_0": c_0, "r_0": R_0, "c_h": C_H,
        "i_dac1": i_dac1, "i_dac2": i_dac2, "i_dac0": i_dac0, "v_thr": 2 * V_Q / 3,
        "bank_min": bank.c_min, "bank_w0": bank.weights[0], "bank_w1": bank.weights[1],
        "bank_w2": bank.weights[2], "c_rep": C_REP, "r_tap": r_tap, "i_rc": I_RC,
    }
    log("values: " + ", ".join(f"{k} {v:.4g}" for k, v in values.items()))

    # figures written to the files: rounded well above their machine spread
    write_outputs(outdir, loop, values, {
        "obg": obg, "zero_freq": zero,
        **{name: [settled(x, 6, name) for x in poly] for name, poly in
           (("ntf_num", num), ("ntf_den", den), ("ntf_new_num", num_new), ("ntf_new_den", den_new))},
        "sqnr_ideal_db": on_grid(sqnr_ideal, 0.1, "the ideal SQNR"),
        "stf_peak_db": on_grid(best_b1[1], 0.01, "the STF peaking", guard=0.01),
        "v_x1": V_X1, "worst_pole": on_grid(worst_pole, 0.001, "the worst NTF pole", guard=0.01),
        "watch_count": WATCH_COUNT,
        "rc_residual_max": on_grid(tuned, 1e-4, "the RC residual", guard=0.01),
        "rc_threshold": bank.threshold, "rc_charge_cycles": RC_CHARGE,
    })
    print(f"ideal SQNR of NTF_new at -3 dBFS = {sqnr_ideal:.1f} dB")
    print(f"maximum stable amplitude = {20*np.log10(max_stable):.1f} dBFS")
    print(f"STF peaking = {best_b1[1]:.2f} dB")


def fmt(x):
    return f"{x:.6g}"


def write_outputs(outdir, loop, values, figures):
    lines = ["# Livaro loop coefficients",
             "# Generated by design/livaro_design.py (make design); do not edit.",
             "", "[loop]"]
    for key in ("a", "k0", "k1", "k2", "g", "b1", "c", "tau_int2", "tau_dac0", "tau_sh", "tau_cmp"):
        lines.append(f"{key} = {fmt(getattr(loop, key))}")
    lines += ["", "[figures]"]
    for key, val in figures.items():
        if isinstance(val, list):
            lines.append(f"{key} = [{', '.join(fmt(x) for x in val)}]")
        else:
            lines.append(f"{key} = {fmt(val)}")
    lines += ["", "[values]"]
    lines += [f"{key} = {fmt(val)}" for key, val in values.items()]
    (outdir / "coefficients.toml").write_text("\n".join(lines) + "\n")

    spice = ["* Livaro loop component values",
             "* Generated by design/livaro_design.py (make design); do not edit.",
             f".param r_in={fmt(values['r_in'])} r_g={fmt(values['r_g'])} c1={fmt(values['c1'])}",
             f".param r_12={fmt(values['r_12'])} r_b1={fmt(values['r_b1'])} c2={fmt(values['c2'])}",
             f".param c_a={fmt(values['c_a'])} c_0={fmt(values['c_0'])} r_0={fmt(values['r_0'])}",
             f".param c_h={fmt(values['c_h'])}",
             f".param i_dac1={fmt(values['i_dac1'])} i_dac2={fmt(values['i_dac2'])} "
             f"i_dac0={fmt(values['i_dac0'])}",
             f".param v_thr={fmt(values['v_thr'])}",
             f".param bank_min={fmt(values['bank_min'])} bank_w0={fmt(values['bank_w0'])} "
             f"bank_w1={fmt(values['bank_w1'])} bank_w2={fmt(values['bank_w2'])}",
             f".param c_rep={fmt(values['c_rep'])} r_tap={fmt(values['r_tap'])} i_rc={fmt(values['i_rc'])}",
             f".param watch_count={figures['watch_count']}"]
    (outdir / "values.spice").write_text("\n".join(spice) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: livaro_design.py OUTDIR")
    main(Path(sys.argv[1]))
