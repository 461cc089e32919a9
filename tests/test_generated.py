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
