import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import modelfit  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Table(unittest.TestCase):
    def test_columns_by_name(self):
        table = modelfit.read_table(CASES / "model_sweep.txt", ["gate", "current"])
        self.assertEqual(len(table["gate"]), 4)
        self.assertAlmostEqual(table["gate"][2], 0.5)
        self.assertAlmostEqual(table["current"][3], -1.5e-6)

    def test_missing_column_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.read_table(CASES / "model_sweep.txt", ["gate", "drain"])

    def test_garbled_row_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.read_table(CASES / "model_sweep_garbled.txt", ["gate", "current"])

    def test_missing_file_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.read_table(CASES / "no_such_sweep.txt", ["gate"])


class Measures(unittest.TestCase):
    def test_values_are_read(self):
        text = "t_access_ns         =  4.09310e+01\nother = 3\n"
        self.assertEqual(modelfit.parse_measures(text, ("t_access_ns",)), {"t_access_ns": 40.931})

    def test_failed_measure_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.parse_measures("t_access_ns = failed\n", ("t_access_ns",))

    def test_missing_measure_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.parse_measures("t_so = 1e-9\n", ("t_access_ns",))

    def test_nan_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.parse_measures("t_access_ns = nan\n", ("t_access_ns",))


class Curves(unittest.TestCase):
    def test_crossing_in_each_direction(self):
        time = [0, 1, 2, 3, 4]
        level = [0, 1, 2, 1, 0]
        self.assertAlmostEqual(modelfit.crossing(time, level, 1.5, rising=True), 1.5)
        self.assertAlmostEqual(modelfit.crossing(time, level, 1.5, rising=False), 2.5)

    def test_no_crossing_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.crossing([0, 1, 2], [0, 0.2, 0.4], 0.5)

    def test_value_outside_the_sweep_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.value_at([0, 0.5], [1, 2], 0.75)

    def test_ekv_fit_recovers_its_curve(self):
        gate = np.arange(0, 0.7501, 0.005)
        truth = 2e-6 * modelfit.ekv(gate - 0.52, 0.03) / modelfit.ekv(0.75 - 0.52, 0.03)
        current, threshold, slope = modelfit.fit_ekv(gate, -truth, 0.75)
        self.assertAlmostEqual(current, 2e-6, delta=1e-9)
        self.assertAlmostEqual(threshold, 0.52, delta=0.005)
        self.assertAlmostEqual(slope, 0.03, delta=0.0015)

    def test_ekv_fit_tells_two_thresholds_apart(self):
        gate = np.arange(0, 0.7501, 0.005)
        low = modelfit.fit_ekv(gate, modelfit.ekv(gate - 0.40, 0.03), 0.75)[1]
        high = modelfit.fit_ekv(gate, modelfit.ekv(gate - 0.60, 0.03), 0.75)[1]
        self.assertAlmostEqual(high - low, 0.2, delta=0.01)

    def test_ekv_fit_without_current_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.fit_ekv(np.linspace(0, 0.75, 20), np.zeros(20), 0.75)

    def test_early_voltage(self):
        drain = np.linspace(0, 0.75, 31)
        current = 1.5e-6 * (1 + (drain - 0.75) / 3.0)
        self.assertAlmostEqual(modelfit.early_voltage(drain, -current, 0.75), 3.0, places=6)

    def test_falling_current_has_no_early_voltage(self):
        drain = np.linspace(0, 0.75, 31)
        with self.assertRaises(modelfit.FitError):
            modelfit.early_voltage(drain, 1e-6 * (2 - drain), 0.75)

    def test_decay_voltage(self):
        level = np.linspace(0, 0.75, 151)
        current = 2e-6 * np.exp(-level / 0.3)
        self.assertAlmostEqual(modelfit.decay_voltage(level, current, 0.375), 0.3, delta=0.002)
        self.assertAlmostEqual(modelfit.decay_voltage(level, -current, 0.375), 0.3, delta=0.002)
        with self.assertRaises(modelfit.FitError):
            modelfit.decay_voltage(level, current[::-1], 0.375)

    def test_saturation_voltage(self):
        drop = np.linspace(0, 0.75, 751)
        current = 1e-6 * (1 - np.exp(-drop / 0.05))
        self.assertAlmostEqual(modelfit.saturation_voltage(drop, current), 0.05, delta=0.001)
        # the order of the sweep does not matter
        self.assertAlmostEqual(modelfit.saturation_voltage(drop[::-1], current[::-1]), 0.05, delta=0.001)

    def test_capacitance_from_charge(self):
        time = np.linspace(0, 1e-9, 101)
        current = np.full(101, -30e-6)  # 30 fC over the nanosecond
        self.assertAlmostEqual(modelfit.charge_capacitance(time, current, 0.75), 40e-15, delta=1e-18)
        with self.assertRaises(modelfit.FitError):
            modelfit.charge_capacitance(time, current, 0)


class Scans(unittest.TestCase):
    def test_pulse_threshold_in_either_order(self):
        widths = [2e-9, 4e-9, 8e-9, 16e-9]
        passes = [False, False, True, True]
        self.assertEqual(modelfit.threshold(widths, passes, True), (4e-9, 8e-9))
        self.assertEqual(modelfit.threshold(widths[::-1], passes[::-1], True), (4e-9, 8e-9))

    def test_level_threshold_passes_below(self):
        levels = [0.1, 0.0, -0.1, -0.2]
        passes = [False, False, True, True]
        self.assertEqual(modelfit.threshold(levels, passes, False), (0.0, -0.1))
        self.assertEqual(modelfit.threshold(levels[::-1], passes[::-1], False), (0.0, -0.1))

    def test_scan_without_boundary_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.threshold([1, 2, 3], [True, True, True], True)
        with self.assertRaises(modelfit.FitError):
            modelfit.threshold([1, 2, 3], [False, False, False], True)

    def test_scan_with_two_boundaries_fails(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.threshold([1, 2, 3, 4], [False, True, False, True], True)

    def test_latch_setup(self):
        leads = [20, 10, 0, -10, -20]
        self.assertEqual(modelfit.latch_setup(leads, [True, True, True, False, False]), 0)
        self.assertEqual(modelfit.latch_setup(leads, [True] * 5), -20)
        with self.assertRaises(modelfit.FitError):
            modelfit.latch_setup(leads, [False] * 5)
        with self.assertRaises(modelfit.FitError):
            modelfit.latch_setup(leads[::-1], [True] * 5)


class Grids(unittest.TestCase):
    def test_write_grid_log(self):
        grid = modelfit.write_grid((CASES / "model_grid.log").read_text(), 0.75)
        self.assertEqual(len(grid), 32)
        self.assertFalse(grid[(0, 0)])  # q_one low
        self.assertFalse(grid[(0, 1)])  # q_zero high
        self.assertTrue(grid[(0, 2)])
        self.assertEqual(sum(grid.values()), 30)

    def test_short_write_grid_log_fails(self):
        text = "\n".join((CASES / "model_grid.log").read_text().splitlines()[:-3])
        with self.assertRaises(modelfit.FitError):
            modelfit.write_grid(text, 0.75)

    def test_failed_level_fails(self):
        text = (CASES / "model_grid.log").read_text().replace("q_zero = 1.2e-05", "q_zero = failed", 1)
        with self.assertRaises(modelfit.FitError):
            modelfit.write_grid(text, 0.75)

    def test_model_grid_and_agreement(self):
        lines = [f"grid pw {pw} as {code} {'fail' if (pw, code) == (0, 0) else 'pass'}"
                 for pw in range(8) for code in range(4)]
        model = modelfit.model_grid("\n".join(lines))
        self.assertFalse(model[(0, 0)])
        transistor = modelfit.write_grid((CASES / "model_grid.log").read_text(), 0.75)
        self.assertEqual(modelfit.agreement(model, transistor), 31)
        self.assertEqual(modelfit.agreement(transistor, model), 31)
        with self.assertRaises(modelfit.FitError):
            modelfit.model_grid("\n".join(lines[:-1]))


class Figures(unittest.TestCase):
    def test_access_error_either_side(self):
        self.assertAlmostEqual(modelfit.access_error_pct(44e-9, 40e-9), 10.0)
        self.assertAlmostEqual(modelfit.access_error_pct(36e-9, 40e-9), 10.0)
        self.assertAlmostEqual(modelfit.access_error_pct(40e-9, 36e-9), 11.111, places=3)

    def test_access_error_needs_positive_times(self):
        with self.assertRaises(modelfit.FitError):
            modelfit.access_error_pct(-1.0, 40e-9)
        with self.assertRaises(modelfit.FitError):
            modelfit.access_error_pct(40e-9, 0.0)

    def test_parameter_file(self):
        text = modelfit.parameter_text({"c_bl": 44e-15, "t_pw0": 3.5e-8}, "tools/model_bench.py")
        lines = text.splitlines()
        self.assertIn("tools/model_bench.py", lines[0])
        self.assertEqual(lines[1:], ["c_bl 4.400000e-14", "t_pw0 3.500000e-08"])
        with self.assertRaises(modelfit.FitError):
            modelfit.parameter_text({"c_bl": math.nan}, "x")
        with self.assertRaises(modelfit.FitError):
            modelfit.parameter_text({"c_bl": None}, "x")

    def test_thermal_voltage(self):
        self.assertAlmostEqual(modelfit.thermal_voltage(27), 0.025865, places=5)


if __name__ == "__main__":
    unittest.main()
