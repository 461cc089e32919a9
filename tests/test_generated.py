import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_macro  # noqa: E402
import gen_top  # noqa: E402
import gen_write  # noqa: E402


class Committed(unittest.TestCase):
    def test_generated_files_match_their_generators(self):
        for generator in (gen_top, gen_macro, gen_write):
            for path, text in generator.outputs().items():
                with self.subTest(path=path):
                    self.assertEqual((ROOT / path).read_text(), text,
                                     f"{path} differs from {generator.__name__}; run make generate")


class Programs(unittest.TestCase):
    def test_pattern_compares_320_bits(self):
        checks = gen_macro.pattern().expected_reads()
        self.assertEqual(len(checks) * 16, 320)

    def test_wake_cycle_is_not_an_access(self):
        program = gen_macro.Program()
        program.idle()
        program.cycle(ce=1, we=1, address=3, data=0x1234)
        program.write(4, 0xBEEF)
        program.read(4)
        checks = program.expected_reads()
        self.assertEqual([word for _, word in checks], [0xBEEF])
        with self.assertRaises(ValueError):
            program.read(3)
            program.expected_reads()

    def test_read_is_checked_after_the_rise_that_ends_it(self):
        program = gen_macro.Program()
        program.idle()
        program.cycle(ce=1)
        program.write(1, 0x00FF)
        program.read(1)
        (time, word), = program.expected_reads()
        self.assertEqual(word, 0x00FF)
        self.assertGreater(time, gen_macro.rise(4))
        self.assertLess(time, gen_macro.rise(5))

    def test_limits_scheme_moves_at_the_rise_and_at_setup(self):
        points = gen_macro.pin_source([0, 1, 1], "limits")
        times = [round(time * 1e9, 3) for time, _ in points]
        # the pin holds 1 through the rise that samples it, then shows the inverse until setup
        self.assertIn(round(gen_macro.rise(1) * 1e9, 3), times)
        self.assertIn(round((gen_macro.rise(2) - gen_macro.SETUP) * 1e9, 3), times)
        levels = dict((round(time * 1e9, 3), level) for time, level in points)
        self.assertEqual(levels[round(gen_macro.rise(1) * 1e9, 3)], 1)
        self.assertEqual(levels[round(gen_macro.rise(1) * 1e9 + 2, 3)], 0)


if __name__ == "__main__":
    unittest.main()


class StartCheck(unittest.TestCase):
    def test_each_cell_is_checked_against_its_power_up_bit(self):
        states = dict(gen_macro.start_states("xram.xcore", gen_macro.power_up_word))
        self.assertEqual(len(states), 256)
        # word 1 holds 0x0F0F and word 0 holds 0xF0F0
        self.assertEqual(states["v(xram.xcore.xcol0.x1_q)"], 1)
        self.assertEqual(states["v(xram.xcore.xcol4.x1_q)"], 0)
        self.assertEqual(states["v(xram.xcore.xcol0.x0_q)"], 0)
        self.assertEqual(states["v(xram.xcore.xcol15.x0_q)"], 1)

    def test_deck_counts_the_start_among_the_bit_errors(self):
        text = gen_macro.outputs()["bench/macro_corners.sp"]
        control = text[text.index(".control"):]
        self.assertEqual(control.count("_q)[0] gt $&half)"), 256)
        self.assertLess(control.index("_q)[0]"), control.index("echo \"bit_errors"))
        self.assertIn(".ic v(xram.xcore.xctrl.xrac.m)=0", text)
        self.assertNotIn("_qb)=", text)


class LumpedLoad(unittest.TestCase):
    def test_lumped_buffer_has_fifteen_times_the_devices(self):
        single = [line.split() for line in gen_write.wp_load(drivers=[0])]
        lumped = [line.split() for line in gen_write.lumped_wp_load(15)]
        self.assertEqual(len(lumped), len(single))
        for one, many in zip(single, lumped):
            first = dict(field.split("=") for field in one[6:])
            second = dict(field.split("=") for field in many[6:])
            self.assertEqual(one[5], many[5])
            self.assertEqual(one[2] == "WP", many[2] == "WP")
            self.assertAlmostEqual(float(second["w"]), 15 * float(first["w"]))
            self.assertAlmostEqual(float(second["ad"]), 15 * float(first["ad"]))
            self.assertAlmostEqual(float(second["w"]) / float(second["nf"]),
                                   float(first["w"]) / float(first.get("nf", 1)))
            self.assertEqual(first["l"], second["l"])
