# Sampled loop of the Livaro modulator
"""Time-normalised (T = 1) state-space model of the loop as it is built.

States: x1 (INT1), z (INT2 integrating part), y (INT2 output after its
closed-loop pole), w0 (DAC0 voltage on R_0 after the R_0*C_0 pole), s (S/H
slave on C_a), m (S/H master, constant between samples) and yc (y as the
comparators see it, through their input pole). The S/H samples y, and the
comparators decide on yc. Units are the normalised ones of the design: u and v
in full scale, y in quantizer units (levels +-1, +-1/3), x1 in its own unit.
"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm

LEVELS = np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])
THRESHOLDS = np.array([-2.0 / 3.0, 0.0, 2.0 / 3.0])

X1, Z, Y, W0, S, M, YC = range(7)
NSTATE = 7


@dataclass
class Loop:
    a: float
    k0: float
    k1: float
    k2: float
    g: float
    b1: float = 0.0
    c: float = 1.0
    tau_int2: float = 0.1
    tau_dac0: float = 0.06
    tau_sh: float = 0.06
    tau_cmp: float = 0.0
    rc: float = 1.0
    halves: dict = field(default_factory=dict, repr=False)

    def scaled(self, rc):
        """Return the loop with every R*C product scaled by rc (ratios hold)."""
        return replace(self, rc=rc, halves={})

    def matrices(self, slave_on):
        """Continuous-time A and input matrices B (for d) and E (for u)."""
        r = self.rc
        a_mat = np.zeros((NSTATE, NSTATE))
        b_vec = np.zeros(NSTATE)
        e_vec = np.zeros(NSTATE)

        # integrators scale with 1/RC
        a_mat[X1, Y] = -self.g / r
        b_vec[X1] = -self.k1 / r
        e_vec[X1] = (self.k1 + self.g) / r
        a_mat[Z, X1] = self.c / r
        b_vec[Z] = -self.k2 / r
        e_vec[Z] = self.b1 / r

        # INT2 output: integrating part plus direct C_0 and C_a paths through its pole
        tau = self.tau_int2
        a_mat[Y, Y] = -1.0 / tau
        a_mat[Y, Z] = 1.0 / tau
        a_mat[Y, W0] = -self.k0 / tau
        a_mat[Y, S] = -self.a / tau

        # DAC0 voltage on R_0 (R_0*C_0 scales with RC)
        tau0 = self.tau_dac0 * r
        a_mat[W0, W0] = -1.0 / tau0
        b_vec[W0] = 1.0 / tau0

        # comparator input pole; without one yc follows y at once
        if self.tau_cmp > 0:
            a_mat[YC, YC] = -1.0 / self.tau_cmp
            a_mat[YC, Y] = 1.0 / self.tau_cmp

        # S/H slave tracks the master while clk is high
        if slave_on:
            a_mat[S, S] = -1.0 / self.tau_sh
            a_mat[S, M] = 1.0 / self.tau_sh
        return a_mat, b_vec, e_vec

    def half_step(self, slave_on):
        """Exact discretisation over half a period, with d and u held."""
        if slave_on not in self.halves:
            a_mat, b_vec, e_vec = self.matrices(slave_on)
            big = np.zeros((NSTATE + 2, NSTATE + 2))
            big[:NSTATE, :NSTATE] = a_mat
            big[:NSTATE, NSTATE] = b_vec
            big[:NSTATE, NSTATE + 1] = e_vec
            phi = expm(big * 0.5)
            self.halves[slave_on] = (phi[:NSTATE, :NSTATE], phi[:NSTATE, NSTATE], phi[:NSTATE, NSTATE + 1])
        return self.halves[slave_on]

    def decided(self, state):
        """Quantizer input at a sampling instant."""
        return state[YC] if self.tau_cmp > 0 else state[Y]

    def period(self, state, d_first, d_second, u_first=0.0, u_second=0.0, master=None):
        """Advance one period from a sampling instant: sample, slave half, hold half.

        master, when given, is what the S/H samples in place of y (fast loop open).
        """
        state = state.copy()
        state[M] = state[Y] if master is None else master
        phi, gam_d, gam_u = self.half_step(True)
        state = phi @ state + gam_d * d_first + gam_u * u_first
        phi, gam_d, gam_u = self.half_step(False)
        state = phi @ state + gam_d * d_second + gam_u * u_second
        return state

    def impulse(self, length, fast_loop=True):
        """Sampled quantizer input for a single v[0] = 1 (NRZ over [1.5, 2.5))."""
        state = np.zeros(NSTATE)
        out = np.zeros(length)
        for n in range(length):
            out[n] = self.decided(state)
            d_first = 1.0 if n == 2 else 0.0
            d_second = 1.0 if n == 1 else 0.0
            state = self.period(state, d_first, d_second, master=None if fast_loop else 0.0)
        return out

    def fast_path(self, length):
        """Sampled quantizer input for the S/H holding a single y sample of 1 taken at n = 0."""
        state = np.zeros(NSTATE)
        out = np.zeros(length)
        for n in range(length):
            out[n] = self.decided(state)
            state = self.period(state, 0.0, 0.0, master=1.0 if n == 0 else 0.0)
        return out

    def monodromy(self):
        """One-period map of the loop with a unity-gain quantizer (v = y)."""
        # extended state: plant, v[n-1], v[n-2]
        size = NSTATE + 2
        step = np.zeros((size, size))
        for col in range(size):
            vec = np.zeros(size)
            vec[col] = 1.0
            plant = vec[:NSTATE]
            v_prev, v_prev2 = vec[NSTATE], vec[NSTATE + 1]
            new_plant = self.period(plant, v_prev2, v_prev)
            step[:NSTATE, col] = new_plant
            step[NSTATE, col] = self.decided(plant)
            step[NSTATE + 1, col] = v_prev
        return step

    def ntf_poles(self):
        step = self.monodromy()
        # without a comparator pole yc is an unused state with an eigenvalue of 1
        if self.tau_cmp <= 0:
            step = np.delete(np.delete(step, YC, axis=0), YC, axis=1)
        return np.linalg.eigvals(step)


def quantize(y):
    return LEVELS[np.searchsorted(THRESHOLDS, y)]


def simulate(loop, u_samples, watch_count=0):
    """Run the modulator on u sampled at half periods (2 values a period).

    Returns v, y and x1 at the sampling instants and the longest run of end codes;
    v is decided on the quantizer input, y is INT2's output.
    With watch_count set, INT2 and the S/H are reset after that many end codes in a
    row (000 and 111 alike), as the logic does; resets counts how often.
    """
    periods = len(u_samples) // 2
    state = np.zeros(NSTATE)
    v = np.zeros(periods)
    y = np.zeros(periods)
    x1 = np.zeros(periods)
    run = longest = 0
    resets = 0
    for n in range(periods):
        y[n] = state[Y]
        x1[n] = state[X1]
        v[n] = quantize(loop.decided(state))
        run = run + 1 if abs(v[n]) == 1.0 else 0
        longest = max(longest, run)
        if watch_count and run >= watch_count:
            state[[Z, Y, S, M]] = 0.0
            run = 0
            resets += 1
        d_first = v[n - 2] if n >= 2 else 0.0
        d_second = v[n - 1] if n >= 1 else 0.0
        state = loop.period(state, d_first, d_second, u_samples[2 * n], u_samples[2 * n + 1])
    simulate.resets = resets
    return v, y, x1, longest
