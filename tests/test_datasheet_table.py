import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402

ROWS = [
    {"name": "read_access", "figure": "read_access.t_access_ns", "max": 60, "unit": "ns"},
    {"name": "assist_floor", "figure": "assist.vmin_mv", "min": -350, "unit": "mV"},
    {"name": "active_current", "figure": "power.i_avg_ua", "max": 10, "unit": "uA"},
    {"name": "read_snm_sigma_ss", "figure": "read_snm.snm_mv", "max": 86, "unit": "mV",
     "samples": 200, "statistic": "sigma"},
]
REPORT = {
    "figures": {"spec.read_access": 40.931, "spec.assist_floor": -316.02,
                "spec.active_current": 64.39, "spec.read_snm_sigma_ss": 8.006},
    "checks": {"spec": {"items": [
        {"name": "read_access", "status": "pass", "text": "40.931 ns (at most 60) at ss temp=0 vdd=0.75"},
        {"name": "assist_floor", "status": "pass",
         "text": "-316.02 mV (at least -350) at fs temp=70 vdd=0.85; 10 values from -316.02 to -294.56"},
        {"name": "active_current", "status": "fail", "text": "64.39 uA (at most 10) at tt temp=27 vdd=0.8"},
        {"name": "read_snm_sigma_ss", "status": "pass",
         "text": "8.006048 mV (at most 86) at ss vdd=0.75, sigma of 200 samples"},
    ]}},
}


class ElectricalTable(unittest.TestCase):
    def rows(self, pending=()):
        return datasheet_table.table_rows(ROWS, REPORT, list(pending))

    def test_figure_limit_and_corner(self):
        line = self.rows()[2]
        self.assertIn("| read_access | at most 60 ns | 40.93 ns | ss temp=0 vdd=0.75 |", line)
        self.assertTrue(line.endswith("| met |"))

    def test_negative_figure_and_lower_limit(self):
        line = self.rows()[3]
        self.assertIn("| at least -350 mV | -316 mV | fs temp=70 vdd=0.85, worst of 10 runs |", line)

    def test_unmet_row_on_the_pending_list(self):
        self.assertTrue(self.rows()[4].endswith("| unmet |"))
        self.assertTrue(self.rows(["ram16x16:spec:active_current"])[4].endswith("| unmet, pending |"))

    def test_statistic_rows(self):
        line = self.rows()[5]
        self.assertIn("at most 86 mV (sigma of 200)", line)
        self.assertIn("| ss vdd=0.75 |", line)

    def test_stretch_row_from_the_notes(self):
        rows = [{"name": "read_access_065", "figure": "read_access.t_access_ns", "max": 150,
                 "unit": "ns", "stretch": True}]
        report = {"figures": {"spec.read_access_065": 61.5326},
                  "checks": {"spec": {"items": [], "notes": [
                      "stretch row read_access_065, met on the schematic: 61.5326 ns (at most 150) "
                      "at tt temp=27 vdd=0.65"]}}}
        line = datasheet_table.table_rows(rows, report, [])[2]
        self.assertIn("| 61.53 ns | tt temp=27 vdd=0.65 |", line)
        self.assertTrue(line.endswith("| met (stretch) |"))

    def test_passing_row_under_its_own_pending_key_is_unmet(self):
        self.assertTrue(self.rows(["read_access"])[2].endswith("| unmet, pending |"))
        self.assertTrue(self.rows(["read_access_065"])[2].endswith("| met |"))
        self.assertTrue(self.rows(["ram16x16:spec:read_access"])[2].endswith("| met |"))

    def test_row_missing_from_the_report_fails(self):
        rows = ROWS + [{"name": "bist_bench", "figure": "bist_bench.failures", "max": 0}]
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.table_rows(rows, REPORT, [])

    def test_unknown_bench_fails(self):
        rows = [{"name": "read_access", "figure": "mystery.t_ns", "max": 60}]
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.table_rows(rows, REPORT, [])

    def test_text_without_a_corner_fails(self):
        report = {"figures": {"spec.read_access": 40.9},
                  "checks": {"spec": {"items": [{"name": "read_access", "status": "pass", "text": "40.9 ns"}]}}}
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.table_rows(ROWS[:1], report, [])


if __name__ == "__main__":
    unittest.main()
