import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


class DecisionTime(unittest.TestCase):
    def test_sensor_bench_uses_the_logic_decision_time(self):
        cycles = re.search(r"parameter int SETTLE_CYCLES = (\d+)", read("rtl/virma_search.sv"))
        period = re.search(r"pulse\(0 \{vdd\} \S+ \S+ \S+ \S+ (\d+)n\)", read("benches/clock.inc"))
        bench = re.search(r"set decision_time_ns = (\d+)", read("benches/sensor.sp"))
        self.assertIsNotNone(cycles)
        self.assertIsNotNone(period)
        self.assertIsNotNone(bench)
        self.assertEqual(int(bench.group(1)), int(cycles.group(1)) * int(period.group(1)))


if __name__ == "__main__":
    unittest.main()
