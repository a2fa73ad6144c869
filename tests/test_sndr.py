import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import sndr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases', 'sndr')
SCRIPT = os.path.join(os.path.dirname(__file__), '..', 'scripts', 'sndr.py')


def noisy_sine(points, cycles, amplitude, sigma, seed=7):
    generator = numpy.random.default_rng(seed)
    n = numpy.arange(points)
    return amplitude * numpy.sin(2 * numpy.pi * cycles * n / points) + generator.normal(0, sigma, points)


def quantised_sine(points, cycles, bits, dbfs):
    amplitude = 2 ** (bits - 1) * 10 ** (dbfs / 20)
    n = numpy.arange(points)
    codes = numpy.floor(2 ** (bits - 1) + amplitude * numpy.sin(2 * numpy.pi * cycles * n / points))
    return numpy.clip(codes, 0, 2 ** bits - 1).astype(int).tolist()


class KnownAnswers(unittest.TestCase):
    def test_sine_in_white_noise(self):
        # 200 codes peak and 2 codes rms give 10 log10(200^2 / 2 / 2^2) = 36.99 dB
        value = sndr.sndr_db(noisy_sine(4096, 127, 200.0, 2.0), 127)
        self.assertAlmostEqual(value, 36.99, delta=0.15)

    def test_twice_the_noise_costs_six_db(self):
        once = sndr.sndr_db(noisy_sine(4096, 127, 200.0, 2.0), 127)
        twice = sndr.sndr_db(noisy_sine(4096, 127, 200.0, 4.0), 127)
        self.assertAlmostEqual(once - twice, 6.02, delta=0.1)

    def test_ideal_nine_bit_quantiser(self):
        # 6.02 N + 1.76 dB less the 0.5 dB of back-off
        value = sndr.sndr_db(quantised_sine(4096, 127, 9, -0.5), 127)
        self.assertAlmostEqual(value, 55.44, delta=0.4)

    def test_signal_level(self):
        level = sndr.signal_dbfs(quantised_sine(4096, 127, 9, -0.5), 127, 512)
        self.assertAlmostEqual(level, -0.5, delta=0.02)

    def test_wrong_bin_reads_no_signal(self):
        value = sndr.sndr_db(noisy_sine(4096, 127, 200.0, 2.0), 131)
        self.assertLess(value, -20)

    def test_coherent_inputs(self):
        inputs = sndr.sine_inputs(1024, 31, 0.4)
        self.assertEqual(len(inputs), 1024)
        self.assertAlmostEqual(max(inputs), 0.4, delta=1e-3)
        self.assertAlmostEqual(min(inputs), -0.4, delta=1e-3)
        self.assertEqual(sndr.largest_prime_below(128), 127)

    def test_incoherent_inputs_fail(self):
        with self.assertRaises(ValueError):
            sndr.sine_inputs(1024, 32, 0.4)
        with self.assertRaises(ValueError):
            sndr.sine_inputs(1000, 31, 0.4)


class BadRecords(unittest.TestCase):
    def run_script(self, path):
        return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)

    def test_garbled_line_fails(self):
        result = self.run_script(os.path.join(CASES, 'garbled.txt'))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn('sndr_db', result.stdout)

    def test_short_record_fails(self):
        result = self.run_script(os.path.join(CASES, 'short.txt'))
        self.assertNotEqual(result.returncode, 0)

    def test_record_without_cycles_fails(self):
        result = self.run_script(os.path.join(CASES, 'no_cycles.txt'))
        self.assertNotEqual(result.returncode, 0)

    def test_missing_record_fails(self):
        result = self.run_script(os.path.join(CASES, 'absent.txt'))
        self.assertNotEqual(result.returncode, 0)

    def test_whole_record_through_the_script(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, 'codes.txt')
            sndr.write_codes(path, quantised_sine(4096, 127, 9, -0.5), corner='tt', points=4096, cycles=127)
            result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        value = float(result.stdout.split('sndr_db = ')[1].split()[0])
        self.assertAlmostEqual(value, 55.44, delta=0.4)


if __name__ == '__main__':
    unittest.main()
