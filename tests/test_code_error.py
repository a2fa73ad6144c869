import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "code_error.py"
CASES = ROOT / "tests" / "cases" / "code_error"


def run(name):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return done.returncode, figures


class CodeError(unittest.TestCase):
    def test_ideal_codes_have_no_error(self):
        code, figures = run("ideal.log")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["code_error_lsb"], 0, places=3)
        self.assertAlmostEqual(figures["endpoint_gain"], 1, places=4)

    def test_worst_is_found_above_the_line(self):
        code, figures = run("plus_three_at_3.log")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["code_error_lsb"], 3, places=3)
        self.assertAlmostEqual(figures["code_error_signed_lsb"], 3, places=3)

    def test_worst_is_found_below_the_line(self):
        code, figures = run("minus_three_at_4.log")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["code_error_lsb"], 3, places=3)
        self.assertAlmostEqual(figures["code_error_signed_lsb"], -3, places=3)

    def test_error_is_referred_through_the_fitted_gain(self):
        # Half a code off at half gain is one LSB at the input.
        code, figures = run("half_gain.log")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["endpoint_gain"], 0.5, places=3)
        self.assertAlmostEqual(figures["code_error_lsb"], 1, places=2)

    def test_offset_is_removed_and_reported(self):
        code, figures = run("offset_four.log")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["code_error_lsb"], 0, places=3)
        self.assertAlmostEqual(figures["endpoint_offset_lsb"], 4, places=2)

    def test_missing_code_fails(self):
        self.assertNotEqual(run("missing_code.log")[0], 0)

    def test_garbled_code_fails(self):
        self.assertNotEqual(run("garbled_code.log")[0], 0)

    def test_falling_codes_fail(self):
        self.assertNotEqual(run("falling_codes.log")[0], 0)

    def test_absent_run_fails(self):
        self.assertNotEqual(run("no_such_run.log")[0], 0)


if __name__ == "__main__":
    unittest.main()
