import contextlib
import io
import os
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import bist_bench  # noqa: E402

BENCH_FIGURES = bist_bench.BENCHES["bist_bench"]["figures"]
RESET_FIGURES = bist_bench.BENCHES["bist_reset"]["figures"]


def log(name):
    return (CASES / name).read_text()


class ParseLog(unittest.TestCase):
    def test_clean_run(self):
        figures = bist_bench.parse_log(log("bist_log_clean.txt"), BENCH_FIGURES)
        self.assertEqual(figures["failures"], 0)
        self.assertEqual(figures["cases"], 22)
        self.assertEqual(figures["run_cycles"], 326)

    def test_missed_fault_is_counted(self):
        figures = bist_bench.parse_log(log("bist_log_missed_fault.txt"), BENCH_FIGURES)
        self.assertEqual(figures["failures"], 1)
        self.assertEqual(figures["cases"], 22)

    def test_unknown_outputs_are_counted(self):
        figures = bist_bench.parse_log(log("bist_log_reset_unknown.txt"), RESET_FIGURES)
        self.assertEqual(figures["unknown_outputs"], 16)
        self.assertEqual(figures["output_bits"], 32)

    def test_run_cut_short_fails(self):
        with self.assertRaises(bist_bench.BenchError):
            bist_bench.parse_log(log("bist_log_truncated.txt"), BENCH_FIGURES)

    def test_garbled_figure_fails(self):
        with self.assertRaises(bist_bench.BenchError):
            bist_bench.parse_log(log("bist_log_garbled.txt"), BENCH_FIGURES)

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(bist_bench.BenchError):
            bist_bench.parse_log(log("bist_log_twice.txt"), BENCH_FIGURES)

    def test_fatal_line_fails_despite_figures(self):
        with self.assertRaises(bist_bench.BenchError):
            bist_bench.parse_log(log("bist_log_fatal.txt"), BENCH_FIGURES)

    def test_empty_log_fails(self):
        with self.assertRaises(bist_bench.BenchError):
            bist_bench.parse_log("", RESET_FIGURES)


class Command(unittest.TestCase):
    """The command runs in a scratch copy of the files it needs."""

    def setUp(self):
        self.scratch = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.scratch)
        self.environment = dict(os.environ)
        self.addCleanup(self.restore)
        os.environ["SIGNOFF_DIR"] = str(self.scratch / "run")
        self.cwd = os.getcwd()
        os.chdir(self.scratch)

    def restore(self):
        os.chdir(self.cwd)
        os.environ.clear()
        os.environ.update(self.environment)

    def run_bench(self, name):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return bist_bench.main(["bist_bench.py", name])

    def place(self, source, target):
        path = self.scratch / target
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, path)

    def test_reset_bench_runs(self):
        self.place(ROOT / "rtl" / "bist.sv", "rtl/bist.sv")
        self.place(ROOT / "bench" / "bist" / "reset_tb.sv", "bench/bist/reset_tb.sv")
        self.assertEqual(self.run_bench("bist_reset"), 0)

    def test_missing_source_fails(self):
        self.place(ROOT / "bench" / "bist" / "reset_tb.sv", "bench/bist/reset_tb.sv")
        self.assertEqual(self.run_bench("bist_reset"), 1)

    def test_missing_model_parameters_fail(self):
        for source in bist_bench.BENCHES["bist_bench"]["sources"]:
            self.place(ROOT / source, source)
        self.assertEqual(self.run_bench("bist_bench"), 1)

    def test_fatal_bench_fails(self):
        self.place(ROOT / "rtl" / "bist.sv", "rtl/bist.sv")
        self.place(CASES / "bist_fatal_tb.sv", "bench/bist/reset_tb.sv")
        self.assertEqual(self.run_bench("bist_reset"), 1)

    def test_bench_without_its_figure_fails(self):
        self.place(ROOT / "rtl" / "bist.sv", "rtl/bist.sv")
        self.place(CASES / "bist_silent_tb.sv", "bench/bist/reset_tb.sv")
        self.assertEqual(self.run_bench("bist_reset"), 1)

    def test_missing_simulator_fails(self):
        self.place(ROOT / "rtl" / "bist.sv", "rtl/bist.sv")
        self.place(ROOT / "bench" / "bist" / "reset_tb.sv", "bench/bist/reset_tb.sv")
        os.environ["PATH"] = str(self.scratch / "empty")
        self.assertEqual(self.run_bench("bist_reset"), 1)

    def test_unknown_bench_fails(self):
        self.assertNotEqual(self.run_bench("bist_flow"), 0)


if __name__ == "__main__":
    unittest.main()
