import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    rows, worst = {}, None
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields[0] == "worst_difference_ff":
            worst = float(fields[2])
        else:
            rows[fields[0]] = (fields[2], float(fields[1]), float(fields[3]), float(fields[4]))
    return done.returncode, rows, worst


class Coupling(unittest.TestCase):
    def test_mirrored_halves_match(self):
        code, rows, worst = run(CASES / "balanced.spice", "--nets", "bp")
        self.assertEqual(code, 0)
        self.assertEqual(rows["bp-vinp"], ("bn-vinn", 1.0, 1.0, 0.0))
        self.assertEqual(rows["bp-vgp"], ("bn-vgn", 2.0, 2.0, 0.0))
        # split capacitors between the same nets add up
        self.assertEqual(rows["bp-vcmi"], ("bn-vcmi", 0.5, 0.5, 0.0))
        self.assertNotIn("bp-bn", rows)
        self.assertEqual(worst, 0.0)

    def test_swapped_pair_shows_its_sign(self):
        code, rows, worst = run(CASES / "swapped.spice", "--nets", "bp")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(rows["bp-vinp"][3], 5.2)
        self.assertAlmostEqual(rows["bp-vgp"][3], -3.0)
        self.assertAlmostEqual(worst, 5.2)

    def test_missing_file_fails(self):
        code, rows, worst = run(CASES / "missing.spice")
        self.assertNotEqual(code, 0)
        self.assertIsNone(worst)


if __name__ == "__main__":
    unittest.main()
