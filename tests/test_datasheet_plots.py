import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots  # noqa: E402


class RunFolders(unittest.TestCase):
    def test_folder_name_gives_corner_temp_and_vdd(self):
        self.assertEqual(datasheet_plots.run_point("ss_temp_0_vdd_0.65"), ("ss", 0.0, 0.65))
        self.assertEqual(datasheet_plots.run_point("fs_temp_27_vdd_0.85"), ("fs", 27.0, 0.85))
        self.assertEqual(datasheet_plots.run_point("tt"), ("tt", None, None))

    def test_unknown_folder_fails(self):
        with self.assertRaises(ValueError):
            datasheet_plots.run_point("slow_cold")

    def test_figures_of_a_log(self):
        log = "t_wl = 1.6e-08\nt_access_ns = 40.931\nNote: text = words\n"
        values = datasheet_plots.figures(log)
        self.assertEqual(values["t_access_ns"], 40.931)
        self.assertEqual(values["t_wl"], 1.6e-08)
        self.assertNotIn("text", values)

    def test_a_failed_measure_is_none(self):
        values = datasheet_plots.figures("t_access_ns         =   failed\n")
        self.assertIn("t_access_ns", values)
        self.assertIsNone(values["t_access_ns"])

    def test_a_figure_printed_twice_differently_fails(self):
        with self.assertRaises(ValueError):
            datasheet_plots.figures("t_access_ns = 40\nt_access_ns = 41\n")

    def test_bench_runs_by_point(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, value in (("ss_temp_0_vdd_0.75", 40.9), ("ss_temp_0_vdd_0.65", 95.0)):
                run = pathlib.Path(folder, "spec", "read_access", name)
                run.mkdir(parents=True)
                (run / "run.log").write_text(f"t_access_ns = {value}\n")
            points = datasheet_plots.bench_runs(folder, "read_access", "t_access_ns")
            self.assertEqual(points[("ss", 0.0, 0.75)], 40.9)
            self.assertEqual(points[("ss", 0.0, 0.65)], 95.0)

    def test_a_run_without_its_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder, "spec", "read_access", "tt_temp_27_vdd_0.8")
            run.mkdir(parents=True)
            (run / "run.log").write_text("t_wl = 1e-8\n")
            with self.assertRaises(ValueError):
                datasheet_plots.bench_runs(folder, "read_access", "t_access_ns")
        with self.assertRaises(FileNotFoundError):
            datasheet_plots.bench_runs("/nonexistent", "read_access", "t_access_ns")

    def test_block_figures_need_every_block(self):
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder, "spec", "power", "tt_temp_27_vdd_0.8")
            run.mkdir(parents=True)
            text = "".join(f"q_ones_{block}_pc = {index + 1}\n"
                           for index, block in enumerate(datasheet_plots.BLOCKS))
            (run / "run.log").write_text(text)
            values = datasheet_plots.block_figures(folder, "power", "q_ones_{block}_pc")
            self.assertEqual(values["column"], 1.0)
            self.assertEqual(values["ctrl"], 5.0)
            (run / "run.log").write_text(text.replace("q_ones_wdrv_pc", "q_zeros_wdrv_pc"))
            with self.assertRaises(ValueError):
                datasheet_plots.block_figures(folder, "power", "q_ones_{block}_pc")


if __name__ == "__main__":
    unittest.main()
