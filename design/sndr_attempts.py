#!/usr/bin/env python3
# Attempts to raise the ideal SNDR
"""Three ways to raise the peak SQNR of the sampled loop above the NTF family of
`make design`, each judged on the CT loop of design/loop.py with the 4-level
quantizer at -3 dBFS over a long coherent record, and kept only where the loop
stays stable under the stress inputs of the design and its tuned NTF poles stay
under 0.9 over the RC sweep."""

import sys
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import livaro_design as design  # noqa: E402
from loop import Loop  # noqa: E402
from rcbank import Bank  # noqa: E402

LONG = 16384
AMPLITUDE = 10 ** (-3 / 20)
TARGET_DB = 52.0
CT_CANDIDATES = 12
SEARCH_EVALUATIONS = 160
TONES = (1 / 5, 1 / 4, 1 / 3, 2 / 5)


def log(text):
    print(f"sndr attempts: {text}", flush=True)


def block_taus():
    measured = tomllib.loads((HERE / "measured_tt.toml").read_text())
    return {
        "tau_int2": measured["int2"]["tau_ns"] * 1e-9 / design.T,
        "tau_sh": measured["sh"]["tau_ns"] * 1e-9 / design.T,
        "tau_dac0": design.R_0 * design.C_0 / design.T,
        "tau_cmp": measured["comparator"]["lag_ns"] * 1e-9 / design.T,
    }


def committed_loop():
    loop = tomllib.loads((HERE / "coefficients.toml").read_text())["loop"]
    return Loop(**loop)


def with_params(loop, **changes):
    return Loop(**{**loop.__dict__, **changes, "halves": {}})


def ct_sqnr(loop, length=LONG):
    """Mean SQNR of the CT loop at -3 dBFS over coherent records of four in-band tones.

    One record moves by about 1 dB when a coefficient changes in its sixth digit,
    so a single tone cannot rank two loops.
    """
    figures = []
    for fraction in TONES:
        freq = design.coherent_freq(design.BAND * fraction, length)
        with np.errstate(over="ignore", invalid="ignore"):
            v, y, _, _ = design.ct_run(loop, AMPLITUDE, freq, length)
        if not np.all(np.isfinite(y)) or np.max(np.abs(y)) > 4.0:
            return -np.inf
        figures.append(design.sndr_of(v, freq))
    return float(np.mean(figures))


def tuned_pole(loop):
    """Largest NTF pole over the RC sweep after the three-step tuning."""
    bank = Bank(step=design.RC_STEP, c_min=design.RC_BANK_MIN, threshold=design.RC_THRESHOLD)
    sweep = np.linspace(*design.RC_SWEEP, 23)
    return max(np.max(np.abs(loop.scaled(1 + bank.residual(rc)).ntf_poles())) for rc in sweep)


def verdict(loop):
    """Long-record SQNR, stability under the stress inputs and the tuned pole."""
    pole = tuned_pole(loop)
    if pole >= design.POLE_LIMIT:
        return -np.inf, False, pole
    stable, _ = design.stress_runs(loop)
    return (ct_sqnr(loop) if stable else -np.inf), stable, pole


def ntf_new(num, den):
    """NTF_new = (1 + a z^-1) NTF with a = l[1], as polynomials in z^-1."""
    a = den[1] - num[1]
    return np.convolve(num, [1.0, a]), np.concatenate([den, [0.0]]), a


def error_feedback_stable(num, den, length=3000):
    """Quick screen: the ideal NTF_new loop survives DC steps and a slow tone."""
    b = num - den
    half_band = design.coherent_freq(design.BAND / 40, length)
    for u in (np.full(length, design.STRESS_DC), np.full(length, -design.STRESS_DC),
              AMPLITUDE * np.sin(2 * np.pi * half_band * np.arange(length))):
        err = np.zeros(length)
        filt = np.zeros(length)
        for n in range(length):
            acc = sum(b[i] * err[n - i] - den[i] * filt[n - i] for i in range(1, len(den)) if n >= i)
            filt[n] = acc
            q_in = u[n] + acc
            if abs(q_in) > 4:
                return False
            err[n] = design.quantize(q_in) - q_in
    return True


def attempt_pole_zero_search(taus):
    """Attempt 1: second-order NTFs over a wide grid of zeros and poles."""
    freqs = [design.coherent_freq(design.BAND / 3), design.coherent_freq(design.BAND / 5)]
    ranked = []
    for zero in np.linspace(0.0, 0.028, 8):
        theta = 2 * np.pi * zero
        num = np.array([1.0, -2 * np.cos(theta), 1.0])
        for radius in np.linspace(0.2, 0.8, 13):
            for angle in np.linspace(0.0, 0.2, 9):
                den = np.array([1.0, -2 * radius * np.cos(2 * np.pi * angle), radius ** 2])
                num_new, den_new, a = ntf_new(num, den)
                sqnr = np.mean([design.error_feedback_sqnr(num_new, den_new, AMPLITUDE, f) for f in freqs])
                if np.isfinite(sqnr):
                    ranked.append((sqnr, zero, radius, angle, num, den, a))
    ranked.sort(key=lambda c: -c[0])
    log(f"attempt 1: {len(ranked)} NTFs with a finite ideal SQNR, best ideal {ranked[0][0]:.1f} dB")

    # Fit and run the CT loop for the best NTFs that pass the quick screen
    best = (-np.inf, None, None)
    tried = 0
    for sqnr, zero, radius, angle, num, den, a in ranked:
        if tried == CT_CANDIDATES:
            break
        num_new, den_new, _ = ntf_new(num, den)
        if not error_feedback_stable(num_new, den_new):
            continue
        tried += 1
        loop, _ = design.fit_loop(num, den, a, taus)
        loop = with_params(loop, b1=committed_loop().b1)
        figure, stable, pole = verdict(loop)
        log(f"attempt 1: zeros {zero:.4f} fs, poles {radius:.2f} at {angle:.3f} fs, a {a:.3f}: "
            f"ideal {sqnr:.1f} dB, CT {figure:.1f} dB ({'stable' if stable else 'unstable'}, tuned pole {pole:.2f})")
        if figure > best[0]:
            best = (figure, f"zeros at {zero:.4f} fs, poles |z| {radius:.2f} at {angle:.3f} fs, a {a:.3f}", loop)
    return best


def free_search(start, names, label):
    """Nelder-Mead on the named loop parameters, maximising the CT SQNR at -3 dBFS
    over two 4096-period records, with unstable points rejected."""
    freqs = [design.coherent_freq(design.BAND / 3), design.coherent_freq(design.BAND / 5)]
    cache = {}

    def cost(values):
        key = tuple(np.round(values, 6))
        if key in cache:
            return cache[key]
        loop = with_params(start, **dict(zip(names, values)))
        result = 100.0
        if np.all(np.asarray(values)[:len(names)] > 0) and np.max(np.abs(loop.ntf_poles())) < design.POLE_LIMIT:
            if quick_stable(loop):
                scores = []
                for f in freqs:
                    with np.errstate(over="ignore", invalid="ignore"):
                        v, y, _, _ = design.ct_run(loop, AMPLITUDE, f)
                    scores.append(design.sndr_of(v, f) if np.all(np.isfinite(y)) and np.max(np.abs(y)) < 4 else -100)
                result = -float(np.mean(scores))
        cache[key] = result
        return result

    x0 = [getattr(start, name) for name in names]
    steps = np.diag([0.15 * abs(x) + 0.01 for x in x0])
    simplex = np.vstack([x0, x0 + steps])
    sol = optimize.minimize(cost, x0, method="Nelder-Mead",
                            options={"initial_simplex": simplex, "maxfev": SEARCH_EVALUATIONS,
                                     "xatol": 1e-4, "fatol": 0.05})
    loop = with_params(start, **dict(zip(names, sol.x)))
    log(f"{label}: {len(cache)} loops run, best short-record figure {-sol.fun:.1f} dB at "
        + ", ".join(f"{n} {v:.4f}" for n, v in zip(names, sol.x)))
    return loop


def quick_stable(loop):
    """Shortened stress screen: DC steps of 0.8 both ways and a slow tone at both phases."""
    half = np.arange(2 * 3000) / 2 + 0.25
    f_tone = design.coherent_freq(design.BAND / 40, 3000)
    cases = [np.full(2 * 2000, design.STRESS_DC), np.full(2 * 2000, -design.STRESS_DC)]
    cases += [AMPLITUDE * np.sin(2 * np.pi * f_tone * half + phase) for phase in (0.0, np.pi / 2)]
    for u in cases:
        with np.errstate(over="ignore", invalid="ignore"):
            _, y, _, _ = design.simulate(loop, u)
        if not np.all(np.isfinite(y)) or np.max(np.abs(y)) > 4.0:
            return False
    return True


def attempt_free_fit(start):
    """Attempt 2: k0, k1, k2 and g free, so NTF_new has a fourth-order denominator."""
    loop = free_search(start, ["k0", "k1", "k2", "g"], "attempt 2")
    figure, stable, pole = verdict(loop)
    poles = np.sort(np.abs(loop.ntf_poles()))[::-1][:4]
    return figure, (f"k0 {loop.k0:.3f}, k1 {loop.k1:.3f}, k2 {loop.k2:.3f}, g {loop.g:.4f}, "
                    f"a {loop.a:.3f}, poles |z| {np.round(poles, 2)}, "
                    f"{'stable' if stable else 'unstable'}, tuned pole {pole:.2f}"), loop


def attempt_fast_loop_split(start, taus):
    """Attempt 3: move the delay compensation between the S/H fast loop a and the
    DAC k0 by refitting the committed NTF with a held away from l[1]."""
    fig = tomllib.loads((HERE / "coefficients.toml").read_text())["figures"]
    num, den = np.array(fig["ntf_num"]), np.array(fig["ntf_den"])
    a_forced = den[1] - num[1]
    best = (-np.inf, None, None)
    for scale in (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25):
        a = a_forced * scale
        loop, error = design.fit_loop(num, den, a, taus, hold_a=True)
        loop = with_params(loop, b1=start.b1)
        figure, stable, pole = verdict(loop)
        log(f"attempt 3: a {a:.3f} ({scale:.2f} of l[1]), k0 {loop.k0:.3f}: fit error {error:.3f}, "
            f"CT {figure:.1f} dB ({'stable' if stable else 'unstable'}, tuned pole {pole:.2f})")
        if figure > best[0]:
            best = (figure, f"a {a:.3f} ({scale:.2f} of l[1]), k0 {loop.k0:.3f}", loop)
    return best


def main():
    taus = block_taus()
    start = committed_loop()
    clock = time.process_time()
    base, stable, pole = verdict(start)
    log(f"committed loop: CT SQNR {base:.1f} dB at -3 dBFS, mean of {len(TONES)} tones over {LONG} periods "
        f"({'stable' if stable else 'unstable'}, tuned pole {pole:.2f})")

    results = []
    for label, run in (("pole and zero search", lambda: attempt_pole_zero_search(taus)),
                       ("free DAC paths and g", lambda: attempt_free_fit(start)),
                       ("fast loop and k0 split", lambda: attempt_fast_loop_split(start, taus))):
        begin = time.process_time()
        figure, detail, _ = run()
        log(f"{label}: best {figure:.1f} dB ({detail}), {time.process_time() - begin:.0f} CPU s")
        results.append((label, figure))

    print(f"committed_sqnr_db = {base:.2f}")
    for k, (label, figure) in enumerate(results, start=1):
        print(f"attempt{k}_sqnr_db = {figure:.2f}")
    best = max(figure for _, figure in results)
    log(f"best of three {best:.1f} dB against {TARGET_DB:.0f} dB, {time.process_time() - clock:.0f} CPU s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
