# dogtrot datasheet table tests: worst figures, netlists, not-measured rows and bad inputs
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_table as dt  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CONFIG = os.path.join(CASES, "datasheet_config.toml")
NAME = "datasheet_config"  # the configuration's name: its file's


class Run(unittest.TestCase):
    """A run's result folder built from the cases in a scratch folder."""

    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix="datasheet_test_")
        self.spec = os.path.join(self.tmp, NAME, "spec")
        os.makedirs(self.spec)
        self.use_values("datasheet_values.csv")
        shutil.copy(os.path.join(CASES, "datasheet_table.md"), os.path.join(self.spec, "table.md"))
        shutil.copy(os.path.join(CASES, "datasheet_report.json"),
                    os.path.join(self.tmp, NAME, "report.json"))
        self.page = os.path.join(self.tmp, "datasheet.md")
        shutil.copy(os.path.join(CASES, "datasheet_page.md"), self.page)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def use_values(self, case):
        shutil.copy(os.path.join(CASES, case), os.path.join(self.spec, "values.csv"))

    def edit(self, name, old, new):
        path = os.path.join(self.spec, name) if name != "report.json" else \
            os.path.join(self.tmp, NAME, name)
        with open(path) as fh:
            text = fh.read()
        self.assertIn(old, text)
        with open(path, "w") as fh:
            fh.write(text.replace(old, new))

    def rows(self):
        _, items, _ = dt.config_rows(CONFIG, ROOT, self.tmp)
        return {i["name"]: i for i in items}

    def generate(self):
        return dt.generate("test run of commit 0000000, 2026-12-20", [CONFIG], ROOT, self.tmp)

    def fails(self):
        with self.assertRaises(dt.DatasheetError):
            self.generate()


class Worst(Run):
    def check(self):
        r = self.rows()
        self.assertEqual(r["ripple"]["worst"], ("ff_hot", 30.0))        # max: the greatest
        self.assertEqual(r["ripple"]["tt"], ("tt", 20.0))
        self.assertEqual(r["efficiency"]["worst"], ("ss_cold", 54.0))   # min: the least
        self.assertEqual(r["regulation"]["worst"], ("ff_hot", 820.0))   # both: nearest a limit
        self.assertEqual(r["dead_ab"]["worst"], ("ff_hot", 179.0))
        self.assertEqual(r["trip_mismatch"]["worst"], ("ff_hot sample 2", 421.5))
        self.assertEqual(r["trip_mismatch"]["tt"], ("tt sample 2", 520.0))

    def test_in_file_order(self):
        self.check()

    def test_in_reversed_order(self):
        self.use_values("datasheet_values_reversed.csv")
        self.check()

    def test_margin_not_value_for_two_limits(self):
        row = {"name": "w", "min": 760, "max": 840}
        self.assertEqual(dt.worst_of(row, [("a", 785.0), ("b", 820.0)]), ("b", 820.0))
        self.assertEqual(dt.worst_of(row, [("b", 820.0), ("a", 785.0)]), ("b", 820.0))
        self.assertEqual(dt.worst_of(row, [("a", 770.0), ("b", 820.0)]), ("a", 770.0))


class Corners(unittest.TestCase):
    def test_corner_and_its_conditions(self):
        self.assertEqual(dt.corner_of("ss_1v89"), "ss_1v89")
        self.assertEqual(dt.corner_of("tt, sigma of 30 samples"), "tt")
        self.assertEqual(dt.corner_of("ff_hot sample 3"), "ff_hot")
        self.assertEqual(dt.corner_of("ss_cold temp=100"), "ss_cold temp=100")

    def test_unreadable_fails(self):
        with self.assertRaises(dt.DatasheetError):
            dt.corner_of("")


class Cells(Run):
    def test_netlist_from_the_bench(self):
        r = self.rows()
        self.assertEqual(r["ripple"]["source"],
                         "extracted unit and start-up block, other blocks schematic")
        self.assertEqual(r["dead_ab"]["source"], "extracted unit")
        self.assertEqual(r["offset_sigma"]["source"], "schematic")
        self.assertEqual(r["tie_toggles"]["source"],
                         "schematic (comparator, clock tree, drivers), routed interleaver")
        self.assertEqual(r["logic_bench"]["source"], "Icarus")

    def test_unknown_bench_fails(self):
        with self.assertRaises(dt.DatasheetError):
            dt.source_of({"name": "x", "bench": "nobench"})

    def test_not_measured_is_not_zero(self):
        text = self.generate()
        line = [l for l in text.splitlines() if l.startswith("| `model_agreement`")][0]
        cells = [c.strip() for c in line.split(" | ")]
        self.assertEqual(cells[2:4], ["not measured", "not measured"])
        self.assertIn("open item", line)
        self.assertNotIn("| 0 |", line)

    def test_groups_states_and_run(self):
        text = self.generate()
        self.assertIn("test run of commit 0000000, 2026-12-20", text)
        self.assertIn("SIGNOFF OPEN", text)
        stretch = [l for l in text.splitlines() if l.startswith("| `efficiency_stretch`")][0]
        self.assertIn("missed (stretch, gates nothing)", stretch)
        self.assertNotIn("on the schematic", text)
        tie = [l for l in text.splitlines() if l.startswith("| `tie_toggles`")][0]
        self.assertIn("not run at tt", tie)
        self.assertIn("| DRC of cell unit | no violation | no violation | met |", text)

    def test_numbers(self):
        self.assertEqual(dt.fmt(0.0), "0")
        self.assertEqual(dt.fmt(179.0), "179")
        self.assertEqual(dt.fmt(19.4313), "19.43")
        self.assertEqual(dt.fmt(0.170455), "0.1705")
        self.assertEqual(dt.fmt(1053.87), "1054")
        self.assertEqual(dt.fmt(-0.012), "-0.012")
        self.assertEqual(dt.fmt(60.3954), "60.4")
        self.assertEqual(dt.fmt(798.589), "798.6")


class Rewrite(Run):
    def test_only_between_markers(self):
        self.assertEqual(dt.main(["--run", "test run", "--config", CONFIG, "--root", ROOT,
                                  "--results", self.tmp, "--datasheet", self.page]), 0)
        with open(self.page) as fh:
            page = fh.read()
        self.assertTrue(page.startswith("# A datasheet page for the table test\n\nText before"))
        self.assertTrue(page.endswith(dt.END + "\n\nText after the table.\n"))
        self.assertNotIn("old table", page)
        self.assertIn("| `ripple`: Output ripple at 2 mA | at most 60 mV | 20 | 30 (ff_hot) |", page)

    def test_failure_leaves_the_page(self):
        os.remove(os.path.join(self.spec, "values.csv"))
        with open(self.page) as fh:
            before = fh.read()
        self.assertEqual(dt.main(["--run", "test run", "--config", CONFIG, "--root", ROOT,
                                  "--results", self.tmp, "--datasheet", self.page]), 1)
        with open(self.page) as fh:
            self.assertEqual(fh.read(), before)

    def test_page_without_markers(self):
        with open(self.page, "w") as fh:
            fh.write("# no markers\n")
        with self.assertRaises(dt.DatasheetError):
            dt.rewrite(self.page, "x")

    def test_empty_run_name(self):
        with self.assertRaises(dt.DatasheetError):
            dt.generate("  ", [CONFIG], ROOT, self.tmp)


class BadInput(Run):
    def test_missing_values(self):
        os.remove(os.path.join(self.spec, "values.csv"))
        self.fails()

    def test_missing_table(self):
        os.remove(os.path.join(self.spec, "table.md"))
        self.fails()

    def test_missing_report(self):
        os.remove(os.path.join(self.tmp, NAME, "report.json"))
        self.fails()

    def test_empty_values(self):
        open(os.path.join(self.spec, "values.csv"), "w").close()
        self.fails()

    def test_wrong_header(self):
        self.edit("values.csv", "row,where,value,unit,netlist", "row,where,value")
        self.fails()

    def test_value_not_a_number(self):
        self.edit("values.csv", "ripple,ss_cold,5.0", "ripple,ss_cold,five")
        self.fails()

    def test_value_nan(self):
        self.edit("values.csv", "ripple,ss_cold,5.0", "ripple,ss_cold,nan")
        self.fails()

    def test_short_line(self):
        self.edit("values.csv", "ripple,ss_cold,5.0,mV,schematic", "ripple,ss_cold")
        self.fails()

    def test_measured_row_without_figures(self):
        self.edit("values.csv", "ripple,tt,20.0,mV,schematic\nripple,ss_cold,5.0,mV,schematic\n"
                  "ripple,ff_hot,30.0,mV,schematic\n", "")
        self.fails()

    def test_figure_of_a_row_not_in_the_table(self):
        with open(os.path.join(self.spec, "values.csv"), "a") as fh:
            fh.write("stray,tt,1.0,mV,schematic\n")
        self.fails()

    def test_not_measured_row_with_figures(self):
        with open(os.path.join(self.spec, "values.csv"), "a") as fh:
            fh.write("model_agreement,tt,5.0,%,schematic\n")
        self.fails()

    def test_table_and_values_disagree(self):
        self.edit("values.csv", "ripple,ff_hot,30.0", "ripple,ff_hot,31.0")
        self.fails()

    def test_table_row_not_in_the_configuration(self):
        self.edit("table.md", "| Output ripple at 2 mA |", "| Output ripple at 3 mA |")
        self.fails()

    def test_table_row_cut_short(self):
        self.edit("table.md", "| 5 | 30 | met on the schematic |", "| 5 |")
        self.fails()

    def test_table_header(self):
        self.edit("table.md", "| Row | Limit | Worst |", "| Row | Bound | Worst |")
        self.fails()

    def test_table_state_unknown(self):
        self.edit("table.md", "| 5 | 30 | met on the schematic |", "| 5 | 30 | fine |")
        self.fails()

    def test_report_garbled(self):
        with open(os.path.join(self.tmp, NAME, "report.json"), "w") as fh:
            fh.write("{\"verdict\": ")
        self.fails()


if __name__ == "__main__":
    unittest.main()
