import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import snm  # noqa: E402

SUPPLY = 0.8


def steep_inverter(trip, gain=400.0, points=401):
    """Input sweep and output of an inverter that switches at trip with the given gain."""
    sweep = np.linspace(0.0, SUPPLY, points)
    return sweep, np.clip(SUPPLY / 2 - gain * (sweep - trip), 0.0, SUPPLY)


def write(folder, name, x, y):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("v-sweep v(x)\n")
        for a, b in zip(x, y):
            handle.write(f"{a:.6e} {b:.6e}\n")


class LobeMargins(unittest.TestCase):
    def margins(self, trip_a, trip_up, trip_down):
        qb, q = steep_inverter(trip_a)
        up_q, up_qb = steep_inverter(trip_up)
        down_q, down_qb = steep_inverter(trip_down)
        return snm.lobe_margins(qb, q, up_q, up_qb, down_q, down_qb)

    def test_symmetric_step_inverters(self):
        zero, one = self.margins(0.4, 0.4, 0.4)
        self.assertAlmostEqual(zero, 0.4, delta=0.004)
        self.assertAlmostEqual(one, 0.4, delta=0.004)

    def test_unequal_trips_both_orders(self):
        # A trips at 0.3 and B at 0.5: the stored-0 lobe is 0.5 wide, the stored-1 lobe 0.3
        zero, one = self.margins(0.3, 0.5, 0.5)
        self.assertAlmostEqual(zero, 0.5, delta=0.004)
        self.assertAlmostEqual(one, 0.3, delta=0.004)
        zero, one = self.margins(0.5, 0.3, 0.3)
        self.assertAlmostEqual(zero, 0.3, delta=0.004)
        self.assertAlmostEqual(one, 0.5, delta=0.004)

    def test_hysteresis_branch_per_lobe(self):
        # Unequal branches catch a swap: taken the other way round both lobes would read 0.4
        zero, one = self.margins(0.4, 0.25, 0.6)
        self.assertAlmostEqual(zero, 0.25, delta=0.004)
        self.assertAlmostEqual(one, 0.2, delta=0.004)

    def test_missing_lobe_reads_zero(self):
        # Shallow curves cross once, so neither lobe exists
        qb, q = steep_inverter(0.4, gain=0.5)
        up_q, up_qb = steep_inverter(0.4, gain=0.5)
        zero, one = snm.lobe_margins(qb, q, up_q, up_qb, up_q, up_qb)
        self.assertLessEqual(zero, 0.001)
        self.assertLessEqual(one, 0.001)


class Files(unittest.TestCase):
    def run_tool(self, folder):
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "snm.py"), folder],
                              capture_output=True, text=True)

    def test_known_curves_from_files(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, trip in (("snm_a.txt", 0.3), ("snm_up.txt", 0.5), ("snm_down.txt", 0.5)):
                write(folder, name, *steep_inverter(trip))
            result = self.run_tool(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["snm_mv"]), 300.0, delta=4.0)
            self.assertAlmostEqual(float(figures["snm0_mv"]), 500.0, delta=4.0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "snm_a.txt", *steep_inverter(0.4))
            write(folder, "snm_up.txt", *steep_inverter(0.4))
            result = self.run_tool(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("snm_a.txt", "snm_up.txt", "snm_down.txt"):
                write(folder, name, *steep_inverter(0.4))
            with open(os.path.join(folder, "snm_up.txt"), "a") as handle:
                handle.write("0.5 nan-ish\n")
            result = self.run_tool(folder)
            self.assertNotEqual(result.returncode, 0)

    def test_short_curve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("snm_a.txt", "snm_up.txt", "snm_down.txt"):
                x, y = steep_inverter(0.4, points=5)
                write(folder, name, x, y)
            self.assertNotEqual(self.run_tool(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
