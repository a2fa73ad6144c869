import importlib.util
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "results.py"
CASES = ROOT / "tests" / "cases" / "results"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def table_of(record):
    done = run("table", record, "--print")
    rows = {}
    for line in done.stdout.splitlines():
        if line.startswith("| ") and "`" in line:
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            rows[cells[0].rsplit("`", 2)[1]] = cells
    return done, rows


class Table(unittest.TestCase):
    def test_each_value_lands_in_its_corner(self):
        done, rows = table_of(CASES / "record.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        header = next(line for line in done.stdout.splitlines() if line.startswith("| Row"))
        self.assertEqual(header, "| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |")
        self.assertEqual(rows["code_error"][2:5], ["1.13 LSB", "0.53 LSB", "1.66 LSB"])
        self.assertEqual(rows["phase_margin"][2:5], ["90.68 deg", "98.75 deg", "88.56 deg"])
        self.assertEqual(rows["phase_margin"][-1], "met")

    def test_spread_reads_low_to_high_in_either_order(self):
        # tt prints the high value first and ss_cold the low one
        done, rows = table_of(CASES / "record.txt")
        self.assertEqual(rows["transfer_error"][2], "-0.112 to 0.116 mV (3sigma of 20 samples)")
        self.assertEqual(rows["transfer_error"][3], "-0.121 to 0.149 mV (3sigma of 20 samples)")
        self.assertEqual(rows["transfer_error"][4], "")
        self.assertEqual(rows["transfer_error"][-1], "missed")

    def test_rows_without_values_keep_their_status(self):
        done = run("table", CASES / "record.txt", "--print")
        line = next(line for line in done.stdout.splitlines() if line.startswith("| -0.5 dBFS"))
        self.assertTrue(line.endswith("|  |  |  |  | not measured |"), line)
        self.assertIn("stretch (`switch_resistance`) | no limit |  | 72.4 kohm |  | schematic | measured (stretch) |",
                      done.stdout)

    def test_note_names_the_record_and_commit(self):
        done = run("table", CASES / "record.txt", "--print")
        self.assertIn("from `" + str(CASES / "record.txt") + "`", done.stdout)
        self.assertIn("at commit 0123456 on 2026-12-25T09:30Z", done.stdout)
        self.assertIn("Verdict: SIGNOFF OPEN vistrel", done.stdout)

    def test_readme_is_written_between_the_markers_only(self):
        with tempfile.TemporaryDirectory() as folder:
            readme = pathlib.Path(folder) / "README.md"
            shutil.copy(CASES / "readme.md", readme)
            done = run("table", CASES / "record.txt", "--readme", readme)
            self.assertEqual(done.returncode, 0, done.stderr)
            text = readme.read_text()
        self.assertTrue(text.startswith("# Design\n\nText above the table.\n\n<!-- results: begin -->\n"))
        self.assertTrue(text.endswith("<!-- results: end -->\n\nText below the table.\n"))
        self.assertNotIn("old table", text)
        self.assertIn("| 90.68 deg | 98.75 deg | 88.56 deg |", text)

    def test_readme_without_both_markers_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            readme = pathlib.Path(folder) / "README.md"
            shutil.copy(CASES / "readme_no_end.md", readme)
            done = run("table", CASES / "record.txt", "--readme", readme)
            self.assertNotEqual(done.returncode, 0)
            self.assertEqual(readme.read_text(), (CASES / "readme_no_end.md").read_text())


class BadRecords(unittest.TestCase):
    def assertFails(self, name, words):
        done = run("table", CASES / name, "--print")
        self.assertNotEqual(done.returncode, 0, name)
        self.assertIn(words, done.stderr)
        self.assertNotIn("|", done.stdout)

    def test_missing_record(self):
        self.assertFails("no_such_record.txt", "No such file")

    def test_missing_section(self):
        self.assertFails("no_values_section.txt", "sections are")

    def test_short_commit(self):
        self.assertFails("short_commit.txt", "not a full hash")

    def test_summary_without_verdict(self):
        self.assertFails("no_verdict.txt", "one verdict")

    def test_row_with_a_missing_cell(self):
        self.assertFails("missing_cell.txt", "7 cells")

    def test_values_that_disagree_with_the_table(self):
        self.assertFails("values_disagree.txt", "do not match")

    def test_values_of_no_row(self):
        self.assertFails("stray_values.txt", "belong to no row")

    def test_value_that_is_not_a_number(self):
        self.assertFails("text_value.txt", "not a number")

    def test_figure_that_is_not_a_number(self):
        self.assertFails("figures_text_value.txt", "convert.code_6 at tt is 'four hundred'")

    def test_figures_without_header(self):
        self.assertFails("figures_no_header.txt", "the figures have no header")


class Record(unittest.TestCase):
    def record(self, name):
        with tempfile.TemporaryDirectory() as folder:
            output = pathlib.Path(folder) / "record.txt"
            done = run("record", name, "--build", CASES / "last_run", "-o", output)
            text = output.read_text() if output.exists() else None
            table = run("table", output, "--print") if text else None
        return done, text, table

    def test_record_of_a_run_reads_back(self):
        done, text, table = self.record("core")
        self.assertEqual(done.returncode, 0, done.stderr)
        commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
        self.assertIn(f"commit: {commit}\n", text)
        self.assertEqual(table.returncode, 0, table.stderr)
        self.assertIn("| 90.68 deg | 98.75 deg | 88.56 deg | layout | met |", table.stdout)

    def test_summary_of_another_run_fails(self):
        done, text, table = self.record("other")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("does not end with the verdict", done.stderr)
        self.assertIsNone(text)

    def test_inputs_unlike_the_commit_fail(self):
        done, text, table = self.record("stale")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("differ from commit", done.stderr)
        self.assertIn("README.md", done.stderr)
        self.assertIsNone(text)

    def test_missing_run_fails(self):
        done, text, table = self.record("vistrel")
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(text)


class Figures(unittest.TestCase):
    def record(self, name):
        with tempfile.TemporaryDirectory() as folder:
            output = pathlib.Path(folder) / "record.txt"
            done = run("record", name, "--build", CASES / "last_run", "-o", output)
            text = output.read_text() if output.exists() else None
        return done, text

    def figures_of(self, text):
        return text.split("\n## figures\n", 1)[1].splitlines()

    def test_every_printed_figure_is_kept(self):
        done, text = self.record("core")
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = self.figures_of(text)
        self.assertEqual(lines[0], "bench,where,figure,value")
        self.assertEqual(lines[1:3], ["run,,core.area_um2,63373", "run,,spec.phase_margin,88.56026"])
        self.assertIn("loop,ss_cold,pm_deg,98.75315", lines)
        self.assertIn("loop,ff_hot,gain_db,68.8", lines)
        self.assertIn("power,tt,reference_uw,0.84", lines)
        self.assertEqual(len([line for line in lines if line.startswith("loop,")]), 9)

    def test_samples_keep_their_number_in_order(self):
        done, text = self.record("core")
        lines = [line for line in self.figures_of(text) if line.startswith("offset,")]
        self.assertEqual(lines, ["offset,tt sample 2,code,255", "offset,tt sample 2,vos_mv,-1.25",
                                 "offset,tt sample 10,code,257", "offset,tt sample 10,vos_mv,2.5"])

    def test_figures_read_back(self):
        results = load_results()
        record = results.read_record(str(CASES / "record_figures.txt"))
        self.assertEqual(record["figures"][1], ("convert", "tt", "code_1", 26.0))
        self.assertEqual(record["figures"][-1], ("offset", "tt sample 3", "vos_mv", -1.5))
        self.assertIsNone(results.read_record(str(CASES / "record.txt"))["figures"])

    def test_report_without_figures_fails(self):
        done, text = self.record("nofigures")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("report.json holds no figures", done.stderr)
        self.assertIsNone(text)

    def test_figure_printed_as_text_fails(self):
        done, text = self.record("badvalue")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("pm_deg is printed as 'failed'", done.stderr)
        self.assertIsNone(text)

    def test_point_without_log_fails(self):
        done, text = self.record("nolog")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("loop/ss_cold holds no run.log", done.stderr)
        self.assertIsNone(text)


def load_results():
    spec = importlib.util.spec_from_file_location("results", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class CommittedRecords(unittest.TestCase):
    def test_every_record_in_doc_runs_reads(self):
        records = sorted((ROOT / "doc" / "runs").glob("signoff-*.txt"))
        self.assertTrue(records, "no sign-off record in doc/runs")
        for record in records:
            done = run("table", record, "--print")
            self.assertEqual(done.returncode, 0, f"{record.name}: {done.stderr}")


if __name__ == "__main__":
    unittest.main()
