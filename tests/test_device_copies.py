import os
import re
import shutil
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = os.path.join(ROOT, "build", "xschem")
CASES = os.path.join(ROOT, "tests", "cases", "copies")

# Bench files whose kit devices copy schematic devices. Each copy ends its line
# with "$ LEAF DEVICE", and LEAF.spice is the netlist that xschem writes.
COPIES = ("benches/stack_probes.inc", "benches/powerdown.sp")

# The copies round nrd and nrs to four figures.
TOLERANCE = 1e-4

# Keys that xschem writes and a copy may leave at their defaults.
DEFAULTS = {"m": 1.0, "mult": 1.0}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def statements(text):
    """Lines of a deck with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def kit_devices(text):
    """Kit instances as name: (model, sizes, words of the end-of-line comment)."""
    devices = {}
    for line in statements(text):
        body, _, comment = line.partition(" $ ")
        words = body.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes or not nodes[-1].startswith("sky130_fd_pr__"):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        devices[words[0].upper()] = (nodes[-1], sizes, comment.split())
    return devices


def stale_copies(bench, netlists):
    """Every way in which the copies of a bench file differ from their devices."""
    with open(bench) as handle:
        copies = kit_devices(handle.read())
    if not copies:
        return [f"{bench}: no kit device"]

    problems = []
    leaves = {}
    for name, (model, sizes, source) in copies.items():
        if len(source) != 2:
            problems.append(f"{name}: names no schematic device (end the line with '$ LEAF DEVICE')")
            continue
        leaf, device = source
        path = os.path.join(netlists, leaf + ".spice")
        if leaf not in leaves:
            leaves[leaf] = None
            if os.path.exists(path):
                with open(path) as handle:
                    leaves[leaf] = kit_devices(handle.read())
        if leaves[leaf] is None:
            problems.append(f"{name}: no netlist {path}")
            continue
        if device.upper() not in leaves[leaf]:
            problems.append(f"{name}: {leaf} has no device {device}")
            continue

        original_model, original, _ = leaves[leaf][device.upper()]
        if model != original_model:
            problems.append(f"{name}: {model}, but {leaf} {device} is {original_model}")
        for key in sorted(set(sizes) | set(original)):
            copied = number(sizes[key]) if key in sizes else DEFAULTS.get(key)
            drawn = number(original[key]) if key in original else DEFAULTS.get(key)
            if copied is None or drawn is None or abs(copied - drawn) > TOLERANCE * max(abs(copied), abs(drawn)):
                problems.append(f"{name}: {shown(sizes, key)}, {leaf} {device} has {shown(original, key)}")
    return problems


def shown(sizes, key):
    return f"{key}={sizes[key]}" if key in sizes else f"no {key}"


class BenchCopies(unittest.TestCase):
    def test_copies_match_the_schematics(self):
        for bench in COPIES:
            with self.subTest(bench=bench):
                self.assertEqual(stale_copies(os.path.join(ROOT, bench), NETLISTS), [])


class CopyCase(unittest.TestCase):
    """The clamp pair case, edited in a scratch folder."""

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = scratch.name
        for name in ("clamp_pair.spice", "clamp_copies.inc"):
            shutil.copy(os.path.join(CASES, name), self.folder)
        self.bench = os.path.join(self.folder, "clamp_copies.inc")
        self.netlist = os.path.join(self.folder, "clamp_pair.spice")

    def edit(self, path, old, new):
        with open(path) as handle:
            text = handle.read()
        self.assertEqual(text.count(old), 1, old)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def test_matching_copies_pass(self):
        self.assertEqual(stale_copies(self.bench, self.folder), [])

    def test_changed_width_in_the_schematic(self):
        self.edit(self.netlist, "L=0.5 W=1 ", "L=0.5 W=1.5 ")
        self.assertEqual(stale_copies(self.bench, self.folder), ["XCOPY_P: w=1, clamp_pair XMP has w=1.5"])

    def test_changed_size_on_a_continuation_line(self):
        self.edit(self.netlist, "+ nrd=0.69047619047619 ", "+ nrd=0.5 ")
        self.assertEqual(stale_copies(self.bench, self.folder), ["XCOPY_N: nrd=0.6905, clamp_pair XMN has nrd=0.5"])

    def test_changed_size_in_the_copy(self):
        self.edit(self.bench, "ad=0.29 as=0.29", "ad=0.29 as=0.58")
        self.assertEqual(stale_copies(self.bench, self.folder), ["XCOPY_P: as=0.58, clamp_pair XMP has as=0.29"])

    def test_missing_size_in_the_copy(self):
        self.edit(self.bench, " ad=0.1218 as=0.1218", " as=0.1218")
        self.assertEqual(stale_copies(self.bench, self.folder), ["XCOPY_N: no ad, clamp_pair XMN has ad=0.1218"])

    def test_changed_model(self):
        self.edit(self.netlist, "vss sky130_fd_pr__nfet_01v8", "vss sky130_fd_pr__nfet_01v8_lvt")
        self.assertEqual(stale_copies(self.bench, self.folder),
                         ["XCOPY_N: sky130_fd_pr__nfet_01v8, but clamp_pair XMN is sky130_fd_pr__nfet_01v8_lvt"])

    def test_copy_that_names_no_device(self):
        self.edit(self.bench, " $ clamp_pair XMP", "")
        problems = stale_copies(self.bench, self.folder)
        self.assertEqual(len(problems), 1)
        self.assertTrue(problems[0].startswith("XCOPY_P: names no schematic device"), problems)

    def test_missing_device(self):
        self.edit(self.bench, "$ clamp_pair XMP", "$ clamp_pair XMQ")
        self.assertEqual(stale_copies(self.bench, self.folder), ["XCOPY_P: clamp_pair has no device XMQ"])

    def test_missing_netlist(self):
        os.remove(self.netlist)
        problems = stale_copies(self.bench, self.folder)
        self.assertEqual(len(problems), 2)
        self.assertTrue(all(": no netlist " in problem for problem in problems), problems)

    def test_file_without_copies(self):
        with open(self.bench, "w") as handle:
            handle.write("* CLAMP COPIES\n")
        self.assertEqual(stale_copies(self.bench, self.folder), [f"{self.bench}: no kit device"])


if __name__ == "__main__":
    unittest.main()
