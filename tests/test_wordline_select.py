import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import wordline_select  # noqa: E402

SUPPLY = 0.75
PERIOD = wordline_select.PERIOD


def waveforms(addresses, pulses=(), selected_level=SUPPLY):
    """Waveforms of one access per period at the given addresses.

    The addressed wordline rises to selected_level in the low half of each period. Each pulse
    is (phase, word, level, start, stop), times as fractions of the period within that phase.
    """
    points_per_period = 200
    time = np.arange(len(addresses) * points_per_period + 1) * PERIOD / points_per_period
    data = np.zeros((len(time), len(wordline_select.COLUMNS)))
    data[:, 0] = time
    data[:, 1] = SUPPLY
    phase = np.minimum((time / PERIOD).astype(int), len(addresses) - 1)
    fraction = time / PERIOD - phase
    for index, address in enumerate(addresses):
        now = phase == index
        for bit in range(4):
            data[now, 2 + bit] = SUPPLY * ((address >> bit) & 1)
        data[now & (fraction >= 0.6) & (fraction <= 0.95), 6 + address] = selected_level
    for index, word, level, start, stop in pulses:
        data[(phase == index) & (fraction >= start) & (fraction <= stop), 6 + word] = level
    return data


def write(folder, data, header=None):
    path = os.path.join(folder, "wordlines.txt")
    with open(path, "w") as handle:
        handle.write(" ".join(header or wordline_select.COLUMNS) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


class SelectErrors(unittest.TestCase):
    def test_clean_sequence(self):
        wrong, missed, highest, phases = wordline_select.select_errors(waveforms([0, 1, 3, 7]))
        self.assertEqual((wrong, missed, phases), (0, 0, 4))
        self.assertEqual(highest, 0.0)

    def test_second_wordline_in_access(self):
        # Word 0 stays up into the access of word 1
        data = waveforms([0, 1, 3], pulses=[(1, 0, 0.6, 0.55, 0.8)])
        wrong, missed, highest, _ = wordline_select.select_errors(data)
        self.assertEqual((wrong, missed), (1, 0))
        self.assertAlmostEqual(highest, 0.6)

    def test_threshold_is_half_the_supply(self):
        # 0.5 V counts against 0.375 V, 0.3 V does not
        data = waveforms([0, 1], pulses=[(1, 4, 0.5, 0.6, 0.7), (1, 9, 0.3, 0.6, 0.7)])
        wrong, _, highest, _ = wordline_select.select_errors(data)
        self.assertEqual(wrong, 1)
        self.assertAlmostEqual(highest, 0.5)

    def test_high_phase_does_not_count(self):
        # A wordline that is up only while CLK is high is not an access
        data = waveforms([0, 1], pulses=[(1, 0, SUPPLY, 0.05, 0.45)])
        wrong, _, highest, _ = wordline_select.select_errors(data)
        self.assertEqual(wrong, 0)
        self.assertEqual(highest, 0.0)

    def test_highest_in_both_orders(self):
        low_first = waveforms([0, 1, 2], pulses=[(1, 5, 0.2, 0.6, 0.7), (2, 6, 0.3, 0.6, 0.7)])
        high_first = waveforms([0, 1, 2], pulses=[(1, 5, 0.3, 0.6, 0.7), (2, 6, 0.2, 0.6, 0.7)])
        self.assertAlmostEqual(wordline_select.select_errors(low_first)[2], 0.3)
        self.assertAlmostEqual(wordline_select.select_errors(high_first)[2], 0.3)

    def test_address_bit_order(self):
        # Word 8 up while AQ3 alone is high: read as 1 it would be one wrong and one missed
        self.assertEqual(wordline_select.select_errors(waveforms([8, 1]))[:2], (0, 0))

    def test_missed_wordline(self):
        data = waveforms([0, 1, 3], selected_level=0.3)
        wrong, missed, _, _ = wordline_select.select_errors(data)
        self.assertEqual((wrong, missed), (0, 3))

    def test_address_moving_in_access_fails(self):
        data = waveforms([0, 1])
        data[(data[:, 0] > 0.7 * PERIOD) & (data[:, 0] < 0.8 * PERIOD), 2] = SUPPLY
        with self.assertRaises(wordline_select.WaveformError):
            wordline_select.select_errors(data)


class ReadWaveforms(unittest.TestCase):
    def run_main(self, folder):
        return wordline_select.main(["wordline_select.py", folder])

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveforms([0, 1, 3], pulses=[(2, 1, 0.7, 0.6, 0.9)]))
            data = wordline_select.read_waveforms(os.path.join(folder, "wordlines.txt"))
            self.assertEqual(wordline_select.select_errors(data)[:2], (1, 0))
            self.assertEqual(self.run_main(folder), 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.run_main(folder), 1)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, waveforms([0, 1]))
            with open(path) as handle:
                lines = handle.readlines()
            lines[40] = lines[40].replace("e", "x", 1)
            with open(path, "w") as handle:
                handle.writelines(lines)
            self.assertEqual(self.run_main(folder), 1)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveforms([0, 1])[:, :-1], header=wordline_select.COLUMNS[:-1])
            self.assertEqual(self.run_main(folder), 1)

    def test_swapped_columns_fail(self):
        header = list(wordline_select.COLUMNS)
        header[2], header[3] = header[3], header[2]
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveforms([0, 1]), header=header)
            self.assertEqual(self.run_main(folder), 1)

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveforms([0])[:80])
            self.assertEqual(self.run_main(folder), 1)

    def test_falling_time_fails(self):
        data = waveforms([0, 1])
        data[100, 0] = data[50, 0]
        with tempfile.TemporaryDirectory() as folder:
            write(folder, data)
            self.assertEqual(self.run_main(folder), 1)


if __name__ == "__main__":
    unittest.main()
