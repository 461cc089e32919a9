import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "ram16x16_model.sv"
CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "model_params_logic.txt"


def compile_bench(folder, bench):
    binary = pathlib.Path(folder) / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)], check=True,
                   capture_output=True, text=True, timeout=120)
    return binary


def run(binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=120)


def changed(folder, replacements=None, drop=None):
    """A copy of the logic parameter set with some lines replaced or left out."""
    lines = []
    for line in PARAMETERS.read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name == drop:
            continue
        if replacements and name in replacements:
            line = f"{name} {replacements[name]}"
        lines.append(line)
    path = pathlib.Path(folder) / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


class Pins(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = compile_bench(cls.folder.name, CASES / "model_pins_tb.sv")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def checks(self, result):
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = dict(re.findall(r"^check (\w+) (pass|fail)$", result.stdout, re.M))
        # the second macro's power-up check runs in every case
        self.assertEqual(found.pop("ce_high_at_first_rise", None), "pass", result.stdout)
        self.assertTrue(found, result.stdout)
        return found

    def test_pin_rules(self):
        found = self.checks(run(self.binary, f"+params={PARAMETERS}"))
        self.assertEqual(len(found), 15)
        self.assertEqual([name for name, outcome in found.items() if outcome != "pass"], [])
        self.assertIn("errors = 0", run(self.binary, f"+params={PARAMETERS}").stdout)

    def test_late_so_loses_the_zeros(self):
        with tempfile.TemporaryDirectory() as folder:
            # CLK fall to WLEN of 90 ns puts SO after the next rise
            path = changed(folder, {"t_clk_wlen": "90e-9"})
            found = self.checks(run(self.binary, f"+params={path}", "+late_so"))
        self.assertEqual(found, {"late_so_keeps_ones": "pass", "late_so_loses_zeros": "pass"})

    def test_so_that_never_rises_loses_the_zeros(self):
        with tempfile.TemporaryDirectory() as folder:
            path = changed(folder, {"i_read": "0"})
            found = self.checks(run(self.binary, f"+params={path}", "+late_so"))
        self.assertEqual(found, {"late_so_keeps_ones": "pass", "late_so_loses_zeros": "pass"})

    def test_in_time_so_is_not_lost(self):
        # the same read with the logic set's timing: the zeros arrive, so the check must fail
        found = self.checks(run(self.binary, f"+params={PARAMETERS}", "+late_so"))
        self.assertEqual(found["late_so_loses_zeros"], "fail")

    def test_short_pulse_leaves_the_word(self):
        with tempfile.TemporaryDirectory() as folder:
            path = changed(folder, {"t_write0_min": "1", "v_write1_max": "-1"})
            found = self.checks(run(self.binary, f"+params={path}", "+short_pulse"))
        self.assertEqual(found, {"short_pulse_leaves_word": "pass"})
        found = self.checks(run(self.binary, f"+params={PARAMETERS}", "+short_pulse"))
        self.assertEqual(found, {"short_pulse_leaves_word": "fail"})


class Parameters(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = compile_bench(cls.folder.name, ROOT / "bench" / "model_tb.sv")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_logic_set_runs_the_grid(self):
        result = run(self.binary, f"+params={PARAMETERS}", "+vdd=0.75")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(len(re.findall(r"^grid pw \d as \d pass$", result.stdout, re.M)), 32)
        access = float(re.search(r"^t_wl_so_ns = (\S+)", result.stdout, re.M).group(1))
        self.assertGreater(access, 1.0)
        self.assertLess(access, 50.0)

    def access(self, folder, **values):
        fixed = {"t_wl_rise": "1e-12", "t_wl_settle": "1e-12", "i_sense_p": "1e-3", "i_keep": "0",
                 "c_wl_bl": "0", "c_bl_so": "0", "v_early_read": "1e6", "v_ds_read": "1e-3",
                 "v_dibl_sense_p": "1e6"}
        fixed.update(values)
        result = run(self.binary, f"+params={changed(folder, fixed)}", "+vdd=0.75")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return float(re.search(r"^t_wl_so_ns = (\S+)", result.stdout, re.M).group(1))

    def test_bitline_time_follows_current_and_capacitance(self):
        # with a step wordline and a strong sense stage the read is C dV / I
        with tempfile.TemporaryDirectory() as folder:
            base = self.access(folder)
            half_current = self.access(folder, i_read="10e-6")
            double_load = self.access(folder, c_bl="60e-15")
        self.assertAlmostEqual(half_current / base, 2.0, delta=0.15)
        self.assertAlmostEqual(double_load / base, 2.0, delta=0.15)

    def test_shallow_assist_fails_write_one(self):
        with tempfile.TemporaryDirectory() as folder:
            path = changed(folder, {"v_write1_max": "-0.2"})
            result = run(self.binary, f"+params={path}", "+vdd=0.75")
        # with all other cells storing 0 only AS 3 (-0.221 V) reaches -0.2 V
        outcomes = re.findall(r"^grid pw \d as (\d) (pass|fail)$", result.stdout, re.M)
        self.assertEqual(len(outcomes), 32)
        self.assertEqual({code for code, outcome in outcomes if outcome == "pass"}, {"3"})

    def assert_refused(self, *arguments):
        result = run(self.binary, *arguments, "+vdd=0.75")
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("grid_cases", result.stdout)

    def test_missing_file(self):
        self.assert_refused(f"+params={CASES / 'no_such_params.txt'}")

    def test_no_plusarg(self):
        self.assert_refused()

    def test_missing_parameter(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_refused(f"+params={changed(folder, drop='c_bl')}")

    def test_garbled_value(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_refused(f"+params={changed(folder, {'c_bl': '4e-14x'})}")

    def test_unknown_parameter(self):
        with tempfile.TemporaryDirectory() as folder:
            path = changed(folder)
            path.write_text(path.read_text() + "c_bitline 4e-14\n")
            self.assert_refused(f"+params={path}")


if __name__ == "__main__":
    unittest.main()
