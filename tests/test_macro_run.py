"""Whole-macro slots (tools/macroslot.py) and the whole-macro runner's deck and output
handling (tools/macro_run.py)."""
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import columnsim  # noqa: E402
import macro_run  # noqa: E402
import macroslot  # noqa: E402


class Slots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_a_third_run_waits_while_two_slots_are_held(self):
        first = macroslot.acquire(2, self.folder.name, poll=0.01)
        second = macroslot.acquire(2, self.folder.name, poll=0.01)
        with self.assertRaises(macroslot.SlotTimeout):
            macroslot.acquire(2, self.folder.name, poll=0.01, tries=3)
        first.close()
        third = macroslot.acquire(2, self.folder.name, poll=0.01, tries=3)
        second.close()
        third.close()

    def test_a_slot_held_by_another_process_counts(self):
        script = ("import sys, time; sys.path.insert(0, %r); import macroslot; "
                  "h = macroslot.acquire(1, %r); print('held', flush=True); time.sleep(30)"
                  % (str(ROOT / "tools"), self.folder.name))
        other = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True)
        self.addCleanup(other.kill)
        self.assertEqual(other.stdout.readline().strip(), "held")
        with self.assertRaises(macroslot.SlotTimeout):
            macroslot.acquire(1, self.folder.name, poll=0.01, tries=3)
        other.kill()
        other.wait()
        macroslot.acquire(1, self.folder.name, poll=0.01, tries=3).close()

    def test_no_slots_is_refused(self):
        with self.assertRaises(ValueError):
            macroslot.acquire(0, self.folder.name)


class Deck(unittest.TestCase):
    def test_header_and_netlist_follow_the_title_and_includes_are_absolute(self):
        text = "title line\n* SUPPLY\n.include spice/rowdec.spice\n.include spice/ram16x16.spice\n.end\n"
        deck = macro_run.runnable(text, "/run/header.spice", "/run/cells.spice").splitlines()
        self.assertEqual(deck[:3], ["title line", ".include /run/header.spice", ".include /run/cells.spice"])
        self.assertIn(f".include {ROOT}/spice/rowdec.spice", deck)
        self.assertIn(f".include {ROOT}/spice/ram16x16.spice", deck)
        self.assertNotIn(".include spice/rowdec.spice", deck)

    def test_figures_are_the_name_value_lines(self):
        output = ("Doing analysis at TEMP = 0.000000\nNote: Transient op started\n"
                  "bit_errors = 0\nbits_read = 80\ni_standby_ua = 5.76\n")
        self.assertEqual(macro_run.figures(output), ["bit_errors = 0", "bits_read = 80", "i_standby_ua = 5.76"])

    def test_a_measure_keeps_its_value_only(self):
        output = ("standby_wdrv_a      =  -3.372105e-06 from=  1.400000e-06 to=  2.200000e-06\n"
                  "bit_errors = 0\n")
        self.assertEqual(macro_run.figures(output), ["standby_wdrv_a = -3.372105e-06", "bit_errors = 0"])

    def test_output_without_bit_errors_fails(self):
        with self.assertRaises(columnsim.SimulationError):
            macro_run.figures("bits_read = 80\n")


class Command(unittest.TestCase):
    def run_tool(self, *args, env=None):
        return subprocess.run([sys.executable, str(ROOT / "tools" / "macro_run.py"), *args],
                              capture_output=True, text=True, env=env, cwd=ROOT)

    def test_missing_deck_fails(self):
        result = self.run_tool("bench/no_such_deck.sp")
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing", result.stderr)

    def test_outside_signoff_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = self.run_tool("bench/macro_corners.sp", env=env)
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_DIR is not set", result.stderr)

    def test_no_argument_fails(self):
        self.assertEqual(self.run_tool().returncode, 2)


if __name__ == "__main__":
    unittest.main()
