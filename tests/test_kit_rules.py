import pathlib
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV, PSD, NWELL, METAL2 = (1, 0), (14, 0), (31, 0), (10, 0)


def write(path, shapes, cell="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for spec, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0, y0, x1, y1)]


def run(path, *extra):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        key, equals, value = line.partition(" = ")
        if equals:
            figures[key] = float(value)
    return done.returncode, figures, done.stdout


class Latchup(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "case.gds"

    def tearDown(self):
        self.folder.cleanup()

    def test_far_corner_is_measured(self):
        # the N+ corner at (0, 0) is 11 um from the tie's near edge
        write(self.path, [(ACTIV, 0, 0, 1, 1)] + tie(11, 0, 12, 1))
        code, figures, _ = run(self.path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_distance_um"], 11.0, places=2)
        self.assertAlmostEqual(figures["lu_b_margin_um"], 9.0, places=2)

    def test_diagonal_distance_is_euclidean(self):
        write(self.path, [(ACTIV, 0, 0, 1, 1)] + tie(13, 10, 14, 11))
        code, figures, _ = run(self.path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_distance_um"], (13 ** 2 + 10 ** 2) ** 0.5, places=2)

    def test_every_part_of_a_long_area_counts(self):
        # one end of the strip is beside the tie, the other 25 um away
        write(self.path, [(ACTIV, 0, 0, 26, 1)] + tie(-2, 0, -1, 1))
        code, figures, stdout = run(self.path)
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lu_b_distance_um"], 27.0, places=2)
        self.assertIn("broken: lu_b", stdout)

    def test_worst_area_in_both_orders(self):
        for near, far in (((0, 0, 1, 1), (30, 0, 31, 1)), ((30, 0, 31, 1), (0, 0, 1, 1))):
            write(self.path, [(ACTIV, *near), (ACTIV, *far)] + tie(13, 0, 14, 1))
            code, figures, _ = run(self.path)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["lu_b_distance_um"], 17.0, places=2)

    def test_area_inside_a_well_is_not_judged(self):
        write(self.path, [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)] + tie(40, 0, 41, 1))
        code, figures, stdout = run(self.path)
        self.assertEqual(code, 0)
        self.assertIn("no N+ area outside a well", stdout)

    def test_no_tie_at_all_fails(self):
        write(self.path, [(ACTIV, 0, 0, 1, 1)])
        code, _, _ = run(self.path)
        self.assertEqual(code, 1)


class WideSpacing(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "case.gds"

    def tearDown(self):
        self.folder.cleanup()

    def test_space_beside_a_wide_line(self):
        write(self.path, [(METAL2, 0, 0, 0.5, 5), (METAL2, 0.75, 0, 0.95, 5)])
        code, figures, _ = run(self.path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["m2_space_um"], 0.25, places=3)
        self.assertAlmostEqual(figures["m2_margin_um"], 0.01, places=3)

    def test_too_close_fails(self):
        write(self.path, [(METAL2, 0, 0, 0.5, 5), (METAL2, 0.73, 0, 0.93, 5)])
        code, figures, stdout = run(self.path)
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["m2_margin_um"], -0.01, places=3)
        self.assertIn("broken: m2", stdout)

    def test_narrow_lines_and_short_runs_are_not_judged(self):
        # two narrow lines at 0.22 um, and a wide line beside a stub shorter than 1 um
        write(self.path, [(METAL2, 0, 0, 0.3, 5), (METAL2, 0.52, 0, 0.82, 5),
                          (METAL2, 10, 0, 10.5, 5), (METAL2, 10.72, 0, 10.92, 0.8)])
        code, figures, _ = run(self.path)
        self.assertEqual(code, 0)
        self.assertNotIn("m2_space_um", figures)

    def test_smallest_space_in_both_orders(self):
        for first, second in ((0.30, 0.26), (0.26, 0.30)):
            write(self.path, [(METAL2, 0, 0, 0.5, 5), (METAL2, 0.5 + first, 0, 0.7 + first, 5),
                              (METAL2, 20, 0, 20.5, 5), (METAL2, 20.5 + second, 0, 20.7 + second, 5)])
            code, figures, _ = run(self.path)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["m2_space_um"], 0.26, places=3)

    def test_wide_and_long_lines_need_more(self):
        write(self.path, [(METAL2, 0, 0, 11, 12), (METAL2, 11.5, 0, 11.7, 12)])
        code, figures, stdout = run(self.path)
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["m2_10_margin_um"], -0.1, places=3)
        self.assertIn("m2_10", stdout)


class BadInput(unittest.TestCase):
    def test_missing_layout_fails(self):
        code, _, stdout = run("/nonexistent/core.gds")
        self.assertEqual(code, 1)
        self.assertIn("no layout", stdout)

    def test_garbled_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "core.gds"
            path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
            code, _, _ = run(path)
            self.assertEqual(code, 1)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "core.gds"
            write(path, [(METAL2, 0, 0, 1, 1)], cell="other")
            code, _, stdout = run(path)
            self.assertEqual(code, 1)
            self.assertIn("no cell", stdout)


if __name__ == "__main__":
    unittest.main()
