import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    rows, worst, plates = {}, None, {}
    for line in done.stdout.splitlines():
        fields = line.replace(",", "").split()
        if fields[0] == "worst_difference_ff":
            worst = float(fields[2])
        elif fields[0] in ("coupling", "wiring"):
            # "coupling tp-ap = 0.200 fF, tn-an = 0.300 fF" and "wiring tp = ... fF, tn = ... fF"
            for k in range(1, len(fields), 4):
                plates[(fields[0], fields[k])] = float(fields[k + 2])
        else:
            rows[fields[0]] = (fields[2], float(fields[1]), float(fields[3]), float(fields[4]))
    return done.returncode, rows, worst, plates, done.stderr


class Coupling(unittest.TestCase):
    def test_mirrored_halves_match(self):
        code, rows, worst, plates, error = run(CASES / "balanced.spice", "--nets", "bp")
        self.assertEqual(code, 0)
        self.assertEqual(rows["bp-vinp"], ("bn-vinn", 1.0, 1.0, 0.0))
        self.assertEqual(rows["bp-vgp"], ("bn-vgn", 2.0, 2.0, 0.0))
        # split capacitors between the same nets add up
        self.assertEqual(rows["bp-vcmi"], ("bn-vcmi", 0.5, 0.5, 0.0))
        self.assertNotIn("bp-bn", rows)
        self.assertEqual(worst, 0.0)

    def test_swapped_pair_shows_its_sign(self):
        code, rows, worst, plates, error = run(CASES / "swapped.spice", "--nets", "bp")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(rows["bp-vinp"][3], 5.2)
        self.assertAlmostEqual(rows["bp-vgp"][3], -3.0)
        self.assertAlmostEqual(worst, 5.2)

    # The worst difference is the largest in magnitude, wherever it stands: each case has a small
    # positive difference and a larger negative one, printed first in one case and last in the other
    # (--min hides the empty rows of the nets that only the twin touches).
    def test_worst_is_largest_magnitude_printed_first(self):
        code, rows, worst, plates, error = run(CASES / "unequal_first.spice", "--nets", "bp", "--min", "0.5")
        self.assertEqual(code, 0)
        self.assertEqual(list(rows), ["bp-vgp", "bp-vinp"])
        self.assertAlmostEqual(rows["bp-vgp"][3], -4.0)
        self.assertAlmostEqual(rows["bp-vinp"][3], 1.0)
        self.assertAlmostEqual(worst, 4.0)

    def test_worst_is_largest_magnitude_printed_last(self):
        code, rows, worst, plates, error = run(CASES / "unequal_last.spice", "--nets", "bp", "--min", "0.5")
        self.assertEqual(code, 0)
        self.assertEqual(list(rows), ["bp-vgp", "bp-vinp"])
        self.assertAlmostEqual(rows["bp-vgp"][3], 1.0)
        self.assertAlmostEqual(rows["bp-vinp"][3], -4.0)
        self.assertAlmostEqual(worst, 4.0)

    def test_hidden_rows_do_not_set_the_worst(self):
        code, rows, worst, plates, error = run(CASES / "unequal_last.spice", "--nets", "bp", "--min", "3")
        self.assertEqual(code, 0)
        self.assertEqual(list(rows), ["bp-vinp"])
        self.assertAlmostEqual(worst, 4.0)
        code, rows, worst, plates, error = run(CASES / "unequal_first.spice", "--nets", "bp", "--min", "3")
        self.assertEqual(list(rows), ["bp-vgp"])
        self.assertAlmostEqual(worst, 4.0)

    def test_share_plates(self):
        code, rows, worst, plates, error = run(CASES / "plates.spice", "--nets", "tp", "--plates", "tp", "ap")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(plates[("coupling", "tp-ap")], 0.2)
        self.assertAlmostEqual(plates[("coupling", "tn-an")], 0.3)
        self.assertAlmostEqual(plates[("coupling", "ap-an")], 0.1)
        self.assertAlmostEqual(plates[("coupling", "tp-tn")], 0.001)
        # a plate's wiring is all its capacitance to other nets, its twin's printed beside it
        self.assertAlmostEqual(plates[("wiring", "tp")], 40.201)
        self.assertAlmostEqual(plates[("wiring", "tn")], 40.301)
        self.assertAlmostEqual(plates[("wiring", "ap")], 40.3)
        self.assertAlmostEqual(plates[("wiring", "an")], 40.4)
        self.assertAlmostEqual(rows["tp-ap"][3], -0.1)

    def test_garbled_value_fails(self):
        code, rows, worst, plates, error = run(CASES / "garbled.spice", "--nets", "bp")
        self.assertNotEqual(code, 0)
        self.assertIsNone(worst)
        self.assertIn("garbled.spice:4", error)

    def test_truncated_line_fails(self):
        code, rows, worst, plates, error = run(CASES / "truncated.spice", "--nets", "bp")
        self.assertNotEqual(code, 0)
        self.assertIsNone(worst)
        self.assertIn("truncated.spice:4", error)

    def test_missing_file_fails(self):
        code, rows, worst, plates, error = run(CASES / "missing.spice")
        self.assertNotEqual(code, 0)
        self.assertIsNone(worst)


if __name__ == "__main__":
    unittest.main()
