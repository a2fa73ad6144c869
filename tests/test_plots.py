import importlib.util
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spectrum"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plots", ROOT / "scripts" / "plots.py")
ideal_sine = load("ideal_sine", CASES / "ideal_sine.py")


def write(folder, lines):
    path = pathlib.Path(folder) / "codes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


class Spectrum(unittest.TestCase):
    def test_ideal_nine_bit_sine(self):
        header, rate, cycles, codes = plots.read_codes(CASES / "codes.txt")
        self.assertEqual((rate, cycles, len(codes), header["corner"]), (50000.0, 127, 4096, "tt"))
        dbfs, sndr = plots.spectrum(codes, cycles)
        self.assertAlmostEqual(dbfs[cycles], -0.5, delta=0.02)
        self.assertGreater(sndr, 55.0)
        self.assertLess(sndr, 56.0)

    def test_half_amplitude_reads_six_db_lower(self):
        codes = plots.numpy.array(ideal_sine.codes(-6.52), dtype=float)
        dbfs, sndr = plots.spectrum(codes, ideal_sine.CYCLES)
        self.assertAlmostEqual(dbfs[ideal_sine.CYCLES], -6.52, delta=0.05)
        self.assertGreater(sndr, 48.5)
        self.assertLess(sndr, 50.5)

    def test_case_file_is_what_its_generator_writes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "codes.txt"
            ideal_sine.main(path)
            self.assertEqual(path.read_text(), (CASES / "codes.txt").read_text())


class BadCodes(unittest.TestCase):
    def assertBad(self, lines, words):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.BadInput) as caught:
                plots.read_codes(write(folder, lines))
        self.assertIn(words, str(caught.exception))

    def test_missing_file(self):
        with self.assertRaises(plots.BadInput):
            plots.read_codes(CASES / "no_such_codes.txt")

    def test_header_without_cycles(self):
        self.assertBad(["# fs_hz=50000 points=3", "1", "2", "3"], "lacks cycles")

    def test_count_unlike_the_header(self):
        self.assertBad(["# fs_hz=50000 points=4 cycles=1", "1", "2", "3"], "3 codes, but the header says points=4")

    def test_code_that_is_text(self):
        self.assertBad(["# fs_hz=50000 points=2 cycles=1", "1", "x2"], "not a code: x2")

    def test_code_out_of_range(self):
        self.assertBad(["# fs_hz=50000 points=2 cycles=1", "512", "0"], "code 512 is not a 9-bit code")


class CodeErrors(unittest.TestCase):
    def test_garbled_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "code_error.csv"
            path.write_text("corner,ideal,code,error_lsb\ntt,26,26,zero\n")
            with self.assertRaises(plots.BadInput):
                plots.read_code_errors(path)


if __name__ == "__main__":
    unittest.main()
