# RC tuning bank and search
"""The loop capacitors are each a fixed part C_min and three switched parts w0, w1 and
w2 (relative to C_min). A part is connected while its code bit is low, so the
capacitance falls as the code rises. The calibration logic searches the code MSB
first and keeps a bit while the replica reads R*C above its threshold."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Bank:
    step: float       # largest ratio between neighbouring codes
    c_min: float      # fixed part, relative to the design capacitance
    threshold: float  # R*C relative to design at which a trial bit is kept

    @property
    def weights(self):
        """Binary parts grown so that no step between codes exceeds the ratio step."""
        grow = self.step - 1
        w0 = grow
        w1 = w0 + (1 + w0) * grow
        w2 = w1 + w0 + (1 + w0 + w1) * grow
        return w0, w1, w2

    def ratio(self, code):
        """Bank capacitance at code, relative to the design capacitance."""
        w0, w1, w2 = self.weights
        bits = [(code >> k) & 1 for k in range(3)]
        return self.c_min * (1 + w0 * (1 - bits[0]) + w1 * (1 - bits[1]) + w2 * (1 - bits[2]))

    def search(self, rc, offset=0.0):
        """Code that the three-step search picks for a raw R*C spread rc.

        offset shifts the decision threshold (relative), as a comparator offset does.
        """
        code = 0
        for bit in (4, 2, 1):
            if rc * self.ratio(code | bit) > self.threshold * (1 + offset):
                code |= bit
        return code

    def residual(self, rc, offset=0.0):
        """Tuned R*C relative to design, minus one."""
        return rc * self.ratio(self.search(rc, offset)) - 1


def sweep_residual(bank, low, high, points=661):
    """Largest |residual| over a raw R*C sweep."""
    return max(abs(bank.residual(rc)) for rc in np.linspace(low, high, points))
