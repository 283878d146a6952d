import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import im2_shares  # noqa: E402
import rf_figures as rf  # noqa: E402


class NonlinearCurrent(unittest.TestCase):
    time = np.arange(0, 100e-9, 1 / 410e6 / 64)

    def test_square_law_part_is_kept(self):
        low, high = 400e6, 410e6
        gate = 0.01 * (np.cos(2 * np.pi * low * self.time) + np.cos(2 * np.pi * high * self.time))
        # the drain carries a 10 MHz response of its own, which is linear in the fit
        drain = 0.5 + 0.002 * np.cos(2 * np.pi * (high - low) * self.time + 0.3) - 3 * gate
        current = 1e-3 + 5e-3 * gate + 2e-5 * drain + 0.04 * gate**2
        table = {"gate": gate, "drain": drain, "source": np.zeros_like(gate), "current": current}
        device = {"current": "current", "gate": "gate", "drain": "drain", "source": "source", "body": None}
        generated = rf.tone(self.time, im2_shares.nonlinear_current(table, device, self.time), high - low)
        # (cos A + cos B) squared holds cos(A - B) once, so the product is 0.04 * a**2
        self.assertAlmostEqual(abs(generated), 0.04 * 0.01**2, delta=1e-9)
        self.assertLess(abs(math.remainder(np.angle(generated), 2 * math.pi)), 1e-3)


if __name__ == "__main__":
    unittest.main()
