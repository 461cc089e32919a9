import os
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "trim"))

import columnsim  # noqa: E402
import trim  # noqa: E402
import write_trimmed  # noqa: E402


def threshold_write(pw_needed, as_needed):
    """A column that writes once both codes reach their thresholds."""
    calls = []

    def passes(pw, assist):
        calls.append((pw, assist))
        return pw >= pw_needed and assist >= as_needed
    return passes, calls


class Search(unittest.TestCase):
    def test_one_step_above_each_threshold(self):
        passes, _ = threshold_write(2, 1)
        self.assertEqual(trim.search(passes), (3, 2))

    def test_unequal_thresholds_both_orders(self):
        passes, _ = threshold_write(5, 0)
        self.assertEqual(trim.search(passes), (6, 1))
        passes, _ = threshold_write(0, 2)
        self.assertEqual(trim.search(passes), (1, 3))

    def test_assist_is_searched_at_the_longest_pulse(self):
        passes, calls = threshold_write(7, 1)
        with self.assertRaises(trim.TrimError):
            trim.search(passes)
        self.assertEqual(calls[0], (7, 0))

    def test_no_passing_code_fails(self):
        passes, _ = threshold_write(9, 0)
        with self.assertRaisesRegex(trim.TrimError, "no AS code passes"):
            trim.search(passes)

    def test_last_assist_code_cannot_step_up(self):
        passes, _ = threshold_write(0, 3)
        with self.assertRaisesRegex(trim.TrimError, "AS code 3 is the last"):
            trim.search(passes)

    def test_last_pulse_code_cannot_step_up(self):
        passes, _ = threshold_write(7, 0)
        with self.assertRaisesRegex(trim.TrimError, "PW code 7 is the last"):
            trim.search(passes)


class Table(unittest.TestCase):
    def test_round_trip(self):
        entries = {"tt": (3, 1), "ss": (5, 2), "ff": (1, 0), "sf": (6, 2), "fs": (4, 2)}
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "codes.toml"
            path.write_text(trim.table_text(entries))
            self.assertEqual(write_trimmed.trimmed_codes(path, "ss"), (5, 2))
            self.assertEqual(write_trimmed.trimmed_codes(path, "ff"), (1, 0))

    def test_failed_corner_has_no_codes(self):
        entries = {"tt": (3, 1), "ss": (5, 2), "ff": (1, 0), "sf": (6, 2)}
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "codes.toml"
            path.write_text(trim.table_text(entries, failed=["fs"]))
            self.assertEqual(write_trimmed.trimmed_codes(path, "sf"), (6, 2))
            with self.assertRaises(columnsim.SimulationError):
                write_trimmed.trimmed_codes(path, "fs")

    def test_collect_marks_a_corner_without_result(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            for corner in trim.CORNERS:
                (root / f"{corner}_temp_27.0_vdd_0.75").mkdir()
                if corner != "ss":
                    (root / f"{corner}_temp_27.0_vdd_0.75" / "codes.toml").write_text(
                        f'corner = "{corner}"\npw = 2\nas = 1\n')
            saved = trim.CODES
            trim.CODES = root / "codes.toml"
            try:
                with self.assertRaisesRegex(trim.TrimError, "ss"):
                    trim.collect(sorted(str(path) for path in root.iterdir() if path.is_dir()))
                self.assertIn('failed = ["ss"]', trim.CODES.read_text())
                self.assertEqual(write_trimmed.trimmed_codes(trim.CODES, "tt"), (2, 1))
            finally:
                trim.CODES = saved

    def test_missing_corner_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.table_text({"tt": (3, 1)})
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "codes.toml"
            path.write_text("[corner.tt]\npw = 3\nas = 1\n")
            with self.assertRaises(columnsim.SimulationError):
                write_trimmed.trimmed_codes(path, "nokit")

    def test_missing_or_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "codes.toml"
            with self.assertRaises(columnsim.SimulationError):
                write_trimmed.trimmed_codes(path, "tt")
            path.write_text("[corner.tt]\npw = \"three\"\nas = 1\n")
            with self.assertRaises(columnsim.SimulationError):
                write_trimmed.trimmed_codes(path, "tt")


class Measures(unittest.TestCase):
    OUTPUT = """
Measurements for Transient Analysis

q_one               =  7.498001e-01 at=  2.050000e-07
q_zero              =  1.203000e-03 at=  4.050000e-07
write_fails         =  0.000000e+00
margin_mv           =  3.738000e+02
"""

    def test_known_values(self):
        values = columnsim.parse_measures(self.OUTPUT, ("q_one", "q_zero", "write_fails", "margin_mv"))
        self.assertAlmostEqual(values["q_one"], 0.7498001)
        self.assertAlmostEqual(values["q_zero"], 0.001203)
        self.assertEqual(values["write_fails"], 0.0)

    def test_failed_measure_fails(self):
        text = self.OUTPUT.replace("q_zero              =  1.203000e-03 at=  4.050000e-07",
                                   "q_zero              =  failed")
        with self.assertRaises(columnsim.SimulationError):
            columnsim.parse_measures(text, ("q_one", "q_zero"))

    def test_missing_measure_fails(self):
        with self.assertRaises(columnsim.SimulationError):
            columnsim.parse_measures(self.OUTPUT, ("q_one", "flips"))

    def test_code_out_of_range_fails(self):
        with self.assertRaises(columnsim.SimulationError):
            columnsim.simulate(8, 0, "test")
        with self.assertRaises(columnsim.SimulationError):
            columnsim.simulate(0, 4, "test")

    def test_outside_signoff_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(columnsim.SimulationError):
                columnsim.simulate(3, 1, "test")
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
