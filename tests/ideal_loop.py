"""Ideal second-order feed-forward loop, for test inputs of the measurements."""

import numpy as np


def run(inputs, resonator=0.0, levels=3, summer=(1.0, 4.0, 2.0), dn_stuck=False):
    """Codes of the ideal loop for inputs in units of full scale.

    a1 = 1/2 and a2 = 1, both delaying; the quantizer input is the weighted sum of u, x1 and x2.
    """
    x1 = x2 = 0.0
    codes = np.zeros(len(inputs))
    for n, u in enumerate(inputs):
        y = summer[0] * u + summer[1] * x1 + summer[2] * x2
        if levels == 3:
            up = y > 0.5
            dn = (y < -0.5) and not dn_stuck
            v = float(up) - float(dn)
        else:
            v = 1.0 if y > 0 else -1.0
        codes[n] = v
        x1, x2 = x1 + 0.5 * (u - v) - resonator * x2, x2 + x1
    return codes
