# dogtrot model tests: deck composition and the block-run reader
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import decks  # noqa: E402

CASES = "tests/cases"


class Compose(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.header = os.path.join(self.tmp, "header.spice")
        self.netlist = os.path.join(self.tmp, "cells.spice")
        for f in (self.header, self.netlist):
            open(f, "w").close()

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def test_includes(self):
        text = decks.compose(CASES + "/model_deck.sp", ROOT, self.header, self.netlist,
                             params={"a": 2.5}, extra=['echo "y = 2"'])
        lines = text.splitlines()
        self.assertEqual(lines[0], "dogtrot model test deck: includes resolved by model/decks.py")
        self.assertEqual(lines[1], '.include "%s"' % self.header)
        self.assertEqual(lines[2], '.include "%s"' % self.netlist)
        self.assertNotIn(".include spice/unit.sp", text)             # from the netlist
        self.assertIn('.include "%s"' % os.path.join(ROOT, "spice/cmp.sp"), lines)
        self.assertIn(".param v0 = {vrel}", lines)                   # benches/ic.sp in place
        self.assertLess(lines.index(".param a = 1"), lines.index(".param a = 2.5"))
        self.assertEqual(lines.index(".param a = 2.5") + 1, lines.index(".end"))
        self.assertEqual(lines.index('echo "y = 2"') + 1, lines.index(".endc"))

    def test_missing_files_fail(self):
        with self.assertRaises(decks.RunError):
            decks.compose(CASES + "/model_deck.sp", ROOT, self.header + ".none", self.netlist)
        with self.assertRaises(decks.RunError):
            decks.compose(CASES + "/model_deck.sp", ROOT, self.header, None)
        with self.assertRaises(decks.RunError):
            decks.compose(CASES + "/model_deck_missing.sp", ROOT, self.header, self.netlist)


class Figures(unittest.TestCase):
    def test_log(self):
        with open(os.path.join(ROOT, CASES, "model_unit_log.txt")) as fh:
            f = decks.parse_figures(fh.read())
        self.assertEqual(f["q_pc"], 6.59723)
        self.assertEqual(f["tph_ba"], 2.002827e-07)
        self.assertEqual(f["qa_pc"], 6.53089)
        self.assertNotIn("info", f)


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class Run(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def deck(self, name):
        with open(os.path.join(ROOT, CASES, name)) as fh:
            return fh.read()

    def test_prints(self):
        f = decks.run("p", self.deck("model_deck_prints.sp"), self.tmp, needs=("i_ma",))
        self.assertAlmostEqual(f["i_ma"], 1.0)

    def test_failed_run_or_missing_figure_fails(self):
        with self.assertRaises(decks.RunError):
            decks.run("q", self.deck("model_deck_quits.sp"), self.tmp, needs=("x",))
        with self.assertRaises(decks.RunError):
            decks.run("p", self.deck("model_deck_prints.sp"), self.tmp, needs=("i_ma", "v_mv"))


class Bench(unittest.TestCase):
    def test_outside_signoff_fails(self):
        import bench
        saved = {k: os.environ.pop(k) for k in list(os.environ) if k.startswith("SIGNOFF_")}
        try:
            self.assertNotEqual(bench.main(), 0)
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
