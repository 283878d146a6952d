import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def search(trip, network="search_network.inc"):
    """Run the bench's search include on an ideal comparator that trips at code trip."""
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "search.sp")
        with open(deck, "w") as handle:
            handle.write("search case\n")
            handle.write(f".param trip={trip}\n")
            handle.write(f".include {os.path.join(ROOT, 'tests', 'cases', network)}\n")
            handle.write(".control\n")
            handle.write(f".include {os.path.join(ROOT, 'benches', 'trim_search.control')}\n")
            handle.write('echo "searched = $searched"\n')
            handle.write(".endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^searched = (\S+)$", result.stdout, re.MULTILINE)
    code = int(float(found[-1])) if found and result.returncode == 0 else None
    return code, result.stdout + result.stderr


class TrimSearch(unittest.TestCase):
    def test_codes_below_the_trip(self):
        for trip, expected in ((12.4, 12), (0.5, 0), (30.6, 30), (16.5, 16), (15.5, 15)):
            code, log = search(trip)
            self.assertEqual(code, expected, log)

    def test_range_ends(self):
        self.assertEqual(search(-1)[0], 0)
        self.assertEqual(search(40)[0], 31)

    def test_missing_comparator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = os.path.join(folder, "broken.inc")
            with open(os.path.join(ROOT, "tests", "cases", "search_network.inc")) as source:
                text = source.read().replace("cmp", "other")
            with open(broken, "w") as handle:
                handle.write(text)
            code, log = search(12.4, broken)
        self.assertIsNone(code, log)


if __name__ == "__main__":
    unittest.main()
